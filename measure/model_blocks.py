# ==============================================================================
# model_blocks.py           block simulations for the real-number model
# ==============================================================================
"""Parameters of the real-number model, from short block simulations at
the corner that signoff gives the command. Every figure comes from the
decks benches/model_*.sp run here; nothing is read from another bench.

    python3 -m measure.model_blocks      (alone, as a command run by signoff)

It writes model_params.txt (one 'name value' pair a line, SI units) and
vgnd_sweep.csv in $SIGNOFF_DIR, and prints a few figures. The model bench
(measure.model) calls parameters() and vgnd_sweep() itself.
"""

import csv
import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

from measure import simulate, wave
from measure.wave import MeasureError, env_float

BENCHES = simulate.ROOT / "benches"

# ------------------------------------------------------------------------------
# Grids and names
# ------------------------------------------------------------------------------
RBL_STEPS = 16
VGND_LEVELS = (0.0, 0.25e-3, 0.5e-3, 1e-3, 2e-3, 4e-3, 8e-3, 16e-3, 32e-3, 64e-3, 128e-3)
SUPPLIES = tuple(round(0.20 + 0.05 * j, 2) for j in range(10))
IDLE_CELLS = 128
TRIP_STEPS = 512
FIT_FROM, FIT_TO = 0.8, 0.4
FALL_FROM, FALL_TO = 0.9, 0.1

LEAKER_COUNTS = (128, 512, 1024)
SWEEP_CODES = (0, 7)
PATTERNS = {"high": 0, "seven_low": 7}
SWEEP_FIELDS = ("n_leakers", "bitlines", "code", "vdd", "vgnd")
LEAKER_GROUP = 32

TIMING = ("t_clk_rwl", "t_clk_lato", "t_clk_strobe", "t_clk_rwl_fall")
CELL_TABLES = ("i_read1", "i_read0", "i_idle")
VGND_TABLES = ("i_leaker", "i_stack", "i_stackoff", "i_bufhigh", "i_buflow")

# Messages of an ngspice log that mean a DC solution is not to be trusted.
# A transient operating point can leave a latch metastable, so it counts too.
DC_FAILURES = re.compile(r"simulation\(s\) aborted|DC solution failed|Transient op|"
                         r"Timestep too small|singular matrix|iteration limit", re.I)


def parameter_names():
    """Every parameter in the order of the model's file."""
    names = ["vdd", "vddh", *TIMING]
    for table in CELL_TABLES:
        names += [f"{table}_{k}" for k in range(RBL_STEPS + 1)]
    names += ["c_bitline", "t_rbl_fall"]
    names += [f"trip_{k}" for k in range(len(VGND_LEVELS))]
    names += ["t_buf_rise", "t_buf_fall", "t_qcal"]
    for table in VGND_TABLES:
        names += [f"{table}_{j}_{k}" for j in range(len(SUPPLIES)) for k in range(len(VGND_LEVELS))]
    return names


def rbl_grid(vdd):
    return np.array([vdd * k / RBL_STEPS for k in range(RBL_STEPS + 1)])


