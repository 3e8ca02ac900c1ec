# ==============================================================================
# logic_power.py            leakage of the calibration logic from OpenSTA
# ==============================================================================
"""Leakage of the calibration state machine, from an OpenSTA power report.

The leakage bench synthesises rtl/etaram_cal.sv onto sky130_fd_sc_hd at
tt_025C_1v80 in the run folder, simulates that netlist on the kit's
transistors (measure.macro) and prints this module's Liberty figure beside
it. The flow script reads its routed report through the same parser.

    python3 -m measure.logic_power REPORT      leakage of a report, in nW
"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

from measure.wave import MeasureError

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "etaram_cal.sv"
TOP = "etaram_cal"
BITS = 2048
TIMEOUT = 300
TYPICAL = "tt_025C_1v80"

# Liberty of each corner of the leakage bench, the kit's nearest in
# temperature (the hotter one on a tie). The kit has no fast Liberty at
# 1.98 V and 70 C, so ff_hot takes the one at 1.95 V and 100 C.
CORNER_LIBERTY = {
    "tt":     [(25, "tt_025C_1v80", "the typical Liberty tt_025C_1v80"),
               (100, "tt_100C_1v80", "the typical Liberty tt_100C_1v80, the kit's nearest in temperature")],
    "ff_hot": [(100, "ff_100C_1v95", "the fast Liberty ff_100C_1v95 (1.95 V, 100 C, "
                                     "the kit's nearest to 1.98 V and 70 C)")],
}
DONT_USE = ("sky130_fd_sc_hd__lpflow_*", "sky130_fd_sc_hd__probe*")
UNITS = {"Watts": 1.0, "W": 1.0, "mW": 1e-3, "uW": 1e-6, "nW": 1e-9, "pW": 1e-12}
COLUMNS = ["Internal", "Switching", "Leakage", "Total"]


# ------------------------------------------------------------------------------
# Report parsing
# ------------------------------------------------------------------------------

def leakage_nw(text, source="power report"):
    """Total leakage of an OpenSTA report_power table, in nW. The table must
    appear exactly once, with its unit in the header and a Total row."""
    lines = text.splitlines()
    headers = [index for index, line in enumerate(lines) if line.split()[:1] == ["Group"]]
    if not headers:
        raise MeasureError(f"{source}: no report_power table")
    if len(headers) > 1:
        raise MeasureError(f"{source}: {len(headers)} report_power tables, expected one")
    start = headers[0]
    if lines[start].split()[1:] != COLUMNS or start + 1 >= len(lines):
        raise MeasureError(f"{source}: garbled header {lines[start].strip()!r}")

    unit_line = lines[start + 1].split()
    unit = unit_line[-1].strip("()") if unit_line and unit_line[-1].startswith("(") else None
    if unit not in UNITS:
        raise MeasureError(f"{source}: no known power unit in {lines[start + 1].strip()!r}")

    totals = [line for line in lines[start + 2:] if line.split()[:1] == ["Total"]]
    if not totals:
        raise MeasureError(f"{source}: no Total row")
    fields = totals[0].split()
    if len(fields) < 5:
        raise MeasureError(f"{source}: garbled Total row {totals[0].strip()!r}")
    try:
        values = [float(field) for field in fields[1:5]]
    except ValueError:
        raise MeasureError(f"{source}: garbled Total row {totals[0].strip()!r}") from None

    leakage = values[COLUMNS.index("Leakage")]
    if not leakage > 0 or leakage > values[COLUMNS.index("Total")]:
        raise MeasureError(f"{source}: implausible leakage {fields[3]} {unit}")
    return leakage * UNITS[unit] * 1e9


def read_leakage_nw(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    return leakage_nw(path.read_text(errors="replace"), str(path))


# ------------------------------------------------------------------------------
# Synthesis and power
# ------------------------------------------------------------------------------

def liberty(name):
    """Path of a sky130_fd_sc_hd Liberty file, such as tt_025C_1v80."""
    if not os.environ.get("PDK_ROOT"):
        raise MeasureError("PDK_ROOT is not set")
    path = (Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
            / f"sky130_fd_sc_hd__{name}.lib")
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    return path


def corner_liberty(corner, temperature):
    """(path, words) of the Liberty for a corner at a temperature in C."""
    if corner not in CORNER_LIBERTY:
        raise MeasureError(f"no Liberty is mapped for corner {corner!r} "
                           f"(known: {', '.join(CORNER_LIBERTY)})")
    if not -40 <= temperature <= 125:
        raise MeasureError(f"temperature {temperature} C is outside the kit's Liberty range")
    _, name, words = min(CORNER_LIBERTY[corner], key=lambda entry: (abs(entry[0] - temperature), -entry[0]))
    return liberty(name), words


def run_tool(command, folder, log, script):
    """Run a tool on a script in folder; a missing tool, a non-zero exit or
    a time-out fails."""
    if shutil.which(command[0]) is None:
        raise MeasureError(f"{command[0]} is not installed")
    # Yosys's abc hangs under a long TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp")
    try:
        with open(folder / log, "w") as handle:
            status = subprocess.run(command + [script], cwd=folder, env=environment, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=TIMEOUT).returncode
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{command[0]} timed out after {TIMEOUT} s; see {folder / log}") from None
    if status != 0:
        raise MeasureError(f"{command[0]} failed with exit {status}; see {folder / log}")


def synthesise(folder, typical):
    """Map the state machine onto the typical Liberty; returns the netlist."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "etaram_cal_synth.v"
    avoid = " ".join(f"-dont_use {cell}" for cell in DONT_USE)
    script = folder / "logic_synth.ys"
    script.write_text("\n".join([
        # the kit's cells as black boxes, for the clock gate that the RTL instances
        f"read_liberty -lib {typical}",
        f"read_slang -D SYNTHESIS -I {RTL.parent} --top {TOP} {RTL}",
        f"synth -top {TOP} -flatten",
        f"dfflibmap {avoid} -liberty {typical}",
        f"abc {avoid} -liberty {typical}",
        "opt_clean -purge",
        "hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO",
        f"write_verilog -noattr {netlist.name}",
        f"tee -o logic_stat.txt stat -liberty {typical}",
    ]) + "\n")
    run_tool(["yosys", "-q"], folder, "logic_synth.log", script.name)
    if not netlist.is_file():
        raise MeasureError(f"yosys wrote no {netlist}")
    return netlist


