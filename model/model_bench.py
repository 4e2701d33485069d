#!/usr/bin/env python3
"""Model bench: block simulations of the corner, then the real-number model in Icarus."""
import os
import random
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
MEASURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)")
RANDOM_KEYS, REPEAT_KEYS, REPEAT_SHARE = 40000, 20000, 0.3

# The row deck forces its local lines from 25.2 ns to find the senses' trip points, so a
# precharge crossing later than that is the probe's and not the precharge's.
PROBE_NS = 25.2

# detff_setup.sp prints 1000 ps and more when even a 200 ps setup failed
SETUP_FAILED_PS = 900

# Figures that the model prints once its run has completed
MODEL_FIGURES = ["t1st_ns", "t1st_err_pct", "t2nd_ns", "tprec_ns", "m", "throughput_random_msps",
                 "throughput_repeat_msps", "eq1_msps", "eq1_err_pct", "conventional_msps", "speedup",
                 "serial_msps", "violations", "answer_errors"]


class BenchError(Exception):
    pass


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    return Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])


def cell_library(run_dir):
    """The bench's cells with each subcircuit once, then the kit's standard cells."""
    seen, keep, lines = set(), True, []
    for line in Path(os.environ["SIGNOFF_NETLIST"]).read_text().splitlines():
        head = line.split()
        if head and head[0].lower() == ".subckt":
            keep = head[1].lower() not in seen
            seen.add(head[1].lower())
        if keep:
            lines.append(line)
        if head and head[0].lower() == ".ends":
            keep = True
    for cell in ["cam_row", "detff", "ml_first", "self_prech", "lg_match", "sl_driver", "en_gen", "bl_driver",
                 "wl_driver"]:
        if cell not in seen:
            raise BenchError(f"the netlist holds no {cell}")
    pdk = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    lines.append(f".include {pdk / STDCELLS}")
    (run_dir / "cells.spice").write_text("\n".join(lines) + "\n")


def extracted_names(line):
    """Inner nets of the extracted row keep their schematic path with underscores (xrow.xb0_d)."""
    return re.sub(r"\bxrow\.([\w.]+)", lambda found: "xrow." + found.group(1).replace(".", "_"), line)


def expand(path):
    """A deck with its includes of project files inlined and $ROOT set."""
    out = []
    for line in (ROOT / path).read_text().splitlines():
        match = re.match(r"\.include\s+((benches|model)/\S+)", line)
        if match:
            out.extend(expand(match.group(1)))
        else:
            out.append(extracted_names(line.replace("$ROOT", str(ROOT))))
    return out


def simulate(run_dir, name, deck, extra=()):
    """Run one block deck at the corner and return its measures."""
    body = expand(deck)
    if body and body[-1].strip().lower() == ".end":
        body = body[:-1]
    text = [body[0], f".include {os.environ['SIGNOFF_HEADER']}", ".include cells.spice"]
    text += body[1:] + list(extra) + [".end"]
    (run_dir / f"{name}.sp").write_text("\n".join(text) + "\n")
    print(f"simulating {name} ({deck})", flush=True)
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run_dir, env=env,
                            capture_output=True, text=True, timeout=1800)
    log = result.stdout + result.stderr
    (run_dir / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*Error|fatal|aborted|doAnalyses", log, re.M | re.I):
        raise BenchError(f"{name}: ngspice failed, see {name}.log")
    values = {}
    for line in log.splitlines():
        found = MEASURE.match(line)
        if found:
            values[found.group(1).lower()] = float(found.group(2))
    failed = re.findall(r"^\s*(\w+)\s*=\s*failed", log, re.M)
    return values, failed


def need(values, failed, name, deck):
    if name in failed or name not in values:
        raise BenchError(f"{deck}: no value for {name}")
    return values[name]


def harmonic_current(path, low, high):
    """Mean discharge current over [low, high] that gives the discharge time of a fixed capacitance."""
    points = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) != 2:
            raise BenchError(f"{path.name}: unreadable line '{line}'")
        points.append((float(fields[0]), float(fields[1])))
    points = [(v, i) for v, i in sorted(points) if low - 1e-9 <= v <= high + 1e-9]
    if len(points) < 20:
        raise BenchError(f"{path.name}: too few points between {low:.3f} and {high:.3f} V")
    if min(i for _, i in points) <= 0:
        raise BenchError(f"{path.name}: the chain does not win against the keeper")
    inverse = sum((b[0] - a[0]) * (1 / a[1] + 1 / b[1]) / 2 for a, b in zip(points, points[1:]))
    return (points[-1][0] - points[0][0]) / inverse


