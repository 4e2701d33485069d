#!/usr/bin/env python3
"""Writes the results tables of README.md and doc/datasheet.rst from the values of a signoff run."""
import argparse
import csv
import math
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
CONFIGS = {"lamsearch": ["signoff/lamsearch.limits.toml", "signoff/lamsearch.toml"],
           "cam_array": ["signoff/cam_array.limits.toml", "signoff/cam_array.toml"]}

# what each bench simulates
SOURCE = {
    "model": "model, from block simulations of the extracted row",
    "ctrl_tb": "logic, Icarus",
    "ctrl_flow": "routed controller, OpenSTA",
    "lockstep": "logic, Icarus",
    "t1st_array": "extracted array alone",
    "detff": "transistors, flip-flop schematic",
    "detff_setup": "transistors, flip-flop schematic",
}
TRANSISTORS = "transistors, extracted array"
# benches with no analog corner, whose figures go in a column of their own
LOGIC_BENCHES = {"ctrl_tb", "ctrl_flow", "lockstep"}
# rows whose source says more than their bench's
ROW_SOURCE = {
    "ctrl_slack_slow": "routed controller, OpenSTA, slow library (1.08 V, 125 C), worse of 45 and 55 % duty",
    "ctrl_slack_fast": "routed controller, OpenSTA, fast library (1.32 V, -40 C), worse of 45 and 55 % duty",
    "ctrl_power_full": "routed controller, OpenSTA on gate-level activity, typical library",
    "ctrl_power_idle": "routed controller, OpenSTA on gate-level activity, typical library",
}
README_MARKS = ("<!-- results begin -->", "<!-- results end -->")
DATASHEET_MARKS = (".. results begin", ".. results end")
MODEL_MARKS = (".. model begin", ".. model end")
CONTROLLER_MARKS = (".. controller begin", ".. controller end")

# figures of the model bench and of the controller's flow, as their logs print them
MODEL_FIGURES = [
    ("i_chain_ua", "discharge current of a matching chain (uA)"),
    ("c_ml1_ff", "ML1 and upper chain nodes (fF)"),
    ("t_compare_ns", "search line to compare node (ns)"),
    ("t1st_ns", "T1st from the equation (ns)"),
    ("t1st_transient_ns", "T1st of the extracted row's transient (ns)"),
    ("t1st_err_pct", "difference (%)"),
    ("t2nd_ns", "T2nd (ns)"),
    ("tprec_ns", "Tprec (ns)"),
    ("m", "m from Eq. 2"),
    ("throughput_random_msps", "uniform random keys (Msearch/s)"),
    ("throughput_repeat_msps", "repeated-nibble keys (Msearch/s)"),
    ("eq1_msps", "Eq. 1, k = 4, m = 3 (Msearch/s)"),
    ("eq1_err_pct", "random keys against Eq. 1 (%)"),
    ("conventional_msps", "non-overlapped search, 1 + m transitions (Msearch/s)"),
    ("speedup", "speed-up on random keys"),
    ("serial_msps", "self-timed search in series, for information (Msearch/s)"),
    ("violations", "core violations on both traces"),
    ("answer_errors", "wrong or missing answers on both traces"),
]
FLOW_FIGURES = [
    ("flip_flops", "flip-flops"),
    ("area_um2", "routed standard-cell area (um2)"),
    ("power_full_mw", "dynamic power, a new key at every edge, typical library (mW)"),
    ("power_idle_mw", "dynamic power, clock running and no request, typical library (mW)"),
    ("leakage_uw", "leakage, typical library (uW)"),
    ("switched_pf", "switched capacitance a clock cycle at full rate (pF)"),
    ("switched_idle_pf", "switched capacitance a clock cycle, idle (pF)"),
    ("slack_slow_45_ns", "worst setup or hold slack, slow library (1.08 V, 125 C), 45 % duty (ns)"),
    ("slack_slow_55_ns", "worst setup or hold slack, slow library, 55 % duty (ns)"),
    ("slack_fast_45_ns", "worst setup or hold slack, fast library (1.32 V, -40 C), 45 % duty (ns)"),
    ("slack_fast_55_ns", "worst setup or hold slack, fast library, 55 % duty (ns)"),
    ("clock_tree_slow_ns", "clock tree latency, mean over the registers, slow library (ns)"),
    ("clock_tree_fast_ns", "clock tree latency, mean over the registers, fast library (ns)"),
    ("violations", "routing and antenna violations"),
]


class TableError(Exception):
    pass


def rows_of(root, config):
    rows = []
    for path in CONFIGS[config]:
        for row in tomllib.loads((root / path).read_text()).get("spec", []):
            rows.append(dict(row, config=config))
    return rows


def read_values(path):
    """Worst value of each row at each corner, and the number of samples it is the worst of."""
    if not path.is_file():
        raise TableError(f"no values file {path}")
    values = defaultdict(list)
    with path.open() as handle:
        for record in csv.DictReader(handle):
            if set(record) != {"row", "where", "value", "unit", "netlist"}:
                raise TableError(f"{path}: unexpected columns {sorted(record)}")
            corner = record["where"].split()[0]
            try:
                number = float(record["value"])
            except ValueError:
                number = math.nan
            values[(record["row"], corner)].append(number)
    return values


def worst(row, numbers):
    if any(math.isnan(number) for number in numbers):
        return None
    return min(numbers) if "min" in row and "max" not in row else max(numbers)


