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
SETUP_NS = 0.20
RANDOM_KEYS, REPEAT_KEYS, REPEAT_SHARE = 40000, 20000, 0.3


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
    for cell in ["cam_row", "ml_first", "self_prech", "lg_match", "sl_driver", "en_gen", "bl_driver", "wl_driver"]:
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
    """Compile the model with the corner's figures and run both traces."""
    options = [f"-Pcam_model_tb.{name}={value:.6g}" for name, value in parameters.items()]
    command = ["iverilog", "-g2012", "-o", str(run_dir / "model.vvp")] + options
    command += [str(ROOT / "model/cam_model.sv"), str(ROOT / "model/cam_model_tb.sv")]
    print("compiling the model", flush=True)
    compiled = subprocess.run(command, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError("iverilog failed:\n" + compiled.stdout + compiled.stderr)
    print("running the model on both traces", flush=True)
    result = subprocess.run(["vvp", "-n", str(run_dir / "model.vvp"), f"+random={run_dir / 'random.trace'}",
                             f"+repeat={run_dir / 'repeat.trace'}"], capture_output=True, text=True, timeout=1800)
    (run_dir / "model.log").write_text(result.stdout + result.stderr)
    print(result.stdout, end="", flush=True)
    if result.returncode != 0 or "FATAL" in result.stdout or "$finish called" not in result.stdout:
        raise BenchError("the model run failed, see model.log")


def main():
    run_dir, vdd = environment()
    run_dir.mkdir(parents=True, exist_ok=True)
    cell_library(run_dir)

    # evaluate time of the extracted row, the figure the model is compared with
    values, failed = simulate(run_dir, "t1st", "benches/t1st.sp")
    t1st_transient = need(values, failed, "t1st_ns", "t1st")

    # discharge current, ML1 capacitance and compare delay of the same row
    simulate(run_dir, "chain", "model/decks/chain.sp")
    i_chain = 1e6 * harmonic_current(run_dir / "chain.dat", 0.1 * vdd, vdd)
    values, failed = simulate(run_dir, "ml1_cap", "model/decks/ml1_cap.sp")
    c_ml1 = need(values, failed, "c_ml1_ff", "ml1_cap")
    values, failed = simulate(run_dir, "compare", "model/decks/compare.sp")
    t_compare = need(values, failed, "t_compare_ns", "compare")

    # second segment and precharge of the row's own logic
    extra = [
        ".meas tran t_sl trig v(clk) val={vdd/2} fall=1 td=4.5n targ v(sl0) val={vdd/2} rise=1 td=4.5n",
        ".meas tran t_ff1 trig v(clk) val={vdd/2} td=0.3n rise=2 targ v(ff1) val={vdd/2} rise=1 td=7.8n",
        ".meas tran t_edge_en trig v(clk) val={vdd/2} rise=1 td=12.6n targ v(en) val={vdd/2} rise=1 td=12.6n",
        "vlate_pre late_pre 0 pwl(0 0 28.3n 0 28.35n {vdd})",
        "bml1_pre ml1_pre 0 v='max(v(xrow.ml1), v(late_pre))'",
        "blml0_pre lml0_pre 0 v='max(v(lml0), v(late_pre))'",
        "blml1_pre lml1_pre 0 v='max(v(lml1), v(late_pre))'",
        "blml2_pre lml2_pre 0 v='max(v(lml2), v(late_pre))'",
        ".meas tran t_ml1_pre trig v(en) val={vdd/2} rise=1 td=12.8n targ v(ml1_pre) val={0.9*vdd} rise=1 td=12.8n",
        ".meas tran t_lml0_pre trig v(en) val={vdd/2} rise=1 td=12.8n targ v(lml0_pre) val={0.9*vdd} rise=1 td=12.8n",
        ".meas tran t_lml1_pre trig v(en) val={vdd/2} rise=1 td=12.8n targ v(lml1_pre) val={0.9*vdd} rise=1 td=12.8n",
        ".meas tran t_lml2_pre trig v(en) val={vdd/2} rise=1 td=12.8n targ v(lml2_pre) val={0.9*vdd} rise=1 td=12.8n",
    ]
    values, failed = simulate(run_dir, "row", "benches/unit/row_logic.sp", extra)
    figure = {name: 1e9 * need(values, failed, name, "row")
              for name in ["t_sl", "t_ff1", "t_mraw", "t_edge_en", "t_en", "t_en_pre", "t_ml1_pre", "t_lml0_pre",
                           "t_lml1_pre", "t_lml2_pre"]}
    t_en_sense = need(values, failed, "t_en_sense_ns", "row")
    t2nd = figure["t_mraw"] + SETUP_NS
    tprec = figure["t_edge_en"] + max(figure[name] for name in ["t_ml1_pre", "t_lml0_pre", "t_lml1_pre", "t_lml2_pre"])
    t_second = figure["t_en"] + t_en_sense + (figure["t_mraw"] - figure["t_ff1"]) + SETUP_NS

    # block figures of the corner
    for name, value in [("i_chain_ua", i_chain), ("c_ml1_ff", c_ml1), ("t_compare_ns", t_compare),
                        ("t_sl_ns", figure["t_sl"]), ("t_en_pre_ns", figure["t_en_pre"]),
                        ("t_second_ns", t_second)]:
        print(f"{name} = {value:.4f}")

    write_traces(run_dir)
    run_model(run_dir, {"T": 2.5, "VDD": vdd, "V_PRE": vdd, "C_ML1": c_ml1, "I_CHAIN": i_chain,
                        "T_COMPARE": t_compare, "T2ND": t2nd, "TPREC": tprec, "TSL": figure["t_sl"],
                        "TSETUP": SETUP_NS, "T_SECOND": t_second, "T1ST_TRANSIENT": t1st_transient})
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, subprocess.TimeoutExpired, OSError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
