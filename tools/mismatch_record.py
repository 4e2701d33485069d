#!/usr/bin/env python3
"""Mismatch record from signoff sim runs"""
import argparse
import csv
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path


class RecordError(Exception):
    pass


def load_rows(config, bench):
    """The rows with samples whose figure belongs to the bench, from a configuration and its includes."""
    config = Path(config)
    if not config.is_file():
        raise RecordError(f"no configuration {config}")
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    specs = list(data.get("spec", []))
    include = data.get("include")
    for path in [include] if isinstance(include, str) else include or []:
        if not Path(path).is_file():
            raise RecordError(f"{config} includes {path}, which is not there (run from the project's root)")
        with open(path, "rb") as handle:
            specs += tomllib.load(handle).get("spec", [])
    rows = []
    for spec in specs:
        if "samples" not in spec or not spec.get("figure", "").startswith(bench + "."):
            continue
        rows.append({
            "name": spec["name"],
            "figure": spec["figure"],
            "min": spec.get("min"),
            "max": spec.get("max"),
            "unit": spec.get("unit", ""),
            "corners": list(spec.get("corners", ["tt"])),
            "about": spec.get("about", ""),
        })
    if not rows:
        raise RecordError(f"{config} has no row with samples on bench {bench}")
    return rows


def read_values(folder):
    """Every sample's value from a run's spec/values.csv: {(row, corner, sample): (text, value, netlist)}."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise RecordError(f"no {path}: the run is missing or did not finish")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise RecordError(f"{path}: not a values table (header {reader.fieldnames})")
        for line, record in enumerate(reader, start=2):
            where = re.fullmatch(r"(\w+) sample (\d+)", (record["where"] or "").strip())
            if not where:
                raise RecordError(f"{path} line {line}: '{record['where']}' is not 'CORNER sample N'")
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise RecordError(f"{path} line {line}: value '{record['value']}' is not a number") from None
            if not math.isfinite(value):
                raise RecordError(f"{path} line {line}: value '{record['value']}' is not finite")
            key = (record["row"], where.group(1), int(where.group(2)))
            if key in values:
                raise RecordError(f"{path} line {line}: {key[0]} at {key[1]} sample {key[2]} is given twice")
            values[key] = (record["value"].strip(), value, record["netlist"])
    return values


def sample_log(folder, bench, corner, sample):
    """The ngspice log of one sample, where signoff sim leaves it."""
    return Path(folder) / "spec" / bench / f"{corner}_sample_{sample}" / "run.log"


def read_logged(folder, bench, row, samples, values):
    """A row's values from each sample's ngspice log (its 'NAME = VALUE' line), for a row that signoff sim
    left out of values.csv because some sample gave no value. Returns the values added."""
    netlists = {value[2] for value in values.values()}
    netlist = netlists.pop() if len(netlists) == 1 else "unknown"
    measure = row["figure"].partition(".")[2]
    line = re.compile(rf"^{re.escape(measure)}\s*=\s*(\S+)\s*$", re.M)
    added = {}
    for corner in row["corners"]:
        for sample in range(1, samples + 1):
            log = sample_log(folder, bench, corner, sample)
            found = line.findall(log.read_text(errors="replace")) if log.is_file() else []
            if not found:
                continue
            try:
                value = float(found[-1])
            except ValueError:
                raise RecordError(f"{log}: {measure} = '{found[-1]}' is not a number") from None
            if not math.isfinite(value):
                raise RecordError(f"{log}: {measure} = '{found[-1]}' is not finite")
            added[(row["name"], corner, sample)] = (found[-1], value, netlist)
    return added


def read_cpu(folder, bench, corner, sample):
    """ngspice's analysis time of one sample, from its run.log."""
    log = sample_log(folder, bench, corner, sample)
    if not log.is_file():
        raise RecordError(f"no {log}")
    times = re.findall(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", log.read_text(errors="replace"), re.M)
    if not times:
        raise RecordError(f"{log} gives no analysis time")
    return float(times[-1])


def read_reason(folder, bench, corner, sample):
    """ngspice's first error line of a sample that gave no value, or why there is none."""
    log = sample_log(folder, bench, corner, sample)
    if not log.is_file():
        return "no run.log"
    for line in log.read_text(errors="replace").splitlines():
        if line.startswith("Error"):
            return line.strip()
    return "no error line in run.log"


def margin(row, value):
    """Distance inside the row's limits, negative beyond them."""
    distances = []
    if row["min"] is not None:
        distances.append(value - row["min"])
    if row["max"] is not None:
        distances.append(row["max"] - value)
    if not distances:
        raise RecordError(f"row {row['name']} has no limit")
    return min(distances)


def summarize(row, corner, samples, values):
    """Values of one row at one corner in sample order (None where a sample gave no value), its worst
    sample, the samples beyond the limit and the samples that gave no value."""
    missing = [n for n in range(1, samples + 1) if (row["name"], corner, n) not in values]
    if len(missing) == samples:
        raise RecordError(f"row {row['name']} at {corner}: none of {samples} samples gave a value")
    extra = sorted(n for (name, where, n) in values if name == row["name"] and where == corner and n > samples)
    if extra:
        raise RecordError(f"row {row['name']} at {corner}: samples beyond {samples} found ({extra[0]} ...)")
    series = [values.get((row["name"], corner, n)) for n in range(1, samples + 1)]
    present = [i for i in range(samples) if series[i] is not None]
    worst = min(present, key=lambda i: margin(row, series[i][1]))
    failed = [i + 1 for i in present if margin(row, series[i][1]) < 0]
    return {"series": series, "worst": worst + 1, "failed": failed, "novalue": missing}


def limit_text(row):
    parts = []
    if row["min"] is not None:
        parts.append(f"at least {row['min']:g}")
    if row["max"] is not None:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts)


