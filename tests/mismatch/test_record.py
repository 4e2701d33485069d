#!/usr/bin/env python3
"""Tests of the mismatch record"""
import subprocess
import sys
import tempfile
from pathlib import Path

root = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(root / "tools"))
import mismatch_record as record  # noqa: E402

failures = 0


def check(name, condition):
    global failures
    print(f"{'pass' if condition else 'FAIL'}  {name}")
    failures += not condition


def refused(name, action):
    try:
        action()
    except record.RecordError as error:
        check(f"{name} is refused ({error})", True)
        return
    check(f"{name} is refused", False)


def make_run(folder, bench, rows, cpu=12.5):
    """A run folder as signoff sim leaves it: spec/values.csv and a run.log for each sample."""
    folder = Path(folder)
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    lines = ["row,where,value,unit,netlist"]
    for name, corner, unit, values in rows:
        for sample, value in enumerate(values, start=1):
            lines.append(f"{name},{corner} sample {sample},{value},{unit},schematic")
            log = folder / "spec" / bench / f"{corner}_sample_{sample}" / "run.log"
            log.parent.mkdir(parents=True, exist_ok=True)
            log.write_text(f"Doing analysis\nTotal analysis time (seconds) = {cpu + sample}\nStack = 0 bytes.\n")
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    return folder


