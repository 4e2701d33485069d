#!/usr/bin/env python3
"""Tests of the crossing runs' log reader and table."""
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))
import crossings  # noqa: E402

failures = 0


def check(name, condition):
    global failures
    print(f"{'pass' if condition else 'FAIL'}  {name}")
    failures += not condition


with tempfile.TemporaryDirectory() as folder:
    # read a known log: measures, scoreboard lines and ngspice's own lines
    log = Path(folder) / "run.log"
    log.write_text("  Measurements for Transient Analysis\n\n"
                   "t1st_ns             =  9.491000e-01\n"
                   "tsl_flip            =  2.750000e-09 targ=  3.1e-09 trig=  2.7e-09\n"
                   "correct = 16\n"
                   "Total analysis time (seconds) = 82.3\n"
                   "Stack = 0 bytes.\n"
                   "ml_match            =  -3.2e-06\n"
                   "t1st_ns = 0.5\n")
    figures = crossings.read_figures(log)
    check("known figures read", figures.get("tsl_flip") == 2.75e-9 and figures.get("correct") == 16)
    check("negative value read", figures.get("ml_match") == -3.2e-6)
    check("later line wins", figures.get("t1st_ns") == 0.5)
    check("ngspice's own lines left out", "Stack" not in figures and not any(name.startswith("Total") for name in figures))

    # garbled values are not figures
    log.write_text("t1st_ns = nan\nsl_ns = 1.2.3\nen_ns =\n")
    check("garbled values left out", crossings.read_figures(log) == {})

    # a missing log fails
    try:
        crossings.read_figures(Path(folder) / "missing.log")
        check("missing log raises", False)
    except OSError:
        check("missing log raises", True)

    # a run folder must be exactly one
    check("no run folder", crossings.run_folder(folder, "t1st") is None)
    for name in ("tt_a", "tt_b"):
        (Path(folder) / "spec" / "t1st" / name).mkdir(parents=True)
    check("two run folders refused", crossings.run_folder(folder, "t1st") is None)

# limits on either side, in both orders
check("above a max", crossings.outside(1.3, [(None, 1.2)]))
check("inside a max", not crossings.outside(1.1, [(None, 1.2)]))
check("below a min", crossings.outside(0.7, [(0.75, None)]))
check("second of two rows", crossings.outside(0.7, [(None, 1.2), (0.75, None)]))
check("first of two rows", crossings.outside(0.7, [(0.75, None), (None, 1.2)]))
check("no row", not crossings.outside(5.0, []))

# a failed run is tabled as failed and named below the table
lines = crossings.table("t1st", [({"t1st_ns": 1.3}, "")] + [(None, "ngspice did not finish")] * 6,
                        {("t1st", "t1st_ns"): [(None, 1.2)]})
check("marked outside", "     - 1.3 (!)" in lines)
check("failed run tabled", lines.count("     - failed") == 6)
check("failure named", any(line.startswith("The run at ff 1.08 V 85 C failed") for line in lines))

print(f"{failures} failed")
sys.exit(1 if failures else 0)
