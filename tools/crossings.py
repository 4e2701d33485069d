#!/usr/bin/env python3
"""Block benches at the crossings of the specification's ranges, tabled for the design notes."""
import argparse
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# Crossings: corner of the locked limits, then the parameters set against it
CASES = [
    ("ss 85 C", "ss_cold", {"temp": "85"}),
    ("ff 1.08 V 85 C", "ff_hot", {"vdd": "1.08"}),
    ("fs 1.08 V 85 C", "fs_hot", {"vdd": "1.08"}),
    ("ff 1.32 V -40 C", "ff_hot", {"temp": "-40"}),
    ("sf 1.32 V -40 C", "sf_cold", {"vdd": "1.32"}),
    ("ff_hot, wires x1.3", "ff_hot", {"wire": "1.3"}),
    ("ss_cold, wires x0.7", "ss_cold", {"wire": "0.7"}),
]

# The shortest bench of each block
BENCHES = ["detff", "detff_setup", "sl_en", "row_logic", "out_stage", "write", "pwr_ctrl", "t1st",
           "mlmargin", "rowstop"]

# Benches whose decks set no estimated wire load: the wire crossings do not apply
NO_WIRE = {"pwr_ctrl": "no estimated wire load in this bench",
           "t1st": "the row's loads are extracted; sl_en and row_logic scale en_gen's wires",
           "mlmargin": "the row's loads are extracted; sl_en and row_logic scale en_gen's wires",
           "rowstop": "the row's loads are extracted; sl_en and row_logic scale en_gen's wires"}

# Benches whose decks print intermediate figures: only these are tabled
SHOWN = {"detff": r"^(tcq_|q_high_min|q_low_max|e_|stop_hold)", "detff_setup": r"^setup_",
         "t1st": r"_ns$", "mlmargin": r"_frac$", "rowstop": r"^(errors|hold_|t1st_|tcq_.*_ns|.*_miss_frac)"}

# A measure's line may go on with its trig, targ or at times; ngspice's own lines carry units
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
                    r"(?:\s+[a-z]+=.*)?$")


def read_figures(log):
    """Every 'name = number' line of a run log; later lines win."""
    figures = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def run_folder(out, bench):
    """The one run folder under a signoff sim output, or None."""
    folders = sorted(path for path in (Path(out) / "spec" / bench).glob("*") if path.is_dir())
    return folders[0] if len(folders) == 1 else None


def simulate(config, bench, label, corner, at, out):
    if "wire" in at and bench in NO_WIRE:
        return None, NO_WIRE[bench]
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "-j", "1",
               "--out", str(out)]
    for name, value in at.items():
        command += ["--at", f"{name}={value}"]
    print(f"running {bench} at {label}", flush=True)
    done = subprocess.run(command, capture_output=True, text=True)
    folder = run_folder(out, bench)
    log = folder / "run.log" if folder else None
    if done.returncode != 0 or log is None or not log.exists():
        return None, f"signoff sim exit {done.returncode}"
    if "Total analysis time" not in log.read_text(errors="replace"):
        return None, "ngspice did not finish"
    return read_figures(log), ""


def bounds(config):
    """Limits of every row by figure, from the configuration and what it includes."""
    rows = {}
    data = tomllib.loads(Path(config).read_text())
    included = data.get("include")
    for path in ([included] if isinstance(included, str) else included or []):
        rows.update(bounds(path))
    for row in data.get("spec", []):
        if row.get("stretch") or "at" in row:
            continue
        bench, _, figure = row["figure"].partition(".")
        rows.setdefault((bench, figure), []).append((row.get("min"), row.get("max")))
    return rows


def outside(value, limits):
    return any((low is not None and value < low) or (high is not None and value > high) for low, high in limits)


def table(bench, results, limits):
    names = []
    for figures, _ in results:
        for name in figures or {}:
            if name not in names and re.search(SHOWN.get(bench, ""), name):
                names.append(name)
    lines = [bench, "~" * len(bench), "", ".. list-table::", "   :header-rows: 1", "", "   * - figure"]
    lines += [f"     - {label}" for label, _, _ in CASES]
    for name in names:
        lines.append(f"   * - {name}")
        for figures, why in results:
            if figures is None:
                lines.append("     - n/a" if why in NO_WIRE.values() else "     - failed")
            elif name not in figures:
                lines.append("     - none")
            else:
                value = figures[name]
                mark = " (!)" if outside(value, limits.get((bench, name), [])) else ""
                lines.append(f"     - {value:.4g}{mark}")
    failures = [(label, why) for (label, _, _), (figures, why) in zip(CASES, results)
                if figures is None and why not in NO_WIRE.values()]
    if failures:
        lines += [""] + [f"The run at {label} failed: {why}." for label, why in failures]
    skipped = sorted({why for figures, why in results if figures is None and why in NO_WIRE.values()})
    if skipped:
        lines += [""] + [f"n/a: {why}." for why in skipped]
    return lines + [""]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/lamsearch.toml")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--record", default="doc/crossings.rst")
    parser.add_argument("benches", nargs="*", default=BENCHES)
    args = parser.parse_args()

    # run every bench at every crossing
    jobs = {}
    with ThreadPoolExecutor(args.jobs) as pool:
        for bench in args.benches:
            for index, (label, corner, at) in enumerate(CASES):
                out = Path(args.out) / f"{bench}_{index}"
                jobs[bench, index] = pool.submit(simulate, args.config, bench, label, corner, at, out)

    # table the figures, marking those outside a row's limits
    limits = bounds(args.config)
    lines = ["Crossings", "=========", "",
             "Generated by tools/crossings.py (make crossings) from runs of each block's shortest bench.",
             "sl_en, row_logic, t1st, mlmargin and rowstop simulate the extracted row and array, whose",
             "capacitances the wire crossings leave as extracted; those crossings scale the estimated wire",
             "loads of the blocks that stay schematics. A figure marked (!) lies outside the limits of a",
             "row on it; 'failed' is a run that gave no figures.", ""]
    failed = 0
    for bench in args.benches:
        results = [jobs[bench, index].result() for index in range(len(CASES))]
        failed += sum(figures is None and why not in NO_WIRE.values() for figures, why in results)
        lines += table(bench, results, limits)
    Path(args.record).write_text("\n".join(lines))
    print(f"wrote {args.record}: {len(args.benches)} benches, {failed} failed runs")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
