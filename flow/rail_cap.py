#!/usr/bin/env python3
"""Rail capacitance and leakage of the routed controller at tt, from the kit's cell netlists."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
INPUTS = re.compile(r"(clk|key_\d+_|sleep|sreq|waddr_\d+_|wdata_\d+_|we)$")


def main():
    work = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/flow")
    odb = work / "results/ihp-sg13g2/cam_ctrl/base/6_final.odb"
    out = work / "rail_cap"
    out.mkdir(parents=True, exist_ok=True)
    pdk = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    cdl = Path(os.environ["FLOW_HOME"]) / "platforms/ihp-sg13g2/cdl/sg13g2_stdcell.cdl"
    if not odb.is_file():
        sys.exit(f"rail_cap: no routed design {odb}; run flow/run.sh first")

    # write the routed netlist with the kit's cells
    print(f"rail_cap: netlist of {odb}", flush=True)
    (out / "cdl.tcl").write_text(f"read_db {odb}\nwrite_cdl -masters {cdl} {out / 'ctrl.cdl'}\n")
    subprocess.run(["openroad", "-no_init", "-exit", str(out / "cdl.tcl")], check=True, capture_output=True)
    text = (out / "ctrl.cdl").read_text()
    text = re.sub(r"\\?[\[\]]", "_", text)
    (out / "ctrl.sp").write_text("\n".join(line for line in text.splitlines() if not line.startswith("*.")) + "\n")

    # tie the inputs low and hold init, so the flip-flops sit cleared
    found = re.search(r"\.SUBCKT cam_ctrl(.*?)\n(?!\+)", text, re.S)
    if not found:
        sys.exit("rail_cap: no cam_ctrl in the netlist")
    ports = found.group(1).replace("\n+", " ").split()
    nodes = []
    for port in ports:
        if port == "VDD" or port == "init":
            nodes.append("vdd")
        elif port == "VSS" or INPUTS.match(port):
            nodes.append("0")
        else:
            nodes.append(port)

    # measure at tt: supply current at rest, and the reactive current at 100 MHz
    deck = [
        "Rail capacitance of the routed controller",
        f".lib {pdk}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
        f".include {pdk}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        ".include ctrl.sp",
        ".option klu",
        "vdd vdd 0 dc 1.2 ac 1",
        f"xctrl {' '.join(nodes)} cam_ctrl",
        ".control",
        "op",
        "let leakage_ua = -i(vdd) * 1e6",
        "echo \"leakage_ua = $&leakage_ua\"",
        "ac lin 1 100meg 100meg",
        "let rail_pf = -imag(i(vdd)) / (2 * pi * 100e6) * 1e12",
        "echo \"rail_pf = $&rail_pf\"",
        ".endc",
        ".end",
    ]
    (out / "rail_cap.sp").write_text("\n".join(deck) + "\n")
    init = pdk / "libs.tech/ngspice/.spiceinit"
    (out / ".spiceinit").write_text(init.read_text() + "set num_threads=1\n")
    print("rail_cap: ngspice at tt", flush=True)
    result = subprocess.run(["ngspice", "-b", "rail_cap.sp"], cwd=out, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"), timeout=1800)
    (out / "rail_cap.log").write_text(result.stdout + result.stderr)
    figures = re.findall(r"^(leakage_ua|rail_pf) = ([-+0-9.eE]+)$", result.stdout, re.M)
    if result.returncode != 0 or len(figures) != 2:
        sys.exit(f"rail_cap: ngspice failed, see {out / 'rail_cap.log'}")
    for name, value in figures:
        print(f"{name} = {float(value):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
