#!/usr/bin/env python3
"""Drained macro held asleep"""
import os
import re
import subprocess
import sys
from pathlib import Path

SETTLE_US = 3.0
WINDOW_US = 0.5


def fail(message):
    print(f"drain_asleep: {message}", file=sys.stderr)
    sys.exit(1)


def header(run_deck):
    """Models, corner, options and cells of the drain run, without its title line."""
    lines = run_deck.read_text().splitlines()
    try:
        end = lines.index(".include cells.spice")
    except ValueError:
        fail(f"{run_deck} has no '.include cells.spice' line")
    return lines[1:end] + [f".include {run_deck.parent / 'cells.spice'}"]


def core_nodes(fixture):
    """Nets on the core's instance line of the fixture."""
    for line in fixture.read_text().splitlines():
        if line.startswith("xcore "):
            return set(line.split()[1:-1])
    fail(f"{fixture} has no xcore line")


def carried(node_file, ports):
    """The drain run's .ic lines for the core's ports and every node inside the core."""
    if not node_file.exists():
        fail(f"{node_file} is missing: the drain run stopped before its stop asleep")
    out = []
    for line in node_file.read_text().splitlines():
        match = re.match(r"\.ic v\(([^)]+)\) = (\S+)$", line)
        if match and (match[1].startswith("xcore.") or match[1] in ports):
            out.append(f".ic v({match[1]})={match[2]}")
    if not out:
        fail(f"{node_file} holds no node of the core")
    return out


def deck(head, ic_file):
    late = SETTLE_US - WINDOW_US
    early = late - 1.0
    return "\n".join(["lamsearch-cam drained macro held asleep"] + head + [
        f".include {Path.cwd() / 'benches/asleep.inc'}",
        f".include {ic_file}",
        "",
        "* clock stopped low, as in the drain",
        "vclk clk_src 0 0",
        "vrun clk_run 0 0",
        "vhold clk_hold 0 0",
        "",
        ".save v(vddv) i(vdd)",
        f".tran 20p {SETTLE_US}u 0 50n uic",
        f".meas tran i_early avg i(vdd) from={early}u to={early + WINDOW_US}u",
        f".meas tran i_late avg i(vdd) from={late}u to={SETTLE_US}u",
        f".meas tran vddv_settled max v(vddv) from=1u to={SETTLE_US}u",
        ".end",
    ]) + "\n"


def measures(log):
    values = {}
    for line in log.splitlines():
        match = re.match(r"(i_early|i_late|vddv_settled)\s+=\s+(\S+)", line)
        if match:
            values[match[1]] = float(match[2])
    missing = {"i_early", "i_late", "vddv_settled"} - set(values)
    if missing:
        fail(f"no value for {', '.join(sorted(missing))}")
    return values


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    head = header(run_dir / "run.sp")
    ic_file = run_dir / "drained_core.ic"
    ic_file.write_text("\n".join(carried(run_dir / "drained.ic", core_nodes(Path("benches/asleep.inc")))) + "\n")
    settled = run_dir / "settled.sp"
    settled.write_text(deck(head, ic_file))

    # run the settled deck beside the drain run, with the same start-up file
    print(f"drain_asleep: {SETTLE_US} us held asleep from the drained node voltages", flush=True)
    result = subprocess.run(["ngspice", "-b", str(settled)], cwd=run_dir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (run_dir / "settled.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)
              or "timestep too small" in line]
    if result.returncode != 0 or errors:
        fail(f"settled run failed (exit {result.returncode}): {errors[0] if errors else 'see settled.log'}")

    # report in uA, with the change over the last microsecond
    values = measures(log)
    late_ua = -values["i_late"] * 1e6
    early_ua = -values["i_early"] * 1e6
    print(f"i_ua = {late_ua:.5g}")
    print(f"i_early_ua = {early_ua:.5g}")
    print(f"settle_pct = {100 * abs(late_ua - early_ua) / late_ua:.4g}")
    print(f"vddv_settled = {values['vddv_settled']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
