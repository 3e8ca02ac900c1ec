#!/usr/bin/env python3
# ==============================================================================
# read_inverter_sweep.py    Read inverter trip point and drive at the corners
# ==============================================================================
"""DC sweeps of the read buffer's inverter alone, VGND at ground, for
candidate sizes: the trip point against mid-swing, and the pfet's current
with its gate at ground, at each locked corner. Used to size etaram_rbuf.

    python3 tools/read_inverter_sweep.py                    the candidates below
    python3 tools/read_inverter_sweep.py 0.84/0.5 0.42/1    one pfet/nfet pair
"""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "sky130A" / "libs.tech" / "combined"

# process, vdd, temperature of the locked corners
CORNERS = {
    "tt":      ("tt", 0.60, 27),
    "ss_cold": ("ss", 0.55, 0),
    "ff_hot":  ("ff", 0.65, 70),
    "fs_cold": ("fs", 0.55, 0),
    "sf_hot":  ("sf", 0.55, 70),
}

CANDIDATES = [("0.42/1", "0.42/1"), ("0.84/0.5", "0.42/1"), ("0.42/0.5", "0.42/1"),
              ("0.42/0.35", "0.42/1"), ("0.84/0.35", "0.84/1")]


def deck(process, vdd, temp, pfet, nfet):
    wp, lp = pfet.split("/")
    wn, ln = nfet.split("/")
    includes = [f"continuous/parameters_fet_{process}.spice", "continuous/parameters_res_nom.spice",
                "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
                "continuous/models_fet.spice", f"corners/{process}.spice"]
    lines = ["* read inverter sweep",
             ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {MODELS / name}" for name in includes]
    lines += [
        ".option klu reltol=1e-4",
        f".temp {temp}",
        f"vdd vdd 0 {vdd}",
        "vin in 0 0",
        f"xp x in vdd vdd sky130_fd_pr__pfet_01v8_lvt W={wp} L={lp}",
        f"xn x in 0 0 sky130_fd_pr__nfet_01v8_lvt W={wn} L={ln}",
        "* the pfet alone, gate at ground, drain at mid-swing",
        "vsense vdd p2 0",
        f"xp2 o2 0 p2 vdd sky130_fd_pr__pfet_01v8_lvt W={wp} L={lp}",
        f"vo2 o2 0 {vdd / 2}",
        ".control",
        "set num_threads=1",
        f"dc vin 0 {vdd} 0.5m",
        f"meas dc trip when v(x)={vdd / 2}",
        "op",
        "print i(vsense)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(corner, pfet, nfet, folder):
    process, vdd, temp = CORNERS[corner]
    path = Path(folder) / f"{corner}_{pfet}_{nfet}.sp".replace("/", "-")
    path.write_text(deck(process, vdd, temp, pfet, nfet))
    output = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True).stdout
    trip = re.search(r"^trip\s*=\s*([-\d.e+]+)", output, re.M)
    current = re.search(r"i\(vsense\)\s*=\s*([-\d.e+]+)", output)
    if not trip or not current:
        raise RuntimeError(f"{path}: no trip point or current in the ngspice output")
    return float(trip.group(1)) - vdd / 2, float(current.group(1))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("pair", nargs="*", help="pfet W/L and nfet W/L in um")
    args = parser.parse_args(argv)
    if args.pair and len(args.pair) != 2:
        parser.error("give one pfet W/L and one nfet W/L")
    pairs = [tuple(args.pair)] if args.pair else CANDIDATES
    with tempfile.TemporaryDirectory() as folder, concurrent.futures.ThreadPoolExecutor(4) as pool:
        jobs = {(pair, corner): pool.submit(run, corner, *pair, folder)
                for pair in pairs for corner in CORNERS}
        print(f"{'pfet':<10}{'nfet':<10}" + "".join(f"{corner:>18}" for corner in CORNERS))
        for pair in pairs:
            cells = []
            for corner in CORNERS:
                shift, current = jobs[(pair, corner)].result()
                cells.append(f"{shift * 1e3:+6.0f} mV {current * 1e9:5.0f} nA")
            print(f"{pair[0]:<10}{pair[1]:<10}" + "".join(f"{cell:>18}" for cell in cells))
    return 0


if __name__ == "__main__":
    sys.exit(main())
