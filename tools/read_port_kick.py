#!/usr/bin/env python3
# ==============================================================================
# read_port_kick.py         Read stack order against storage-node kickback
# ==============================================================================
"""One cell storing 1 (or 0) on a 90 fF read bitline, read once, with M8 in
the middle of the read stack (the first cut) and at its foot (the present
cell), at four corners: the storage node's excursion and the bitline's fall
to 100 mV after RWL rises at 100 ns.

    python3 tools/read_port_kick.py
"""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "sky130A" / "libs.tech" / "combined"
CORNERS = {"ss_cold": ("ss", 0.55, 0, 1.62), "tt": ("tt", 0.60, 27, 1.80),
           "fs_cold": ("fs", 0.55, 0, 1.98), "ff_hot": ("ff", 0.65, 70, 1.98)}

LVT = "sky130_fd_pr__nfet_01v8_lvt"
SWITCH = f"{LVT} W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"
M8 = f"{LVT} W=1.68 L=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94"
STACKS = {
    "middle": [f"xm7 rbl rwl a 0 {SWITCH}", f"xm8 a q b 0 {M8}", f"xm9 b rwl 0 0 {SWITCH}"],
    "foot":   [f"xm7 rbl rwl a 0 {SWITCH}", f"xm9 a rwl b 0 {SWITCH}", f"xm8 b q 0 0 {M8}"],
}


def deck(order, corner, stored):
    process, vdd, temp, vddh = CORNERS[corner]
    includes = [f"continuous/parameters_fet_{process}.spice", "continuous/parameters_res_nom.spice",
                "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
                "continuous/models_fet.spice", f"corners/{process}.spice"]
    q, qb = (vdd, 0) if stored else (0, vdd)
    b = vdd if order == "middle" and stored else 0
    lines = ["* read port kickback",
             ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {MODELS / name}" for name in includes]
    lines += [
        ".option klu reltol=1e-4", f".temp {temp}",
        f"vdd vdd 0 {vdd}",
        f"vrwl rwl_s 0 pwl(0 0 100n 0 102n {vddh})", "rrwl rwl_s rwl 1k",
        "xmn1 q qb 0 0 sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
        "xmp1 q qb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
        "xmn2 qb q 0 0 sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
        "xmp2 qb q vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
        "xma1 vdd 0 q 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
        "xma2 vdd 0 qb 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
        *STACKS[order],
        "xm10 a rwl vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
        "crbl rbl 0 90f",
        f".ic v(q)={q} v(qb)={qb} v(rbl)={vdd} v(a)={vdd} v(b)={b}",
        ".control", "set num_threads=1", "set ngbehavior=hsa",
        "tran 0.5n 700n 0 5n uic",
        "meas tran qlow min v(q) from=100n to=600n",
        "meas tran qhigh max v(q) from=100n to=600n",
        "meas tran fall when v(rbl)=0.1 fall=1",
        "meas tran rbl600 find v(rbl) at=600n",
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def run(order, corner, stored, folder):
    path = Path(folder) / f"{order}_{corner}_{stored}.sp"
    path.write_text(deck(order, corner, stored))
    output = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True).stdout
    found = {}
    for name in ("qlow", "qhigh", "fall", "rbl600"):
        match = re.search(rf"^{name}\s*=\s*([-\d.e+]+)", output, re.M)
        found[name] = float(match.group(1)) if match else None
    if found["qlow"] is None or found["rbl600"] is None:
        raise RuntimeError(f"{path}: no result in the ngspice output")
    return found


def main():
    print(f"{'corner':<9}{'stack':<8}{'Q=1 low':>9}{'RBL 0.1 V':>11}{'Q=0 high':>10}{'RBL at 600 ns':>15}")
    with tempfile.TemporaryDirectory() as folder:
        for corner, (_, vdd, _, _) in CORNERS.items():
            for order in STACKS:
                one = run(order, corner, 1, folder)
                zero = run(order, corner, 0, folder)
                fall = f"{(one['fall'] - 100e-9) * 1e9:.0f} ns" if one["fall"] else "never"
                print(f"{corner:<9}{order:<8}{(one['qlow'] - vdd) * 1e3:+7.0f} mV{fall:>11}"
                      f"{zero['qhigh'] * 1e3:+8.0f} mV{zero['rbl600'] * 1e3:>12.0f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
