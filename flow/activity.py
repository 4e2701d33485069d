#!/usr/bin/env python3
"""Register and port activity from an RTL VCD, as Tcl data for OpenSTA."""
import argparse
import re
import sys


def read_vcd(path, scope):
    names = {}
    path_now = []
    timescale = 1e-12
    with open(path) as vcd:
        text = vcd.read()
    header, _, body = text.partition("$enddefinitions")

    # find the variables of the scope
    for token in re.finditer(r"\$(scope|upscope|var|timescale)\b(.*?)\$end", header, re.S):
        kind, words = token.group(1), token.group(2).split()
        if kind == "scope":
            path_now.append(words[1])
        elif kind == "upscope":
            path_now.pop()
        elif kind == "timescale":
            match = re.match(r"(\d+)\s*([munpf]?s)", " ".join(words))
            scale = {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
            timescale = int(match.group(1)) * scale[match.group(2)]
        elif "/".join(path_now) == scope:
            width, code, name = int(words[1]), words[2], words[3]
            low = 0
            if len(words) > 4:
                low = int(words[4].strip("[]").split(":")[-1])
            names.setdefault(code, []).append((name, width, low))

    # count toggles and time high for every bit
    value, toggles, high, since = {}, {}, {}, {}
    time = start = None
    for line in body.split("\n"):
        line = line.strip()
        if not line or line.startswith("$"):
            continue
        if line[0] == "#":
            time = int(line[1:])
            if start is None:
                start = time
            continue
        if line[0] in "bB":
            bits, code = line[1:].split()
        else:
            bits, code = line[0], line[1:]
        for name, width, low in names.get(code, []):
            bits_full = bits.rjust(width, "0" if bits[0] in "01" else bits[0])
            for index, bit in enumerate(reversed(bits_full)):
                key = (name, low + index, width)
                old = value.get(key)
                if old == "1":
                    high[key] = high.get(key, 0) + time - since[key]
                if old is not None and old != bit and bit in "01" and old in "01":
                    toggles[key] = toggles.get(key, 0) + 1
                value[key] = bit
                since[key] = time
    if start is None or time == start:
        sys.exit("activity: no value changes in scope %s" % scope)
    for key, bit in value.items():
        if bit == "1":
            high[key] = high.get(key, 0) + time - since[key]
    return value, toggles, high, time - start, timescale


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("vcd")
    parser.add_argument("--scope", required=True)
    parser.add_argument("--period", type=float, required=True, help="clock period in s")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    value, toggles, high, span, timescale = read_vcd(args.vcd, args.scope)
    cycles = span * timescale / args.period
    with open(args.out, "w") as out:
        for key in sorted(value):
            name, bit, width = key
            label = "%s[%d]" % (name, bit) if width > 1 else name
            out.write("%s %.6f %.6f\n" % (label, toggles.get(key, 0) / cycles, high.get(key, 0) / span))
    print("activity: %d bits over %.1f clock cycles" % (len(value), cycles))


if __name__ == "__main__":
    main()