with tempfile.TemporaryDirectory() as temp:
    temp = Path(temp)

    # configuration with one row here and one in an included file
    limits = temp / "demo.limits.toml"
    limits.write_text('[[spec]]\nname = "late"\nfigure = "demo.delay_ns"\nmax = 1.5\nunit = "ns"\n'
                      'samples = 3\ncorners = ["ss_cold"]\n')
    config = temp / "demo.toml"
    config.write_text(f'include = "{limits}"\n\n[[spec]]\nname = "slack"\nfigure = "demo.slack_ns"\nmin = 0\n'
                      'unit = "ns"\nsamples = 3\ncorners = ["tt", "ff_hot"]\nabout = "slack at the edge"\n\n'
                      '[[spec]]\nname = "nominal"\nfigure = "demo.other"\nmin = 0\n\n'
                      '[[spec]]\nname = "elsewhere"\nfigure = "other.slack_ns"\nmin = 0\nsamples = 3\n')
    rows = record.load_rows(config, "demo")
    check("rows with samples of the bench read, included file too",
          sorted(row["name"] for row in rows) == ["late", "slack"])
    slack = next(row for row in rows if row["name"] == "slack")
    late = next(row for row in rows if row["name"] == "late")

    # known input: worst, failures, mean and CPU time
    run = make_run(temp / "known", "demo", [
        ("slack", "tt", "ns", ["0.25", "0.125", "0.5"]),
        ("slack", "ff_hot", "ns", ["0.05", "-0.02", "-0.01"]),
        ("late", "ss_cold", "ns", ["1.2", "1.75", "1.4"]),
    ])
    results = record.collect(config, 3, [("demo", run)])
    found = {(row["name"], corner): summary for _, row, corner, summary, _ in results}
    check("known worst of a min row", found[("slack", "tt")]["worst"] == 2 and not found[("slack", "tt")]["failed"])
    check("negative values counted as failures", found[("slack", "ff_hot")]["failed"] == [2, 3]
          and found[("slack", "ff_hot")]["worst"] == 2)
    check("worst of a max row is its greatest", found[("late", "ss_cold")]["worst"] == 2
          and found[("late", "ss_cold")]["failed"] == [2])
    cpu = next(cpu for _, row, corner, _, cpu in results if row["name"] == "slack" and corner == "tt")
    check("CPU time of each sample read", cpu == [13.5, 14.5, 15.5])
    page = record.render(config, 3, results)
    check("page gives the worst, the failures and the CPU time",
          '"0.125 (sample 2)"' in page and '"2 of 3"' in page and '"14 / 16"' in page)
    check("page gives every sample as printed", '"1", "0.05", "-0.02", "-0.01"' in page)
    check("page lists the samples beyond the limit", "Samples beyond the limit (2): 2, 3." in page)
    check("page gives the mean", '"0.2917"' in page)

    # unequal values in both orders
    for order, values, worst in [("rising", ["0.1", "0.2", "0.3"], 1), ("falling", ["0.3", "0.2", "0.1"], 3)]:
        values_read = record.read_values(make_run(temp / f"min_{order}", "demo", [("slack", "tt", "ns", values)]))
        check(f"least of a min row, {order}", record.summarize(slack, "tt", 3, values_read)["worst"] == worst)
        values_read = record.read_values(make_run(temp / f"max_{order}", "demo", [("late", "ss_cold", "ns", values)]))
        check(f"greatest of a max row, {order}",
              record.summarize(late, "ss_cold", 3, values_read)["worst"] == 4 - worst)

    # rows of a bench not rerun are carried from an earlier page
    earlier = temp / "earlier.rst"
    earlier.write_text(record.render(config, 3, results))
    kept = record.read_kept(earlier, config, ["demo"])
    check("every row and corner of the kept bench found",
          sorted((row["name"], corner) for _, row, corner, *_ in kept)
          == [("late", "ss_cold"), ("slack", "ff_hot"), ("slack", "tt")])
    carried = record.render(config, 3, [], kept, "commit abc1234")
    check("carried page names the commit", "as committed in commit abc1234" in carried)
    check("carried page keeps each summary line and section",
          '"0.125 (sample 2)"' in carried and "Samples beyond the limit (2): 2, 3." in carried
          and '"1", "0.05", "-0.02", "-0.01"' in carried and carried.count("slack at tt\n----------") == 1)
    refused("a kept bench missing from the page", lambda: record.read_kept(earlier, config, ["other"]))
    (temp / "cut.rst").write_text(earlier.read_text().split("slack at ff_hot")[0])
    refused("a kept row without its section", lambda: record.read_kept(temp / "cut.rst", config, ["demo"]))

    # missing and garbled input
    refused("a missing run folder", lambda: record.read_values(temp / "none"))
    refused("a bench with no row with samples", lambda: record.load_rows(config, "absent"))
    short = record.read_values(make_run(temp / "short", "demo", [("slack", "tt", "ns", ["0.1", "0.2"])]))
    summary = record.summarize(slack, "tt", 3, short)
    check("a missing sample is listed as giving no value", summary["novalue"] == [3] and summary["worst"] == 1
          and summary["series"][2] is None)
    refused("a missing corner", lambda: record.summarize(slack, "ff_hot", 2, short))
    refused("more samples than asked", lambda: record.summarize(slack, "tt", 1, short))
    for name, value in [("a value that is not a number", "abc"), ("a value of nan", "nan"), ("an empty value", "")]:
        refused(name, lambda value=value: record.read_values(
            make_run(temp / "garbled", "demo", [("slack", "tt", "ns", ["0.1", value, "0.3"])])))
    garbled = make_run(temp / "where", "demo", [("slack", "tt", "ns", ["0.1"])])
    (garbled / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nslack,tt,0.1,ns,schematic\n")
    refused("a sample without its number", lambda: record.read_values(garbled))
    (garbled / "spec" / "values.csv").write_text("slack 0.1 0.2\n")
    refused("a table without its header", lambda: record.read_values(garbled))
    (garbled / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\nslack,tt sample 1,0.1,ns,schematic\nslack,tt sample 1,0.2,ns,schematic\n")
    refused("a sample given twice", lambda: record.read_values(garbled))
    nolog = make_run(temp / "nolog", "demo", [("slack", "tt", "ns", ["0.1"])])
    (nolog / "spec" / "demo" / "tt_sample_1" / "run.log").write_text("Stack = 0 bytes.\n")
    refused("a log without its analysis time", lambda: record.read_cpu(nolog, "demo", "tt", 1))

    # the command fails and writes nothing when a run is missing
    page_path = temp / "page.rst"
    result = subprocess.run([sys.executable, str(root / "tools" / "mismatch_record.py"), "--config", str(config),
                             "--samples", "3", "--out", str(page_path), f"demo={temp / 'none'}"],
                            capture_output=True, text=True)
    check("the command exits non-zero on a missing run", result.returncode != 0 and "FAILED" in result.stderr)
    check("no page written after a failure", not page_path.exists())
    result = subprocess.run([sys.executable, str(root / "tools" / "mismatch_record.py"), "--config", str(config),
                             "--samples", "3", "--out", str(page_path), f"demo={run}"], capture_output=True, text=True)
    check("the command writes the page for complete runs", result.returncode == 0 and page_path.is_file())

    # a sample that gave no value is written down with ngspice's error, and the command fails
    gap = make_run(temp / "gap", "demo", [
        ("slack", "tt", "ns", ["0.25", "0.125", "0.5"]),
        ("slack", "ff_hot", "ns", ["0.05", "0.02", "0.01"]),
        ("late", "ss_cold", "ns", ["1.2", "1.3", "1.4"]),
    ])
    values_csv = gap / "spec" / "values.csv"
    values_csv.write_text("\n".join(line for line in values_csv.read_text().splitlines()
                                    if not line.startswith("slack,tt sample 2,")) + "\n")
    (gap / "spec" / "demo" / "tt_sample_2" / "run.log").write_text(
        "Error: The operating point could not be simulated successfully.\n")
    page_path.unlink()
    result = subprocess.run([sys.executable, str(root / "tools" / "mismatch_record.py"), "--config", str(config),
                             "--samples", "3", "--out", str(page_path), f"demo={gap}"], capture_output=True, text=True)
    page = page_path.read_text() if page_path.is_file() else ""
    check("the command exits non-zero on a sample that gave no value",
          result.returncode != 0 and "1 samples gave no value" in result.stderr)
    check("the page lists that sample with ngspice's error",
          "- sample 2: Error: The operating point could not be simulated successfully." in page
          and '"1", "0.25", "no value", "0.5"' in page and '"1 of 3"' in page)
    check("the worst is taken over the samples that gave a value", '"0.25 (sample 1)"' in page)

    # a row that signoff left out of values.csv is read from the samples' logs
    for sample, text in [(1, "slack_ns = 2.5e-01\n"), (2, "Error: Transient op failed\n"), (3, "slack_ns =  5.0e-01\n")]:
        log = gap / "spec" / "demo" / f"tt_sample_{sample}" / "run.log"
        log.write_text(text + "Total analysis time (seconds) = 10\n")
    (gap / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nlate,ss_cold sample 1,1.2,ns,schematic\n"
                                             "late,ss_cold sample 2,1.3,ns,schematic\nlate,ss_cold sample 3,1.4,ns,schematic\n")
    values_read = record.read_values(gap)
    logged = record.read_logged(gap, "demo", slack, 3, values_read)
    check("values of a row missing from values.csv read from the logs",
          sorted(logged) == [("slack", "tt", 1), ("slack", "tt", 3)] and logged[("slack", "tt", 3)][1] == 0.5
          and logged[("slack", "tt", 1)][2] == "schematic")
    (gap / "spec" / "demo" / "tt_sample_3" / "run.log").write_text("slack_ns = nan\n")
    refused("a logged value of nan", lambda: record.read_logged(gap, "demo", slack, 3, values_read))

print(f"{failures} failed" if failures else "all passed")
sys.exit(1 if failures else 0)
