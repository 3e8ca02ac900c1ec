# ==============================================================================
# model.py                  model bench: parameters, records, agreement
# ==============================================================================
"""The model bench at one corner. The block simulations give the model its
parameters; the model then runs the state machine's wake-up, a March C- over
the 128 words and the calibration over every passing window; the transistor
read path runs at the code that the state machine chose, and the model reads
the same two words. The VGND sweep compares the generator and its eight
buffers on transistors with the model's balance equation."""

import csv
import os
import re
import subprocess
import sys
from pathlib import Path

from measure import model_blocks, read_path, simulate
from measure.logic import figures, run, tool
from measure.wave import MeasureError, env_float

ROOT = simulate.ROOT
MODEL = ROOT / "model" / "etaram_model.sv"
RECORDS = [MODEL, ROOT / "rtl" / "etaram_cal.sv", ROOT / "benches" / "model_records.sv"]
ACCESS = [MODEL, ROOT / "benches" / "model_access.sv"]
RECORD_FIGURES = ["wake_cycles", "passing_set_a", "passing_set_b", "code_a", "code_b", "cal_err",
                  "march_failures", "windows", "window_failures", "unmodelled_reads"]
SWEEP_LINE = re.compile(r"^\*@ vgnd_model\s+(\d+)\s+(\w+)\s+(\d)\s+(\S+)\s+(\S+)\s+([01])$")
READ_LINE = re.compile(r"^\*@ read\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+([0-9a-fx]{2})\s+([0-9a-f]{2})$")
TIMEOUT_S = 600


def build(name, sources, folder):
    image = Path(folder) / f"{name}.vvp"
    command = [tool("iverilog"), "-g2012", "-Wall", "-I", str(ROOT / "rtl"), "-I", str(ROOT / "benches"),
               "-o", str(image)] + [str(source) for source in sources]
    done = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    if done.returncode != 0 or not image.is_file():
        raise MeasureError(f"iverilog failed on {name}: {(done.stderr or done.stdout).strip()}")
    return image


# ------------------------------------------------------------------------------
# Model outputs
# ------------------------------------------------------------------------------

def model_sweep(text):
    """{(leakers, bitlines, code, vdd): (vgnd, clipped)} from the records bench."""
    rows = {}
    for line in text.splitlines():
        if not line.startswith("*@ vgnd_model"):
            continue
        match = SWEEP_LINE.match(line.strip())
        if not match:
            raise MeasureError(f"garbled model sweep line {line.strip()!r}")
        leakers, bitlines, code, vdd, vgnd, clipped = match.groups()
        rows[(int(leakers), bitlines, int(code), round(float(vdd), 3))] = (float(vgnd), clipped == "1")
    if not rows:
        raise MeasureError("the records bench printed no VGND sweep")
    return rows


def model_reads(text):
    """[(row, access_ns, vgnd, high, low, dout, want)] of the access bench."""
    reads = []
    for line in text.splitlines():
        if not line.startswith("*@ read"):
            continue
        match = READ_LINE.match(line.strip())
        if not match:
            raise MeasureError(f"garbled model read line {line.strip()!r}")
        row, access, vgnd, high, low, dout, want = match.groups()
        reads.append((int(row), float(access), float(vgnd), float(high), float(low), dout, want))
    if len(reads) != 2:
        raise MeasureError(f"the access bench printed {len(reads)} reads, 2 expected")
    return reads


def agreement(model_ns, path_ns):
    """Signed error of the model's access time, in percent of the path's."""
    if not path_ns > 0:
        raise MeasureError(f"the read path's access time {path_ns!r} is not positive")
    return 100.0 * (model_ns - path_ns) / path_ns