def finite(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite: {value}")
    return value


# ------------------------------------------------------------------------------
# Deck runs and their outputs
# ------------------------------------------------------------------------------

def run_deck(name, folder, header, netlist, outputs, replace=None, dc=False):
    """Compose benches/model_NAME.sp in FOLDER/NAME and run it; outputs left
    by an earlier run are removed first. Returns the log."""
    deck = BENCHES / f"model_{name}.sp"
    work = Path(folder) / name
    work.mkdir(parents=True, exist_ok=True)
    for output in outputs:
        (work / output).unlink(missing_ok=True)
    run = simulate.compose(deck, work, header, netlist, replace=replace)
    log = simulate.run(run, outputs)
    if dc:
        check_dc(log)
    return log


def check_dc(log):
    text = Path(log).read_text(errors="replace")
    for line in text.splitlines():
        if DC_FAILURES.search(line):
            raise MeasureError(f"{log}: DC did not converge: {line.strip()[:120]}")


def read_sweep(path, names, sweep):
    """An ngspice wrdata file of a DC sweep (wr_singlescale, wr_vecnames):
    the sweep, then one column for each name. Every point of sweep must be
    there, in order. Returns name -> array."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")
    head = [field.lower() for field in lines[0]]
    if head[1:] != [name.lower() for name in names] or head[0] != "v-sweep":
        raise MeasureError(f"{path}: columns {' '.join(lines[0])}, expected v-sweep {' '.join(names)}")
    rows = lines[1:]
    if len(rows) != len(sweep):
        raise MeasureError(f"{path}: {len(rows)} points, expected {len(sweep)}")
    if any(len(row) != len(names) + 1 for row in rows):
        raise MeasureError(f"{path}: a row of the wrong length")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: value that is not a number") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value that is not finite")
    # ngspice takes the step as printed to six digits, which moves the last
    # point of a long sweep by a few microvolts
    spacing = float(np.min(np.diff(sweep))) if len(sweep) > 1 else 1.0
    if np.max(np.abs(data[:, 0] - np.array(sweep))) > 0.01 * spacing:
        raise MeasureError(f"{path}: sweep points differ from the grid")
    result = {name: data[:, index] for index, name in enumerate(names, 1)}
    result["sweep"] = data[:, 0]
    return result


def measured(log, names):
    values = simulate.measures(log, names)
    return {name: finite(f"{log}: {name}", values[name]) for name in names}


# ------------------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------------------

def cell_currents(table, vdd):
    """i_read1, i_read0 and i_idle on the bitline grid from model_cell.sp's
    table. The ammeters read current into the cells, so an idle cell's
    current into RBL is their negative, and the worse store is the larger."""
    read1 = table["i(vam1)"]
    read0 = table["i(vam0)"]
    idle = np.maximum(-table["i(vami1)"], -table["i(vami0)"])
    if not read1[-1] > max(read0[-1], 0.0):
        raise MeasureError(f"read current storing 1 ({read1[-1]:.3e} A) is not above storing 0 "
                           f"({read0[-1]:.3e} A) at RBL = VDD")
    return {"i_read1": list(read1), "i_read0": list(read0), "i_idle": list(idle)}


def trip_point(rbl, x, level):
    """The bitline level at which the inverter output falls through level;
    exactly one crossing is allowed."""
    rbl, x = np.asarray(rbl, float), np.asarray(x, float)
    above = x >= level
    changes = np.nonzero(above[:-1] != above[1:])[0]
    if len(changes) != 1 or not above[0]:
        raise MeasureError(f"X crosses {level:.4f} V {len(changes)} times over the sweep, expected one fall")
    index = changes[0]
    fraction = (x[index] - level) / (x[index] - x[index + 1])
    return float(rbl[index] + fraction * (rbl[index + 1] - rbl[index]))


def falling_crossing(time, values, level, start=0):
    """First time at or after index start where values fall through level."""
    for index in range(max(start, 1), len(values)):
        if values[index - 1] >= level > values[index]:
            fraction = (values[index - 1] - level) / (values[index - 1] - values[index])
            return index, float(time[index - 1] + fraction * (time[index] - time[index - 1]))
    raise MeasureError(f"RBL never falls through {level:.4f} V")


def bitline_capacitance(time, rbl, vdd, read1, idle):
    """C = (i_read1(V) - 128 i_idle(V)) / (-dV/dt) averaged over the fall from
    0.8 to 0.4 VDD: the net current's charge over that stretch divided by its
    swing. time in seconds; read1 and idle on the bitline grid."""
    time, rbl = np.asarray(time, float), np.asarray(rbl, float)
    grid = rbl_grid(vdd)
    high, low = FIT_FROM * vdd, FIT_TO * vdd
    first, t_high = falling_crossing(time, rbl, high)
    last, t_low = falling_crossing(time, rbl, low, first)
    times = np.concatenate(([t_high], time[first:last], [t_low]))
    levels = np.concatenate(([high], rbl[first:last], [low]))
    current = np.interp(levels, grid, read1) - IDLE_CELLS * np.interp(levels, grid, idle)
    charge = float(np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(times)))
    capacitance = charge / (high - low)
    if not capacitance > 0:
        raise MeasureError(f"bitline capacitance {capacitance:.3e} F is not positive")
    return capacitance


def fall_time(time, rbl, vdd):
    """RBL from 0.9 to 0.1 of VDD, or to within a tenth of the swing of its
    floor where the floor is above 0.1 VDD; the floor must have settled."""
    time, rbl = np.asarray(time, float), np.asarray(rbl, float)
    first, t_high = falling_crossing(time, rbl, FALL_FROM * vdd)
    floor = float(rbl[-1])
    low = FALL_TO * vdd
    if floor >= low:
        tail = rbl[time >= time[-1] - 0.1 * (time[-1] - time[first])]
        if np.ptp(tail) > 0.01 * vdd:
            raise MeasureError(f"RBL has not settled at the end of the run ({floor:.4f} V)")
        low = floor + FALL_TO * (vdd - floor)
    _, t_low = falling_crossing(time, rbl, low, first)
    return t_low - t_high


# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------

def cell_block(folder, header, netlist, vdd):
    log = run_deck("cell", folder, header, netlist, ["cell_dc.txt"], dc=True)
    names = ["v(rbl)", "i(vam1)", "i(vam0)", "i(vami1)", "i(vami0)"]
    table = read_sweep(Path(log).parent / "cell_dc.txt", names, list(rbl_grid(vdd)))
    return cell_currents(table, vdd)


def trip_block(folder, header, netlist, vdd):
    files = [f"trip_{k}.txt" for k in range(len(VGND_LEVELS))]
    log = run_deck("trip", folder, header, netlist, files, dc=True)
    sweep = [vdd * step / TRIP_STEPS for step in range(TRIP_STEPS + 1)]
    trips = []
    for name, level in zip(files, VGND_LEVELS):
        table = read_sweep(Path(log).parent / name, ["v(vgnd)", "v(xrb.x)"], sweep)
        if abs(np.median(table["v(vgnd)"]) - level) > 1e-5 + 1e-3 * level:
            raise MeasureError(f"{name}: VGND sits at {np.median(table['v(vgnd)']):.6f} V, not {level} V")
        trips.append(trip_point(table["sweep"], table["v(xrb.x)"], (vdd + level) / 2))
    return trips


CURRENT_COLUMNS = ["v(gl)", "i(vgl)", "i(vgs)", "i(vgo)", "i(vgbh)", "i(vgbl)"]


def current_block(folder, header, netlist):
    files = [f"currents_{k}.txt" for k in range(len(VGND_LEVELS))]
    log = run_deck("currents", folder, header, netlist, files, dc=True)
    sweeps = [read_sweep(Path(log).parent / name, CURRENT_COLUMNS, SUPPLIES) for name in files]
    return vgnd_currents(sweeps)


def vgnd_currents(sweeps):
    """Tables [j][k] of the currents into VGND (leaker, buffers) and out of it
    (stacks) from model_currents.sp's sweeps, one for each VGND level. A
    source's branch current is the current that enters VGND's node."""
    signs = {"i_leaker": ("i(vgl)", 1), "i_stack": ("i(vgs)", -1), "i_stackoff": ("i(vgo)", -1),
             "i_bufhigh": ("i(vgbh)", 1), "i_buflow": ("i(vgbl)", 1)}
    if len(sweeps) != len(VGND_LEVELS):
        raise MeasureError(f"{len(sweeps)} VGND levels, expected {len(VGND_LEVELS)}")
    tables = {name: np.zeros((len(SUPPLIES), len(VGND_LEVELS))) for name in VGND_TABLES}
    for k, (table, level) in enumerate(zip(sweeps, VGND_LEVELS)):
        if np.max(np.abs(table["v(gl)"] - level)) > 1e-9:
            raise MeasureError(f"VGND level {k} is not at {level} V")
        for parameter, (column, sign) in signs.items():
            tables[parameter][:, k] = sign * table[column]
    if not np.all(tables["i_stack"][:, 1:] > 0):
        raise MeasureError("a switched-on stack does not pull VGND down")
    if not np.all(tables["i_bufhigh"][:, 0] > 0):
        raise MeasureError("a buffer with its bitline high does not leak into VGND")
    return tables


def column_block(folder, header, netlist, vdd, cells):
    """Bitline capacitance and fall time, and the bitline's own waveform
    from the wordline's rise through half its swing, (seconds, volts)."""
    log = run_deck("column", folder, header, netlist, ["column_tran.txt"])
    table = wave.read_table(Path(log).parent / "column_tran.txt", ["rbl", "rwl", "pre_b"])
    time = table["time"] * 1e-9
    capacitance = bitline_capacitance(time, table["rbl"], vdd, cells["i_read1"], cells["i_idle"])
    rising = np.flatnonzero(table["rwl"] > 0.5 * float(np.max(table["rwl"])))
    if rising.size == 0 or rising[0] == 0:
        raise MeasureError("RWL never rose in the column block")
    start = int(rising[0])
    waveform = (time[start:] - time[start], np.asarray(table["rbl"][start:], float))
    return capacitance, fall_time(time, table["rbl"], vdd), waveform


def bitline_source(waveform, step_v=1e-3):
    """PWL points of the column's bitline from the wordline's rise, a point
    each time it has moved by step_v, the first and last kept."""
    time, level = waveform
    kept = [0]
    for index in range(1, len(time) - 1):
        if abs(level[index] - level[kept[-1]]) >= step_v:
            kept.append(index)
    kept.append(len(time) - 1)
    return [(float(time[i]), float(level[i])) for i in kept]


BUFFER_DELAYS = ("t_buf_rise", "t_qcal_rise", "t_buf_fall", "t_qcal_fall")
BUFFER_LEVELS = {"dout_ramp": (0, "vdd"), "dout_strobe": (1, "vdd"), "dout_back": (1, "vdd"),
                 "dout_cal0": (0, "vdd"), "qcal_cal1": (0, "vddh"), "qcal_back": (1, "vddh"),
                 "qcal_stop": (0, "vddh")}


def buffer_block(folder, header, netlist, vdd, vddh, trip, waveform):
    """The buffer's bitline follows the column block's own from the
    wordline's rise, so that the inverter sees the edge that it gets in a
    read; a straight ramp of the same 90 to 10% time is slower where the
    trip point lies and overstates the delay at the slow-nfet corners."""
    points = bitline_source(waveform)
    duration = points[-1][0]
    pwl = " ".join(f"{{t_ramp + {t:.6e}}} {v:.6f}" for t, v in points)
    source = (f"vrbl  rbl_s 0 pwl(0 {{vdd}} {{t_ramp}} {{vdd}}\n+ {pwl}\n"
              f"+ {{t_back}} {points[-1][1]:.6f} {{t_back + 50n}} {{vdd}})")
    replace = {
        ".param ramp=300n trip=0.3": f".param ramp={duration:.6e} trip={trip:.6e}",
        "vrbl  rbl_s 0 pwl(0 {vdd} {t_ramp} {vdd} {t_ramp + ramp} 0 {t_back} 0 {t_back + 50n} {vdd})": source,
    }
    log = run_deck("buffer", folder, header, netlist, [], replace=replace)
    return buffer_figures(measured(log, list(BUFFER_DELAYS) + list(BUFFER_LEVELS)), vdd, vddh)


def buffer_figures(values, vdd, vddh):
    """t_buf_rise, t_buf_fall and the worse t_qcal from model_buffer.sp's
    measures, once every latch is seen to have held its level."""
    rails = {"vdd": vdd, "vddh": vddh}
    for name, (bit, rail) in BUFFER_LEVELS.items():
        want = bit * rails[rail]
        if abs(values[name] - want) > 0.1 * rails[rail]:
            raise MeasureError(f"{name} is {values[name]:.3f} V, expected {want:.3f} V")
    check_delays(values, BUFFER_DELAYS)
    return {"t_buf_rise": values["t_buf_rise"], "t_buf_fall": values["t_buf_fall"],
            "t_qcal": max(values["t_qcal_rise"], values["t_qcal_fall"])}


def control_block(folder, header, netlist, vddh):
    log = run_deck("ctrl", folder, header, netlist, [])
    return control_figures(measured(log, list(TIMING) + ["rwl_high", "rwl_low"]), vddh)


def control_figures(values, vddh):
    if values["rwl_high"] < 0.9 * vddh or values["rwl_low"] > 0.1 * vddh:
        raise MeasureError(f"RWL of row 0 is {values['rwl_high']:.3f} V in the read and "
                           f"{values['rwl_low']:.3f} V before it")
    check_delays(values, TIMING)
    return {name: values[name] for name in TIMING}


def check_delays(values, names):
    for name in names:
        if not 0 < values[name] < 500e-9:
            raise MeasureError(f"{name} = {values[name]:.3e} s is outside 0 to 500 ns")


# ------------------------------------------------------------------------------
# Parameters and their file
# ------------------------------------------------------------------------------

def parameters(folder, header, netlist, vdd, vddh):
    """Run every block deck in sub-folders of folder; returns the parameters
    by name, in the file's order, in SI units."""
    folder = Path(folder)
    values = {"vdd": float(vdd), "vddh": float(vddh)}
    cells = cell_block(folder, header, netlist, vdd)
    for table in CELL_TABLES:
        values.update({f"{table}_{k}": value for k, value in enumerate(cells[table])})
    trips = trip_block(folder, header, netlist, vdd)
    values.update({f"trip_{k}": value for k, value in enumerate(trips)})
    tables = current_block(folder, header, netlist)
    for table in VGND_TABLES:
        values.update({f"{table}_{j}_{k}": float(tables[table][j, k])
                       for j in range(len(SUPPLIES)) for k in range(len(VGND_LEVELS))})
    values["c_bitline"], values["t_rbl_fall"], waveform = column_block(folder, header, netlist, vdd, cells)
    values.update(buffer_block(folder, header, netlist, vdd, vddh, trips[0], waveform))
    values.update(control_block(folder, header, netlist, vddh))
    return {name: finite(name, values[name]) for name in parameter_names()}


def write_parameters(path, parameters, corner):
    names = parameter_names()
    missing = [name for name in names if name not in parameters]
    extra = [name for name in parameters if name not in names]
    if missing or extra:
        raise MeasureError(f"parameters: missing {missing[:3]}, unknown {extra[:3]}")
    if not re.fullmatch(r"[A-Za-z0-9_.=-]+", str(corner)):
        raise MeasureError(f"corner name {corner!r} is not one word")
    lines = [f"# corner {corner}"]
    lines += [f"{name} {finite(name, parameters[name]):.6e}" for name in names]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """The parameters of a file written by write_parameters, by name in the
    file's order; any missing, duplicated, unknown or garbled line fails."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines or not re.fullmatch(r"# corner \S+", lines[0]):
        raise MeasureError(f"{path}:1: expected '# corner NAME'")
    names = parameter_names()
    known = set(names)
    found = {}
    for number, line in enumerate(lines[1:], 2):
        if line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2 or fields[0] not in known:
            raise MeasureError(f"{path}:{number}: garbled line {line.strip()[:60]!r}")
        if fields[0] in found:
            raise MeasureError(f"{path}:{number}: {fields[0]} given twice")
        try:
            value = float(fields[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {fields[1]!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: {fields[0]} is not finite")
        found[fields[0]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: no line for {', '.join(missing[:4])}"
                           + (f" and {len(missing) - 4} more" if len(missing) > 4 else ""))
    return {name: found[name] for name in names}


def table(parameters, name):
    """A flattened table back as an array: name_k or name_j_k."""
    if name in CELL_TABLES:
        return np.array([parameters[f"{name}_{k}"] for k in range(RBL_STEPS + 1)])
    if name == "trip":
        return np.array([parameters[f"trip_{k}"] for k in range(len(VGND_LEVELS))])
    if name in VGND_TABLES:
        return np.array([[parameters[f"{name}_{j}_{k}"] for k in range(len(VGND_LEVELS))]
                         for j in range(len(SUPPLIES))])
    raise MeasureError(f"no table {name}")


# ------------------------------------------------------------------------------
# VGND sweep on transistors
# ------------------------------------------------------------------------------

def leaker_lines(deck, leakers):
    """Lines of model_vgnd.sp that enable the groups of more leakers: those
    marked 512 for 512 leakers, and those marked 1024 as well for 1,024."""
    if leakers not in LEAKER_COUNTS:
        raise MeasureError(f"no deck for {leakers} leakers")
    marks = [mark for mark in (512, 1024) if leakers >= mark]
    replace = {}
    counts = {512: 0, 1024: 0}
    for line in Path(deck).read_text().splitlines():
        for mark in (512, 1024):
            if line.startswith(f"*{mark} "):
                counts[mark] += 1
                if mark in marks:
                    replace[line] = line[len(str(mark)) + 2:]
    if counts[512] * LEAKER_GROUP != 512 - 128 or counts[1024] * LEAKER_GROUP != 1024 - 512:
        raise MeasureError(f"{deck}: {counts[512]} and {counts[1024]} leaker groups, "
                           f"expected {(512 - 128) // LEAKER_GROUP} and {(1024 - 512) // LEAKER_GROUP}")
    return replace


def sweep_rows(folder, leakers, vddh):
    rows = []
    for pattern, low in PATTERNS.items():
        for code in SWEEP_CODES:
            name = f"vgnd_{code}_{low}.txt"
            table = read_sweep(Path(folder) / name,
                               ["v(vddp)", "v(vgnd)", "v(rbls)", "v(c0)", "v(c1)", "v(c2)"], SUPPLIES)
            for bit in range(3):
                want = vddh * ((code >> bit) & 1)
                if np.max(np.abs(table[f"v(c{bit})"] - want)) > 0.01 * vddh:
                    raise MeasureError(f"{name}: code line {bit} is not at {want} V")
            bitline = table["v(vddp)"] if low == 0 else 0.0 * table["v(vddp)"]
            if np.max(np.abs(table["v(rbls)"] - bitline)) > 1e-3:
                raise MeasureError(f"{name}: bitlines 0 to 6 are not at the pattern's level")
            for supply, level in zip(SUPPLIES, table["v(vgnd)"]):
                if not -0.01 < level < supply:
                    raise MeasureError(f"{name}: VGND of {level:.4f} V at {supply} V")
                rows.append({"n_leakers": leakers, "bitlines": pattern, "code": code,
                             "vdd": supply, "vgnd": float(level)})
    return rows


def vgnd_sweep(folder, header, netlist, vddh):
    """VGND of the drawn generator with eight buffers, at codes 0, 3 and 7
    over the supply grid, for each leaker count and bitline pattern."""
    deck = BENCHES / "model_vgnd.sp"
    files = [f"vgnd_{code}_{low}.txt" for low in PATTERNS.values() for code in SWEEP_CODES]
    rows = []
    for leakers in LEAKER_COUNTS:
        log = run_deck("vgnd", Path(folder) / f"leakers_{leakers}", header, netlist, files,
                       replace=leaker_lines(deck, leakers), dc=True)
        rows += sweep_rows(Path(log).parent, leakers, vddh)
    return rows


def write_sweep(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=SWEEP_FIELDS)
        writer.writeheader()
        for row in rows:
            writer.writerow({**row, "vdd": f"{row['vdd']:.2f}", "vgnd": f"{row['vgnd']:.6e}"})


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def first_above(rows, limit):
    """For each leaker count, the highest supply at which VGND exceeds limit
    at any code and pattern, or None."""
    result = {}
    for leakers in LEAKER_COUNTS:
        over = [row["vdd"] for row in rows if row["n_leakers"] == leakers and row["vgnd"] > limit]
        result[leakers] = max(over) if over else None
    return result


def summary(values, rows):
    vdd = values["vdd"]
    supply = min(range(len(SUPPLIES)), key=lambda j: abs(SUPPLIES[j] - vdd))
    lines = [f"t_clk_rwl_ns = {values['t_clk_rwl'] * 1e9:.3f}",
             f"t_clk_lato_ns = {values['t_clk_lato'] * 1e9:.3f}",
             f"t_clk_strobe_ns = {values['t_clk_strobe'] * 1e9:.3f}",
             f"t_clk_rwl_fall_ns = {values['t_clk_rwl_fall'] * 1e9:.3f}",
             f"i_read1_ua = {values[f'i_read1_{RBL_STEPS}'] * 1e6:.4f}",
             f"c_bitline_ff = {values['c_bitline'] * 1e15:.2f}",
             f"t_rbl_fall_ns = {values['t_rbl_fall'] * 1e9:.3f}",
             f"trip_0_mv = {values['trip_0'] * 1e3:.2f}",
             f"trip_10_mv = {values['trip_10'] * 1e3:.2f}",
             f"t_buf_rise_ns = {values['t_buf_rise'] * 1e9:.3f}",
             f"t_buf_fall_ns = {values['t_buf_fall'] * 1e9:.3f}",
             f"t_qcal_ns = {values['t_qcal'] * 1e9:.3f}",
             f"i_bufhigh_na = {values[f'i_bufhigh_{supply}_0'] * 1e9:.4f}",
             f"i_leaker_pa = {values[f'i_leaker_{supply}_0'] * 1e12:.4f}"]
    for leakers in LEAKER_COUNTS:
        active = [row["vgnd"] for row in rows if row["n_leakers"] == leakers and row["vdd"] >= 0.55]
        lines.append(f"vgnd_max_mv_{leakers} = {max(active) * 1e3:.4f}")
    for leakers, supply_over in first_above(rows, 0.01).items():
        if supply_over is not None:
            lines.append(f"vgnd_over_10mv_vdd_{leakers} = {supply_over:.2f}")
        else:
            lines.append(f"* VGND stays under 10 mV with {leakers} leakers over the grid")
    return lines


def main():
    try:
        header, netlist, folder = simulate.signoff_inputs()
        vdd, vddh = env_float("SIGNOFF_VDD"), env_float("SIGNOFF_VDDH")
        corner = os.environ.get("SIGNOFF_CORNER")
        if not corner:
            raise MeasureError("SIGNOFF_CORNER is not set")
        values = parameters(folder, header, netlist, vdd, vddh)
        rows = vgnd_sweep(folder, header, netlist, vddh)
        write_parameters(folder / "model_params.txt", values, corner)
        read_parameters(folder / "model_params.txt")
        write_sweep(folder / "vgnd_sweep.csv", rows)
    except MeasureError as error:
        print(f"model_blocks: {error}", file=sys.stderr)
        return 1
    print("\n".join(summary(values, rows)))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
