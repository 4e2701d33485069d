#!/usr/bin/env python3
"""Known traces for the model's measurement tests, written to tests/cases/model/."""
import random
import sys
from pathlib import Path


def write(folder, name, comment, words, keys):
    lines = [f"# {comment} (written by tools/model_traces.py)"]
    lines += [f"word {index} {value:04X}" for index, value in enumerate(words)]
    lines += [f"key {key:04X}" for key in keys]
    (folder / f"{name}.txt").write_text("\n".join(lines) + "\n")
    print(f"wrote {folder / name}.txt")


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "tests/cases/model")
    folder.mkdir(parents=True, exist_ok=True)
    generator = random.Random(11)
    words = [generator.randrange(1 << 16) for _ in range(16)]

    # nibbles cycle through 0 to 15: every key in fast mode
    cycle = [(generator.randrange(1 << 12) << 4) | (i % 16) for i in range(64)]
    write(folder, "cycle", "nibbles cycle through 0 to 15, so every key issues in fast mode", words, cycle)

    # one nibble throughout: every key in slow mode
    same = [(generator.randrange(1 << 12) << 4) | 3 for _ in range(32)]
    write(folder, "same", "every key has nibble 3, so every key issues in slow mode", words, same)

    # the first two keys share a nibble, the rest cycle
    generator = random.Random(12)
    one = [(generator.randrange(1 << 12) << 4) | (i % 16) for i in range(32)]
    one[0] = (one[0] & 0xFFF0) | 1
    write(folder, "one_slow", "the first two keys share nibble 1, every other nibble differs from its neighbours",
          words, one)

    # key 12 takes key 9's nibble, so key 9 has it in its third follower
    third = list(one)
    third[12] = (third[12] & 0xFFF0) | (third[9] & 15)
    write(folder, "third_follower", "as one_slow, and key 12 repeats the nibble of key 9, three keys ahead",
          words, third)

    # a key that is not hexadecimal
    (folder / "garbled.txt").write_text("# a trace with a key that is not hexadecimal (written by tools/model_traces.py)\n"
                                        "word 0 1234\nkey 12G4\n")
    print(f"wrote {folder / 'garbled'}.txt")
    return 0


if __name__ == "__main__":
    sys.exit(main())