def collect(config, samples, runs):
    """Summaries of every mismatch row of every bench: a list of (bench, row, corner, summary, cpu)."""
    results = []
    for bench, folder in runs:
        print(f"reading {bench} from {folder}")
        rows = load_rows(config, bench)
        values = read_values(folder)
        for row in rows:
            logged = not any(key[0] == row["name"] for key in values)
            if logged:
                values.update(read_logged(folder, bench, row, samples, values))
            for corner in row["corners"]:
                summary = summarize(row, corner, samples, values)
                summary["logged"] = logged
                summary["reasons"] = {n: read_reason(folder, bench, corner, n) for n in summary["novalue"]}
                cpu = [read_cpu(folder, bench, corner, n) for n in range(1, samples + 1)
                       if n not in summary["novalue"]]
                worst = summary["series"][summary["worst"] - 1][0]
                print(f"  {row['name']} at {corner}: worst {worst} {row['unit']} (sample {summary['worst']}),"
                      f" {len(summary['failed'])} of {samples} beyond the limit,"
                      f" {len(summary['novalue'])} of {samples} gave no value")
                results.append((bench, row, corner, summary, cpu))
    return results


def page_commit(page):
    """The commit that last changed a committed page, as git names it."""
    result = subprocess.run(["git", "log", "-1", "--format=%h", "--", str(page)], capture_output=True, text=True)
    commit = result.stdout.strip()
    if result.returncode != 0 or not commit:
        raise RecordError(f"git names no commit of {page}")
    status = subprocess.run(["git", "status", "--porcelain", "--", str(page)], capture_output=True, text=True)
    if status.returncode != 0 or status.stdout.strip():
        raise RecordError(f"{page} differs from its commit {commit}")
    return commit


def read_kept(page, config, benches):
    """Summary lines and sections of the rows of benches that were not rerun, from an earlier page:
    a list of (bench, row, corner, summary line, section lines, samples without a value)."""
    lines = Path(page).read_text().splitlines()
    headings = [i for i in range(len(lines) - 1)
                if lines[i] and lines[i + 1] == "-" * len(lines[i]) and not lines[i].startswith(" ")]
    kept = []
    for bench in benches:
        for row in load_rows(config, bench):
            for corner in row["corners"]:
                heading = f"{row['name']} at {corner}"
                summary = []
                for line in lines:
                    if line.startswith("   \""):
                        cells = next(csv.reader([line.strip()], skipinitialspace=True))
                        if len(cells) == 10 and cells[0] == row["name"] and cells[2] == corner:
                            summary.append((line, cells))
                if len(summary) != 1:
                    raise RecordError(f"{page}: {len(summary)} summary lines of {heading}")
                start = next((i for i in headings if lines[i] == heading), None)
                if start is None:
                    raise RecordError(f"{page}: no section {heading}")
                end = next((i for i in headings if i > start), len(lines))
                section = lines[start:end]
                while section and not section[-1]:
                    section.pop()
                novalue = re.fullmatch(r"(\d+) of \d+", summary[0][1][8])
                if not novalue:
                    raise RecordError(f"{page}: '{summary[0][1][8]}' of {heading} is not 'N of M'")
                kept.append((bench, row, corner, summary[0][0], section, int(novalue.group(1))))
    return kept


def table(header, lines):
    out = [".. csv-table::", "   :header: " + ", ".join(f'"{cell}"' for cell in header), ""]
    out += ["   " + ", ".join(f'"{cell}"' for cell in cells) for cells in lines]
    return out + [""]


def spread(series):
    numbers = [value[1] for value in series if value is not None]
    mean = sum(numbers) / len(numbers)
    sigma = math.sqrt(sum((x - mean) ** 2 for x in numbers) / (len(numbers) - 1)) if len(numbers) > 1 else 0.0
    return mean, sigma