def write_traces(run_dir):
    """Uniform random keys, and keys whose nibble repeats one of the last three with a set share."""
    generator = random.Random(2026)
    words = [generator.randrange(1 << 16) for _ in range(16)]
    head = [f"word {index} {value:04X}" for index, value in enumerate(words)]
    uniform = [generator.randrange(1 << 16) for _ in range(RANDOM_KEYS)]
    repeated = []
    for _ in range(REPEAT_KEYS):
        key = generator.randrange(1 << 16)
        if repeated and generator.random() < REPEAT_SHARE:
            key = (key & 0xFFF0) | (generator.choice(repeated[-3:]) & 15)
        repeated.append(key)
    for name, keys in (("random", uniform), ("repeat", repeated)):
        lines = [f"# {name} trace, seed 2026"] + head + [f"key {key:04X}" for key in keys]
        (run_dir / f"{name}.trace").write_text("\n".join(lines) + "\n")


def run_model(run_dir, parameters):
    """Compile the controller and the model with the corner's figures and run both traces.

    Violations and wrong answers are figures that the rows judge, so they do not stop the bench;
    a run that does not complete does.
    """
    options = [f"-Pcam_model_tb.{name}={value:.6g}" for name, value in parameters.items()]
    command = ["iverilog", "-g2012", "-o", str(run_dir / "model.vvp")] + options
    command += [str(ROOT / name) for name in ["rtl/cam_ctrl.sv", "benches/cam_ctrl_cosim.sv", "model/cam_model.sv",
                                              "model/cam_model_tb.sv"]]
    print("compiling the controller and the model", flush=True)
    compiled = subprocess.run(command, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError("iverilog failed:\n" + compiled.stdout + compiled.stderr)
    print("running the model on both traces", flush=True)
    result = subprocess.run(["vvp", "-n", str(run_dir / "model.vvp"), f"+random={run_dir / 'random.trace'}",
                             f"+repeat={run_dir / 'repeat.trace'}"], capture_output=True, text=True, timeout=1800)
    (run_dir / "model.log").write_text(result.stdout + result.stderr)
    print(result.stdout, end="", flush=True)
    if result.returncode != 0 or "FATAL" in result.stdout or "model run complete" not in result.stdout:
        raise BenchError("the model run did not complete, see model.log")
    printed = {found.group(1) for found in map(MEASURE.match, result.stdout.splitlines()) if found}
    missing = [name for name in MODEL_FIGURES if name not in printed]
    if missing:
        raise BenchError("the model printed no " + ", ".join(missing))


def main():
    run_dir, vdd = environment()
    run_dir.mkdir(parents=True, exist_ok=True)
    cell_library(run_dir)

    # evaluate time of the extracted row, the figure the model is compared with
    values, failed = simulate(run_dir, "t1st", "benches/t1st.sp")
    t1st_transient = need(values, failed, "t1st_ns", "t1st")

    # second segment and precharge of the row's own logic
    # The deck's own t_mraw reads a match that never comes as one at 25 ns, so the match is
    # timed again on mraw itself. The precharge of search 1 opens at the clock rise near
    # 12.725 ns. Its level is ML1's at the first clock edge after ML1 reaches 0.9 VDD, where en
    # falls and the precharge device turns off.
    extra = [
        ".meas tran t_sl trig v(clk) val={vdd/2} fall=1 td=4.5n targ v(sl0) val={vdd/2} rise=1 td=4.5n",
        ".meas tran t_match trig v(clk) val={vdd/2} td=0.3n rise=2 targ v(mraw) val={vdd/2} rise=1 td=9.9n",
        ".meas tran pre_edge_at when v(clk)={vdd/2} rise=1 td=12.6n",
        ".meas tran ml1_pre_at when v(xrow.ml1)={0.9*vdd} rise=1 td=12.8n",
        ".meas tran lml0_pre_at when v(lml0)={0.9*vdd} rise=1 td=12.8n",
        ".meas tran lml1_pre_at when v(lml1)={0.9*vdd} rise=1 td=12.8n",
        ".meas tran lml2_pre_at when v(lml2)={0.9*vdd} rise=1 td=12.8n",
    ]
    edges = [("fall", 13.5), ("rise", 16.0), ("fall", 18.5), ("rise", 21.0), ("fall", 23.5)]
    for index, (direction, after) in enumerate(edges):
        extra.append(f".meas tran edge{index}_at when v(clk)={{vdd/2}} {direction}=1 td={after}n")
        extra.append(f".meas tran ml1_edge{index} find v(xrow.ml1) when v(clk)={{vdd/2}} {direction}=1 td={after}n")
    values, failed = simulate(run_dir, "row", "benches/unit/row_logic.sp", extra)
    row = {name: need(values, failed, name, "row")
           for name in ["t_sl", "t_match", "t_en_pre", "pre_edge_at", "ml1_pre_at", "lml0_pre_at", "lml1_pre_at",
                        "lml2_pre_at"]}
    ended = max(row[name] for name in ["ml1_pre_at", "lml0_pre_at", "lml1_pre_at", "lml2_pre_at"])
    if ended > PROBE_NS * 1e-9:
        raise BenchError(f"row: the precharge of search 1 does not reach 0.9 VDD before {PROBE_NS} ns")
    tprec = 1e9 * (ended - row["pre_edge_at"])
    v_pre = None
    for index in range(len(edges)):
        if need(values, failed, f"edge{index}_at", "row") > row["ml1_pre_at"]:
            v_pre = need(values, failed, f"ml1_edge{index}", "row")
            break
    if v_pre is None:
        raise BenchError(f"row: no clock edge after ML1 reaches 0.9 VDD and before {PROBE_NS} ns")

    # setup of the row's flip-flops at the corner
    values, failed = simulate(run_dir, "setup", "benches/unit/detff_setup.sp")
    setup_ps = need(values, failed, "setup_ps", "setup")
    if not 0 < setup_ps < SETUP_FAILED_PS:
        raise BenchError(f"setup: no capture with the data 200 ps ahead (setup_ps = {setup_ps:.0f})")
    setup = 1e-3 * setup_ps
    t2nd = 1e9 * row["t_match"] + setup

    # discharge current, ML1 capacitance and compare delay of the same row
    simulate(run_dir, "chain", "model/decks/chain.sp")
    i_chain = 1e6 * harmonic_current(run_dir / "chain.dat", 0.1 * vdd, v_pre)
    values, failed = simulate(run_dir, "ml1_cap", "model/decks/ml1_cap.sp")
    c_ml1 = need(values, failed, "c_ml1_ff", "ml1_cap")
    values, failed = simulate(run_dir, "compare", "model/decks/compare.sp")
    t_compare = need(values, failed, "t_compare_ns", "compare")

    # block figures of the corner
    for name, value in [("i_chain_ua", i_chain), ("c_ml1_ff", c_ml1), ("t_compare_ns", t_compare),
                        ("t_sl_ns", 1e9 * row["t_sl"]), ("t_en_pre_ns", 1e9 * row["t_en_pre"]),
                        ("t_match_ns", 1e9 * row["t_match"])]:
        print(f"{name} = {value:.4f}")

    write_traces(run_dir)
    run_model(run_dir, {"T": 2.5, "VDD": vdd, "V_PRE": v_pre, "C_ML1": c_ml1, "I_CHAIN": i_chain,
                        "T_COMPARE": t_compare, "T2ND": t2nd, "TPREC": tprec, "TSL": 1e9 * row["t_sl"],
                        "TSETUP": setup, "T1ST_TRANSIENT": t1st_transient})
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, subprocess.TimeoutExpired, OSError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
