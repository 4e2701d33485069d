#!/usr/bin/env python3
"""Datasheet curves of the macro."""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

SCRIPT = "tools/datasheet_plots.py"
CONFIG = "signoff/lamsearch.toml"

# search rates (Msearch/s) and the measured window (transitions)
RATES = [0, 50, 100, 200, 400]
WINDOW_TRANSITIONS = 40
POWER_CORNER = "tt"
POWER_LIMIT_MW = 1.0

TEMPERATURES = [-40, 0, 27, 55, 85]
SLEEP_CORNER = "ff_hot"
SLEEP_LIMIT_UA = 2.0
SETTLED_PCT = 5.0


def power_bench(rate):
    return f"power_rate_{rate:03d}"


def sleep_run(temperature):
    return f"sleep_temp_{temperature}"


def jobs_of(config, runs):
    """The signoff sim runs of both sweeps, longest first, each with the bench it prints."""
    jobs = []
    for rate in sorted(RATES, reverse=True):
        bench = power_bench(rate)
        jobs.append((bench, bench, ["signoff", "sim", str(config), bench, "--corner", POWER_CORNER,
                                    "--out", str(runs / bench)]))
    for temperature in TEMPERATURES:
        name = sleep_run(temperature)
        jobs.append((name, "sleep", ["signoff", "sim", str(config), "sleep", "--corner", SLEEP_CORNER,
                                     "--at", f"temp={temperature}", "--out", str(runs / name)]))
    return jobs


def write_config(runs):
    """The project's configuration with the study decks as more benches."""
    config = runs / "datasheet.toml"
    text = Path(CONFIG).read_text()
    for rate in RATES:
        bench = power_bench(rate)
        text += f'\n[[bench]]\nname = "{bench}"\ndeck = "benches/study/{bench}.sp"\nminutes = 90\n'
    config.write_text(text)
    return config


def build_scenarios():
    targets = [f"build/{power_bench(rate)}/macro_bench.vvp" for rate in RATES] + ["build/sleep/preset.ic"]
    print("building " + " ".join(targets), flush=True)
    subprocess.run(["make", "--no-print-directory"] + targets, check=True)


def finished(runs, name, bench):
    return timing(runs, name) is not None and printed(runs, name, bench) is not None


def run_all(jobs, runs, parallel, keep):
    """Run the jobs, at most `parallel` at a time, and record wall and CPU time of each."""
    waiting = []
    for name, bench, command in jobs:
        if keep and finished(runs, name, bench):
            print(f"kept {name}: finished in an earlier sweep", flush=True)
        else:
            waiting.append((name, bench, command))
    running = {}
    failed = []
    total = len(waiting)
    print(f"{total} to run", flush=True)
    done = 0
    while waiting or running:
        while waiting and len(running) < parallel:
            name, bench, command = waiting.pop(0)
            shutil.rmtree(runs / name, ignore_errors=True)
            (runs / f"{name}.time").unlink(missing_ok=True)
            log = open(runs / f"{name}.log", "w")
            print(f"start {name}: {' '.join(command)}", flush=True)
            process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT)
            running[process.pid] = (name, bench, process, log, time.monotonic())

        # reap one run with the CPU time of its ngspice
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        name, bench, process, log, start = running.pop(pid)
        process.returncode = os.waitstatus_to_exitcode(status)
        log.close()
        wall = time.monotonic() - start
        cpu = usage.ru_utime + usage.ru_stime
        (runs / f"{name}.time").write_text(f"wall_s = {wall:.0f}\ncpu_s = {cpu:.0f}\nexit = {process.returncode}\n")
        done += 1

        # signoff sim also exits 1 for a figure beyond its row's limit, which is still a result
        if printed(runs, name, bench) is None:
            failed.append(name)
            state = f"FAILED (exit {process.returncode}, no figures)"
        elif process.returncode:
            state = f"done, a row missed (exit {process.returncode})"
        else:
            state = "done"
        print(f"{state} {name}: {wall:.0f} s wall, {cpu:.0f} s CPU ({done} of {total})", flush=True)
    return failed