def limit_text(row):
    unit = row.get("unit", "")
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts) + (f" {unit}" if unit else "")


def figure_text(number):
    if float(number).is_integer():
        return f"{number:.0f}"
    if abs(number) >= 100:
        return f"{number:.2f}"
    if abs(number) < 1e-3:
        return f"{number:.1e}"
    return f"{number:.4g}"


def build(rows, values):
    table = []
    for row in rows:
        bench = row["figure"].split(".")[0]
        cells = []
        samples = 0
        # a logic bench runs once, at tt in signoff's terms, and its figure goes under no corner
        columns = ["tt"] + [None] * len(CORNERS) if bench in LOGIC_BENCHES else [None] + CORNERS
        for corner in columns:
            if corner is None:
                cells.append("")
                continue
            numbers = values.get((row["name"], corner), [])
            if not numbers:
                cells.append("")
                continue
            number = worst(row, numbers)
            if number is None:
                raise TableError(f"{row['name']} at {corner}: a run gave no value")
            samples = max(samples, len(numbers))
            met = ("min" not in row or number >= row["min"]) and ("max" not in row or number <= row["max"])
            cells.append(figure_text(number) + ("" if met else " (unmet)"))
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        if row["config"] == "lamsearch" and row["name"] not in LOCKED:
            name += " (project)"
        if samples > 1:
            name += f", worst of {samples} samples"
        table.append([name, limit_text(row)] + cells + [ROW_SOURCE.get(row["name"], SOURCE.get(bench, TRANSISTORS))])
    return table


HEAD = ["row", "limit", "no corner"] + CORNERS + ["from"]


def markdown(table, caption):
    head = HEAD
    lines = [caption, "", "| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    lines += ["| " + " | ".join(cells) + " |" for cells in table]
    return lines


def restructured(table, caption):
    head = HEAD
    lines = [caption, "", ".. list-table::", "   :header-rows: 1", ""]
    for cells in [head] + table:
        lines.append("   * - " + (cells[0] or " "))
        lines += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
    return lines


def replace(path, marks, block):
    text = path.read_text().splitlines()
    try:
        start, end = text.index(marks[0]), text.index(marks[1])
    except ValueError:
        raise TableError(f"{path}: no '{marks[0]}' and '{marks[1]}' lines")
    path.write_text("\n".join(text[:start + 1] + block + text[end:]) + "\n")
    print(f"wrote the results table of {path}")


LOCKED = set()


def printed(log, names):
    """The last value printed under each name in a command bench's log."""
    if not log.is_file():
        raise TableError(f"no log {log}")
    found = {}
    for line in log.read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.strip() in names:
            try:
                found[name.strip()] = float(value.split()[0])
            except (ValueError, IndexError):
                raise TableError(f"{log}: unreadable line '{line}'")
    missing = [name for name in names if name not in found]
    if missing:
        raise TableError(f"{log}: no {', '.join(missing)}")
    return found


def figure_table(caption, head, figures, columns):
    lines = [caption, "", ".. list-table::", "   :header-rows: 1", ""]
    lines.append("   * - " + head[0])
    lines += [f"     - {cell}" for cell in head[1:]]
    for name, label in figures:
        lines.append(f"   * - {label}")
        lines += [f"     - {figure_text(column[name])}" for column in columns]
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="the project folder that signoff ran in (its build/signoff/)")
    parser.add_argument("--commit", required=True, help="the commit that the run signed off")
    parser.add_argument("--root", type=Path, default=Path(__file__).resolve().parent.parent)
    arguments = parser.parse_args()
    try:
        rows = []
        for config in CONFIGS:
            rows += rows_of(arguments.root, config)
        LOCKED.update(row["name"] for row in
                      tomllib.loads((arguments.root / CONFIGS["lamsearch"][0]).read_text()).get("spec", []))
        values = {}
        for config in CONFIGS:
            values.update(read_values(arguments.run / "build/signoff" / config / "spec/values.csv"))
        table = build(rows, values)
        caption = (f"Generated by tools/results_table.py from the values of the CI run of commit "
                   f"{arguments.commit}: the worst figure of each row at each corner. The logic benches "
                   f"take no analog corner, so their figures stand under no corner, and the controller's "
                   f"slack rows name their library.")
        replace(arguments.root / "README.md", README_MARKS, [""] + markdown(table, caption) + [""])
        replace(arguments.root / "doc/datasheet.rst", DATASHEET_MARKS, [""] + restructured(table, caption) + [""])
        spec = arguments.run / "build/signoff/lamsearch/spec"
        names = [name for name, _ in MODEL_FIGURES]
        columns = [printed(spec / "model" / corner / "command.log", names) for corner in CORNERS]
        caption = (f"Generated by tools/results_table.py from the model bench's logs in the CI run of commit "
                   f"{arguments.commit}.")
        replace(arguments.root / "doc/datasheet.rst", MODEL_MARKS,
                [""] + figure_table(caption, ["figure"] + CORNERS, MODEL_FIGURES, columns) + [""])
        names = [name for name, _ in FLOW_FIGURES]
        columns = [printed(spec / "ctrl_flow" / "tt" / "command.log", names)]
        caption = (f"Generated by tools/results_table.py from the flow's log in the CI run of commit "
                   f"{arguments.commit}.")
        replace(arguments.root / "doc/datasheet.rst", CONTROLLER_MARKS,
                [""] + figure_table(caption, ["figure", "routed"], FLOW_FIGURES, columns) + [""])
    except (TableError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