def report_power(folder, netlist, corner_lib):
    """OpenSTA report_power of a netlist with one Liberty; returns the report."""
    folder = Path(folder)
    report = folder / "logic_power.rpt"
    report.unlink(missing_ok=True)
    script = folder / "logic_power.tcl"
    script.write_text("\n".join([
        f"read_liberty {corner_lib}",
        f"read_verilog {netlist}",
        f"link_design {TOP}",
        f"report_power -digits 6 > {report.name}",
        "exit",
    ]) + "\n")
    run_tool(["sta", "-no_init", "-no_splash", "-exit"], folder, "logic_power.log", script.name)
    return report


def retention_lines(folder, vret, corner=None, temperature=None):
    """Synthesise the logic and report its Liberty leakage at a corner (by
    default signoff's SIGNOFF_CORNER). Returns the report lines, the
    current at vret in amperes and the mapped netlist."""
    if corner is None:
        corner = os.environ.get("SIGNOFF_CORNER")
        if not corner:
            raise MeasureError("SIGNOFF_CORNER is not set; run this through signoff")
    if temperature is None:
        temperature = float(os.environ.get("SIGNOFF_TEMP", "nan"))
        if temperature != temperature:
            raise MeasureError("SIGNOFF_TEMP is not set; run this through signoff")
    corner_lib, words = corner_liberty(corner, temperature)
    netlist = synthesise(folder, liberty(TYPICAL))
    nanowatts = read_leakage_nw(report_power(folder, netlist, corner_lib))
    current = nanowatts * 1e-9 / vret
    lines = [
        f"* logic_liberty: a Yosys synthesis of etaram_cal at the typical Liberty, "
        f"not the routed netlist, in OpenSTA report_power at {words}",
        f"logic_liberty_nw = {nanowatts:.4f}",
        f"logic_liberty_pa_per_bit = {current / BITS * 1e12:.3f}",
    ]
    return lines, current, netlist


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) != 1:
            raise MeasureError("usage: python3 -m measure.logic_power REPORT")
        print(f"leakage_nw = {read_leakage_nw(argv[0]):.4f}")
    except MeasureError as error:
        print(f"logic_power: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