def printed(runs, name, bench):
    """The line of figures that signoff sim printed for the run, or None."""
    log = runs / f"{name}.log"
    if not log.exists():
        return None
    found = None
    for line in log.read_text().splitlines():
        match = re.match(rf"{re.escape(bench)} \S+( [^:]*)?: (.*)$", line)
        if match:
            found = dict(re.findall(r"(\w+)=([-+0-9.eE]+|nan|inf)", match.group(2))) or None
    return found


def figures(runs, name, bench):
    """Figures of a finished run, by name."""
    found = printed(runs, name, bench)
    if not found:
        raise SystemExit(f"{runs / name}.log: no figures of {bench}; run the sweep first")
    log = runs / f"{name}.log"
    values = {key: float(value) for key, value in found.items()}
    broken = [key for key, value in values.items() if not math.isfinite(value)]
    if broken:
        raise SystemExit(f"{log}: {', '.join(broken)} not a number")
    return values


def timing(runs, name):
    path = runs / f"{name}.time"
    if not path.exists():
        return None
    return dict(re.findall(r"(\w+) = (\S+)", path.read_text()))


def run_deck(runs, name):
    """The deck and cells of a finished run, for what the run simulated."""
    decks = sorted((runs / name / "spec").glob("*/*/run.sp"))
    if not decks:
        raise SystemExit(f"{runs / name}: no run.sp")
    return decks[0].read_text(), (decks[0].parent / "cells.spice").read_text()


def cost(record):
    return f" ({record['cpu_s']} s CPU, {record['wall_s']} s wall)" if record else ""


def need(condition, message):
    if not condition:
        raise SystemExit(message)


def scenario_searches(rate):
    lines = Path(f"tests/cases/{power_bench(rate)}.txt").read_text().splitlines()
    return sum(1 for line in lines if line.startswith("search "))


def collect(runs):
    """Both curves from the finished runs, checked."""
    power = []
    for rate in RATES:
        bench = power_bench(rate)
        values = figures(runs, bench, bench)
        deck, cells = run_deck(runs, bench)
        need("cam_array, extracted" in cells, f"{bench}: the run did not simulate the extracted array")
        for key in ("p_mw", "p_control_mw"):
            need(key in values, f"{bench}: no {key}")
        # the co-simulation's scoreboard must have seen every search answered
        need(values.get("errors") == 0, f"{bench}: errors = {values.get('errors')}")
        need(values.get("correct") == scenario_searches(rate),
             f"{bench}: correct = {values.get('correct')}, expected {scenario_searches(rate)}")
        load = re.search(r"rctl=(\S+) cctl=(\S+) cswitch=(\S+)", deck)
        need(load is not None, f"{bench}: no rctl, cctl and cswitch in the deck")
        power.append({"rate": rate, "p_mw": values["p_mw"], "control_mw": values["p_control_mw"],
                      "searches": rate * WINDOW_TRANSITIONS // 400, "rctl": load.group(1),
                      "cctl": load.group(2), "cswitch": load.group(3), "time": timing(runs, bench)})
        print(f"{bench}: {values['p_mw']:.4f} mW{cost(power[-1]['time'])}", flush=True)

    sleep = []
    for temperature in TEMPERATURES:
        name = sleep_run(temperature)
        values = figures(runs, name, "sleep")
        deck, cells = run_deck(runs, name)
        need("cam_array, extracted" in cells, f"{name}: the run did not simulate the extracted array")
        need(re.search(rf"^\.temp {temperature}(\.0)?$", deck, re.M), f"{name}: the deck is not at {temperature} C")
        for key in ("i_ua", "settle_pct"):
            need(key in values, f"{name}: no {key}")
        sleep.append({"temp": temperature, "i_ua": values["i_ua"], "settle_pct": values["settle_pct"],
                      "falling": values.get("i_early_ua", 0.0) > values["i_ua"], "time": timing(runs, name)})
        print(f"{name}: {values['i_ua']:.4f} uA, {values['settle_pct']:.2f} % change over the last 1 us"
              f"{cost(sleep[-1]['time'])}", flush=True)
    return power, sleep