def sweep_lines(model_rows, transistor_rows, vdd):
    """Comparison of the VGND sweep; the worst difference where the model's
    root lies on its grid, and where the transistors first pass 10 mV."""
    lines = []
    worst = 0.0
    compared = 0
    for row in transistor_rows:
        key = (int(row["n_leakers"]), row["bitlines"], int(row["code"]), round(float(row["vdd"]), 3))
        if key not in model_rows:
            raise MeasureError(f"the model printed no VGND for {key}")
        vgnd, clipped = model_rows[key]
        row["vgnd_model"] = vgnd
        row["model_clipped"] = int(clipped)
        if not clipped:
            worst = max(worst, abs(vgnd - float(row["vgnd"])))
            compared += 1
    if compared == 0:
        raise MeasureError("no sweep point to compare")
    for leakers in sorted({int(row["n_leakers"]) for row in transistor_rows}):
        for bitlines in ("high", "seven_low"):
            chosen = [row for row in transistor_rows
                      if int(row["n_leakers"]) == leakers and row["bitlines"] == bitlines and int(row["code"]) == 0]
            above = sorted(float(row["vdd"]) for row in chosen if float(row["vgnd"]) > 10e-3)
            at_corner = [row for row in chosen if abs(float(row["vdd"]) - vdd) < 1e-6]
            corner_text = (f"{float(at_corner[0]['vgnd']) * 1e3:.3f} mV on transistors and "
                           f"{at_corner[0]['vgnd_model'] * 1e3:.3f} mV in the model at {vdd:.2f} V"
                           if at_corner else "no point at the corner's supply")
            first = f"above 10 mV at {above[-1]:.2f} V and below" if above else "never above 10 mV"
            lines.append(f"* VGND at code 0, {leakers} leakers, bitlines {bitlines}: {corner_text}; {first}")
    lines.append(f"vgnd_sweep_points = {compared}")
    lines.append(f"vgnd_sweep_error_mv = {worst * 1e3:.3f}")
    return lines


def write_sweep(path, rows):
    names = ["n_leakers", "bitlines", "code", "vdd", "vgnd", "vgnd_model", "model_clipped"]
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=names, extrasaction="ignore")
        writer.writeheader()
        writer.writerows(rows)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    try:
        header, netlist, folder = simulate.signoff_inputs()
        vdd, vddh = env_float("SIGNOFF_VDD"), env_float("SIGNOFF_VDDH")
        corner = os.environ.get("SIGNOFF_CORNER") or "unnamed"

        parameters = model_blocks.parameters(folder / "blocks", header, netlist, vdd, vddh)
        parameter_file = folder / "model_params.txt"
        model_blocks.write_parameters(parameter_file, parameters, corner)
        argument = f"+model_params={parameter_file}"

        records = run(build("records", RECORDS, folder), [argument])
        (folder / "records.log").write_text(records)
        counts = figures(records, RECORD_FIGURES)
        code = counts["code_a"]

        path = read_path.reference(folder / "read_path", header, netlist, vdd, vddh, code)
        modelled = run(build("access", ACCESS, folder), [argument, f"+code={code}"])
        (folder / "access.log").write_text(modelled)
        reads = model_reads(modelled)

        transistors = model_blocks.vgnd_sweep(folder / "sweep", header, netlist, vddh)
        comparison = sweep_lines(model_sweep(records), transistors, vdd)
        write_sweep(folder / "vgnd_sweep.csv", transistors)
    except (MeasureError, subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    model_ns = max(read[1] for read in reads)
    path_ns = path["access_ns"]
    error = agreement(model_ns, path_ns)
    wrong_model = sum(read[5] != read[6] for read in reads)

    print(f"* model parameters from this run's block simulations at corner {corner}; "
          f"the March C- and the passing windows ran on them")
    print(f"* the state machine chose code {counts['code_a']} and {counts['code_b']} "
          f"from the model's passing sets; the read path ran at code {code}")
    print(f"t_clk_rwl_ns = {parameters['t_clk_rwl'] * 1e9:.3f}")
    print(f"t_clk_lato_ns = {parameters['t_clk_lato'] * 1e9:.3f}")
    print(f"t_buf_rise_ns = {parameters['t_buf_rise'] * 1e9:.3f}")
    print(f"t_buf_fall_ns = {parameters['t_buf_fall'] * 1e9:.3f}")
    print(f"c_bitline_ff = {parameters['c_bitline'] * 1e15:.2f}")
    for name in RECORD_FIGURES:
        print(f"{name} = {counts[name]}")
    for read in reads:
        print(f"* model read of row {read[0]}: access {read[1]:.2f} ns, VGND {read[2] * 1e3:.3f} mV, "
              f"bitlines {read[3] * 1e3:.1f} and {read[4] * 1e3:.1f} mV at the strobe, DOUT 0x{read[5]}")
    # the read path's own figures, named as the read path's
    for line in read_path.lines(path):
        print(line if line.startswith("*") else f"path_{line}")
    print(f"model_errors = {wrong_model}")
    print(f"access_model_ns = {model_ns:.3f}")
    print(f"access_path_ns = {path_ns:.3f}")
    print(f"access_error_signed_pct = {error:.2f}")
    print(f"access_error_pct = {abs(error):.2f}")
    print("\n".join(comparison))
    print(simulate.tool_cpu_line())
    return 0


if __name__ == "__main__":
    sys.exit(main())
