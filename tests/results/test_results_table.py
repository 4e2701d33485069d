#!/usr/bin/env python3
"""Tests of tools/results_table.py on a small project of its own."""
import subprocess
import sys
import tempfile
from pathlib import Path

TOOL = Path(__file__).resolve().parents[2] / "tools/results_table.py"
CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
MODEL = ["i_chain_ua", "c_ml1_ff", "t_compare_ns", "t1st_ns", "t1st_transient_ns", "t1st_err_pct", "t2nd_ns",
         "tprec_ns", "m", "throughput_random_msps", "throughput_repeat_msps", "eq1_msps", "eq1_err_pct",
         "conventional_msps", "speedup", "serial_msps", "violations", "answer_errors"]
FLOW = ["flip_flops", "area_um2", "power_full_mw", "power_idle_mw", "leakage_uw", "switched_pf", "switched_idle_pf",
        "slack_slow_45_ns", "slack_slow_55_ns", "slack_fast_45_ns", "slack_fast_55_ns", "clock_tree_slow_ns",
        "clock_tree_fast_ns", "violations"]
failures = 0


def project(folder, values):
    """A project with one max row, one min row and the given lamsearch values."""
    (folder / "signoff").mkdir(parents=True)
    (folder / "doc").mkdir()
    (folder / "signoff/lamsearch.limits.toml").write_text(
        '[[spec]]\nname = "t1st"\nfigure = "t1st.t1st_ns"\nmax = 1.2\nunit = "ns"\n'
        '[[spec]]\nname = "margin"\nfigure = "mlmargin.miss"\nmin = 0.75\nunit = "VDD"\n'
        '[[spec]]\nname = "ctrl_slack_slow"\nfigure = "ctrl_flow.slack_slow_ns"\nmin = 0\nunit = "ns"\n')
    (folder / "signoff/lamsearch.toml").write_text("")
    (folder / "signoff/cam_array.limits.toml").write_text("")
    (folder / "signoff/cam_array.toml").write_text("")
    (folder / "README.md").write_text("# x\n<!-- results begin -->\n<!-- results end -->\n")
    (folder / "doc/datasheet.rst").write_text(".. results begin\n.. results end\n.. model begin\n.. model end\n"
                                              ".. controller begin\n.. controller end\n")
    spec = folder / "build/signoff/lamsearch/spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(
        f"{row},{where},{value},u,layout\n" for row, where, value in values))
    (folder / "build/signoff/cam_array/spec").mkdir(parents=True)
    (folder / "build/signoff/cam_array/spec/values.csv").write_text("row,where,value,unit,netlist\n")
    for corner in CORNERS:
        (spec / "model" / corner).mkdir(parents=True)
        (spec / "model" / corner / "command.log").write_text("".join(f"{name} = 1.5\n" for name in MODEL))
    (spec / "ctrl_flow/tt").mkdir(parents=True)
    (spec / "ctrl_flow/tt/command.log").write_text("".join(f"{name} = 2\n" for name in FLOW))


def run(folder):
    return subprocess.run([sys.executable, str(TOOL), str(folder), "--commit", "abc1234", "--root", str(folder)],
                          capture_output=True, text=True)


def check(name, condition, detail=""):
    global failures
    print(("pass " if condition else "FAIL ") + name + (f": {detail}" if detail and not condition else ""))
    failures += not condition


def table_line(folder, row):
    return next(line for line in (folder / "README.md").read_text().splitlines() if line.startswith(f"| {row}"))


def main():
    with tempfile.TemporaryDirectory() as scratch:
        # worst of two samples in both orders: the larger for a max row, the smaller for a min row
        for order, pairs in (("rising", [("0.5", "0.9"), ("0.8", "0.95")]), ("falling", [("0.9", "0.5"), ("0.95", "0.8")])):
            folder = Path(scratch) / order
            values = [("t1st", "tt sample 1", pairs[0][0]), ("t1st", "tt sample 2", pairs[0][1]),
                      ("margin", "ff_hot sample 1", pairs[1][0]), ("margin", "ff_hot sample 2", pairs[1][1])]
            project(folder, values)
            result = run(folder)
            check(f"{order}: runs", result.returncode == 0, result.stderr)
            if result.returncode == 0:
                check(f"{order}: max row takes the larger", "| 0.9 |" in table_line(folder, "t1st"),
                      table_line(folder, "t1st"))
                check(f"{order}: min row takes the smaller", "| 0.8 |" in table_line(folder, "margin"),
                      table_line(folder, "margin"))

        # a figure beyond its limit is marked
        folder = Path(scratch) / "unmet"
        project(folder, [("t1st", "ss_cold", "1.3"), ("margin", "tt", "0.9")])
        result = run(folder)
        check("unmet figure marked", result.returncode == 0 and "1.3 (unmet)" in table_line(folder, "t1st"))

        # a logic bench's figure stands under no corner, not under tt, with its library named
        folder = Path(scratch) / "logic"
        project(folder, [("t1st", "tt", "0.5"), ("ctrl_slack_slow", "tt", "0.25")])
        result = run(folder)
        line = table_line(folder, "ctrl_slack_slow") if result.returncode == 0 else ""
        check("logic figure under no corner", line.startswith("| ctrl_slack_slow | >= 0 ns | 0.25 |  |"), line)
        check("slow library named", "slow library (1.08 V, 125 C)" in line, line)
        line = table_line(folder, "t1st") if result.returncode == 0 else ""
        check("transistor figure under tt", line.startswith("| t1st | <= 1.2 ns |  | 0.5 |"), line)

        # a run with no value, a missing values file and a missing model log fail
        folder = Path(scratch) / "novalue"
        project(folder, [("t1st", "tt", "failed")])
        check("run with no value fails", run(folder).returncode != 0)
        folder = Path(scratch) / "nofile"
        project(folder, [("t1st", "tt", "0.5")])
        (folder / "build/signoff/lamsearch/spec/values.csv").unlink()
        check("missing values file fails", run(folder).returncode != 0)
        folder = Path(scratch) / "nolog"
        project(folder, [("t1st", "tt", "0.5")])
        (folder / "build/signoff/lamsearch/spec/model/ff_hot/command.log").write_text("t1st_ns = garbled\n")
        check("garbled model log fails", run(folder).returncode != 0)

    print(f"results table tests: {failures} failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