def pyplot():
    try:
        import matplotlib
    except ImportError:
        print("installing matplotlib", flush=True)
        subprocess.run([sys.executable, "-m", "pip", "install", "matplotlib"], check=True)
        import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def step_energy(power):
    """Energy a search between each point and the one below it, in pJ."""
    steps = [None]
    for low, high in zip(power, power[1:]):
        steps.append((high["p_mw"] - low["p_mw"]) / (high["rate"] - low["rate"]) * 1e3)
    return steps


def plot_power(plt, power, path):
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    rates = [point["rate"] for point in power]
    axes.plot(rates, [point["p_mw"] for point in power], "o-", color="tab:blue", label="simulated, tt")
    axes.axhline(POWER_LIMIT_MW, color="tab:red", linestyle="--",
                 label=f"limit at 400 Msearch/s, typical ({POWER_LIMIT_MW:.1f} mW)")
    axes.set_xlabel("search rate (Msearch/s)")
    axes.set_ylabel("supply power (mW)")
    axes.set_title("Supply power, tt (1.20 V, 27 C), controller excluded", fontsize=10)
    axes.set_xlim(-10, 420)
    axes.set_ylim(0, max(POWER_LIMIT_MW * 1.2, max(point["p_mw"] for point in power) * 1.15))
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower right", fontsize=8)
    figure.text(0.01, 0.01, f"extracted array, transistors; written by {SCRIPT}", fontsize=7, color="gray")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def plot_sleep(plt, sleep, path):
    from matplotlib.ticker import FuncFormatter
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.semilogy([point["temp"] for point in sleep], [point["i_ua"] for point in sleep], "o-",
                  color="tab:blue", label="simulated, ff, 1.32 V")
    axes.axhline(SLEEP_LIMIT_UA, color="tab:red", linestyle="--",
                 label=f"limit at the fast corner and 85 C ({SLEEP_LIMIT_UA:.0f} uA)")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("sleep current (uA)")
    axes.set_title("Sleep current, ff corner, 1.32 V, array retained", fontsize=10)
    axes.set_xlim(-50, 95)
    axes.set_ylim(top=max(SLEEP_LIMIT_UA, max(point["i_ua"] for point in sleep)) * 2)
    axes.yaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower right", fontsize=8)
    figure.text(0.01, 0.01, f"extracted array, transistors; written by {SCRIPT}", fontsize=7, color="gray")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def table(header, rows):
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def write_page(power, sleep, path):
    steps = step_energy(power)
    load = power[0]
    text = [
        f".. generated by {SCRIPT}; rerun it rather than edit this page",
        "",
        "Datasheet curves",
        "================",
        "",
        "These curves are simulated with ``signoff sim`` on transistors, with the array taken from its",
        "extracted layout and the rest of the core from its schematics. The controller runs in the",
        "co-simulation, and its load on the gated rail is that of its routed netlist: "
        f"{load['cctl'].replace('p', ' pF')} of cells, {load['rctl'].replace('Meg', ' MOhm')} of leakage, "
        f"and {load['cswitch'].replace('p', ' pF')}",
        "switched once a cycle by the gated clock.",
        "",
        "Supply power against search rate",
        "--------------------------------",
        "",
        "The power is averaged over the 40 transitions (100 ns) that the power bench measures, which",
        "hold a whole number of request periods at every rate. The keys are random fast-mode keys from",
        "the fixed seed of the power bench, one every transition at 400 Msearch/s and with idle",
        "transitions between them at the lower rates. The 0 Msearch/s point has the clock running and",
        "no request. The controller's load is subtracted, as in the power bench. That load charges",
        "the controller's full-rate switched capacitance at every rate, so its column is the fixture's",
        "and not the controller's power at that rate, which the controller's flow gives (datasheet,",
        "The input controller).",
        "",
        ".. figure:: power_rate.png",
        "",
        f"   Corner tt (1.20 V, 27 C), extracted array, transistors. Written by {SCRIPT}.",
        "",
    ]
    text += table(["Rate (Msearch/s)", "Searches in the window", "Power (mW)", "Added energy a search (pJ)",
                   "Controller load, subtracted (mW)"],
                  [[str(point["rate"]), str(point["searches"]), f"{point['p_mw']:.3f}",
                    "" if step is None else f"{step:.2f}", f"{point['control_mw']:.3f}"]
                   for point, step in zip(power, steps)])
    text += [
        "",
        f"The specification allows {POWER_LIMIT_MW:.1f} mW at 400 Msearch/s, typical corner. The added energy",
        "a search is the rise in power over the rise in rate from the point below.",
    ]
    if max(steps[1:]) > 1.2 * min(steps[1:]):
        text += ["Note that it is not the same at every rate, because the lower rates leave idle transitions",
                 "between the keys."]
    text += [
        "",
        "Sleep current against temperature",
        "---------------------------------",
        "",
        "The macro is held asleep with the array retained for about 3 us, with the clock stopped apart",
        "from two bursts of 10 cycles a microsecond apart. The current is the higher of the clock stopped",
        "(the half microsecond before the second burst) and running (the end of that burst), and the",
        "settling figure is its change from the same average 1 us earlier.",
        "",
        ".. figure:: sleep_temperature.png",
        "",
        "   Process ff, 1.32 V, resistors and capacitors at their best case (the corner ff_hot with its",
        f"   temperature set for each point), extracted array, transistors. Written by {SCRIPT}.",
        "",
    ]
    text += table(["Temperature (C)", "Sleep current (uA)", "Change over the last 1 us (%)"],
                  [[str(point["temp"]), f"{point['i_ua']:.4f}", f"{point['settle_pct']:.2f}"] for point in sleep])
    text += ["", f"The specification allows {SLEEP_LIMIT_UA:.0f} uA at the fast corner and 85 C."]
    unsettled = [point for point in sleep if point["settle_pct"] > SETTLED_PCT]
    if unsettled:
        places = " and ".join(f"{point['temp']} C" for point in unsettled)
        if all(point["falling"] for point in unsettled):
            text += [f"Note that at {places} the current still falls by more than {SETTLED_PCT:.0f} % over the last",
                     "microsecond, so the figure there is an upper bound rather than a settled current."]
        else:
            text += [f"Note that at {places} the current still changes by more than {SETTLED_PCT:.0f} % over the last",
                     "microsecond, so the figure there is not a settled current."]
    path.write_text("\n".join(text) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/study/datasheet", help="folder of the sweeps' runs")
    parser.add_argument("--read", action="store_true", help="read the finished runs in --runs, run nothing")
    parser.add_argument("--keep", action="store_true", help="reuse the runs in --runs that finished")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once")
    parser.add_argument("--doc", default="doc", help="folder for the plots and the page")
    args = parser.parse_args()
    runs = Path(args.runs)
    doc = Path(args.doc)

    # run both sweeps
    if not args.read:
        runs.mkdir(parents=True, exist_ok=True)
        build_scenarios()
        config = write_config(runs)
        jobs = jobs_of(config, runs)
        print(f"{len(jobs)} runs into {runs}, {args.jobs} at a time", flush=True)
        failed = run_all(jobs, runs, args.jobs, args.keep)
        if failed:
            raise SystemExit(f"failed runs: {', '.join(failed)}; their logs are in {runs}")

    # read, plot and tabulate
    power, sleep = collect(runs)
    plt = pyplot()
    doc.mkdir(parents=True, exist_ok=True)
    plot_power(plt, power, doc / "power_rate.png")
    plot_sleep(plt, sleep, doc / "sleep_temperature.png")
    write_page(power, sleep, doc / "datasheet_curves.rst")
    print(f"wrote {doc / 'power_rate.png'}, {doc / 'sleep_temperature.png'} and {doc / 'datasheet_curves.rst'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