def render(config, samples, results, kept=(), kept_from=None):
    title = f"Mismatch margins, {samples} samples"
    benches = sorted({bench for bench, *_ in results} | {bench for bench, *_ in kept})
    netlists = sorted({value[2] for *_, summary, _ in results for value in summary["series"] if value})
    text = [title, "=" * len(title), "",
            f"This page is generated by ``make mismatch``, which runs ``signoff sim`` with {samples} fixed-seed",
            "mismatch samples of the rows with samples on the benches "
            + ", ".join(f"``{bench}``" for bench in benches) + ",",
            "each at its rows' corners, and records them with ``tools/mismatch_record.py``. Do not edit it",
            f"by hand. The limits and corners are those of the rows in ``{config}``. A sample beyond",
            "its row's limit is counted as a failure and listed under its row; so is a sample that gave",
            "no value, with ngspice's first error line, and the command then exits non-zero.",
            f"Every figure is from the {' and '.join(netlists)} netlist, as signoff reports it.", ""]
    if kept:
        kept_benches = sorted({bench for bench, *_ in kept})
        text += [f"The benches {', '.join(f'``{bench}``' for bench in kept_benches)} were not rerun: their summary "
                 f"lines and sections are carried unchanged from this page as committed in {kept_from}, and come "
                 "from the run recorded there, not from the decks and netlists of the other rows.", ""]

    text += ["Summary", "-------", ""]
    lines = []
    for bench, row, corner, summary, cpu in results:
        worst = summary["series"][summary["worst"] - 1][0]
        mean, sigma = spread(summary["series"])
        lines.append([row["name"], row["figure"], corner, f"{limit_text(row)} {row['unit']}",
                      f"{worst} (sample {summary['worst']})", f"{mean:.4g}", f"{sigma:.3g}",
                      f"{len(summary['failed'])} of {samples}", f"{len(summary['novalue'])} of {samples}",
                      f"{sum(cpu) / len(cpu):.0f} / {max(cpu):.0f}"])
    text += table(["row", "figure", "corner", "limit", "worst", "mean", "sigma", "beyond the limit",
                   "no value", "CPU s a sample, mean / max"], lines)
    if kept:
        text.pop()
        text += [summary for *_, summary, _, _ in kept] + [""]

    for bench, row, corner, summary, cpu in results:
        heading = f"{row['name']} at {corner}"
        text += [heading, "-" * len(heading), "",
                 f"{row['about'][:1].upper()}{row['about'][1:]}, in {row['unit']} ({row['figure']}, "
                 f"{limit_text(row)}).", ""]
        if summary["failed"]:
            text += [f"Samples beyond the limit ({len(summary['failed'])}): "
                     + ", ".join(map(str, summary["failed"])) + ".", ""]
        else:
            text += ["No sample that gave a value is beyond the limit.", ""]
        if summary["logged"]:
            text += ["signoff sim wrote no value of this row to its values table, because some sample gave",
                     f"none; the values below are read from each sample's ngspice log (the line "
                     f"``{row['figure'].partition('.')[2]} = VALUE``).", ""]
        if summary["novalue"]:
            text += [f"Samples that gave no value ({len(summary['novalue'])}):", ""]
            text += [f"- sample {n}: {summary['reasons'][n]}" for n in summary["novalue"]] + [""]
        lines = []
        for first in range(0, samples, 10):
            chunk = summary["series"][first:first + 10]
            lines.append([f"{first + 1}"] + [value[0] if value else "no value" for value in chunk]
                         + [""] * (10 - len(chunk)))
        text += table(["sample"] + [f"+{k}" for k in range(10)], lines)
    for *_, section, _ in kept:
        text += section + [""]
    return "\n".join(text).rstrip() + "\n"


def parse_run(text):
    bench, sep, folder = text.partition("=")
    if not sep or not bench or not folder:
        raise argparse.ArgumentTypeError(f"'{text}' is not BENCH=FOLDER")
    return bench, folder


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", required=True)
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--out", help="page to write")
    parser.add_argument("--plan", action="store_true", help="only list the rows and corners of each bench")
    parser.add_argument("--keep", help="committed page to carry the rows of the --kept benches from")
    parser.add_argument("--kept", action="append", default=[], help="bench not rerun, carried from --keep")
    parser.add_argument("runs", nargs="+", help="BENCH=FOLDER, or BENCH with --plan")
    args = parser.parse_args(argv)
    try:
        if args.samples < 1:
            raise RecordError("--samples must be at least 1")
        if args.plan:
            for bench in args.runs:
                for row in load_rows(args.config, bench.partition("=")[0]):
                    print(f"{bench}: {row['name']} ({row['figure']}) at {', '.join(row['corners'])}")
            return 0
        if not args.out:
            raise RecordError("--out is needed")
        if bool(args.keep) != bool(args.kept):
            raise RecordError("--keep and --kept go together")
        kept, kept_from = [], None
        if args.kept:
            kept_from = f"commit {page_commit(args.keep)}"
            kept = read_kept(args.keep, args.config, args.kept)
            print(f"carrying {', '.join(args.kept)} from {args.keep} ({kept_from})")
        results = collect(args.config, args.samples, [parse_run(run) for run in args.runs])
        Path(args.out).write_text(render(args.config, args.samples, results, kept, kept_from))
        print(f"wrote {args.out}")
        novalue = sum(len(summary["novalue"]) for *_, summary, _ in results) + sum(entry[-1] for entry in kept)
        if novalue:
            raise RecordError(f"{novalue} samples gave no value; they are listed in {args.out}")
        return 0
    except (RecordError, argparse.ArgumentTypeError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"mismatch record FAILED: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
