# ==============================================================================
# macro.py                  whole-macro leakage and power from three decks
# ==============================================================================
"""Retention leakage and active power of the whole macro.

A deck of the whole macro needs about 16 GB in ngspice with the kit's
per-instance device models, so three decks that hold every device once are
run one after another: the periphery with sixteen rows, the replica row and
column 0 (leakage_core.sp, power_core.sp or power_toggle.sp), the 111
idle row drivers (idle_rows.sp), and one of the seven equal slices of idle cells
(idle_cells.sp), counted seven times. Every rail counts as its power; for
leakage that power is divided by the retention voltage and by 2048 bits.

Each retention deck runs with the node inputs (A, D, WE and EN) low and
again with them high at the retention rail, and leak_pa_per_bit is the
worse of the two. The clock is stopped low in both. What a running 1 MHz
clock adds is printed as retention_clock_* and is not part of the figure.

The state machine's leakage (logic_pa_per_bit) is added to it. Its Yosys
netlist, mapped at tt_025C_1v80, runs on the kit's sky130_fd_sc_hd SPICE
cells at the corner, held in SLEEP after a reset, and its VDDH current is
taken once two windows agree. logic_liberty_pa_per_bit, printed beside
it and not added, is OpenSTA's figure for the same netlist at the Liberty
nearest the corner's temperature (tt_025C_1v80 at tt, ff_100C_1v95 at
ff_hot, which is 30 C hotter than that corner).

Active power is taken for two patterns of alternating writes and reads,
each in its own core deck with the idle rows and cells added: rows 5 and 6
(power_core.sp) and rows 0 and 127, which changes every address bit in
every cycle (power_toggle.sp). The second pattern runs again on the
delivered top level, cells/etaram.spice with its decoder as delivered
(power_top.sp, at reltol 1e-4), with the idle cells deck added for the
cells that its stand-in array holds as capacitance; its reads are checked
bit by bit, and since its word of all ones leaves DOUT still from one read
to the next, every read bitline must fall in each read and not in each
write. The state machine's power in ACTIVE at 1 MHz is added to each,
from a transient of its synthesised netlist on the kit's cells, and
power_uw is the worst of the three.

    python3 -m measure.macro leakage
    python3 -m measure.macro power
"""

import re
import resource
import sys
from pathlib import Path

import numpy as np

from measure import access, gate_spice, logic_power, simulate
from measure.wave import MeasureError, env_float, read_table

BENCHES = simulate.ROOT / "benches"
SLICES = 7
BITS = 2048
STATES = ("low", "high")
SETTLE_SHARE = 0.01
SLICE_BIAS = ".param vbl_low=0 vp_low=0 vbl_high=0 vp_high=0 vsup={vdd}"
CELL_SOURCES = ("vdd", "bl", "rbl", "vddp")
CORE_VOLTAGES = [f"v_{state}_{node}" for state in STATES for node in ("vddp", "rbl")] + ["v_clock_clkg"]

# State machine deck, seconds. The nodes inside its off stacks charge by
# leakage alone, so at tt its current is still 10% high 5 us after the
# reset and two windows agree within 1% only from about 30 us.
LOGIC_RESET = (100e-9, 300e-9)
LOGIC_EDGE = 2e-9
LOGIC_HOLD = (40e-6, 70e-6, 100e-6)
LOGIC_MAX_STEP = 1e-6
LOGIC_METER = 1e-12
RAIL_SHARE = 0.10
SLEEP_LOW = ("PWR_ON_WEAK", "PWR_ON", "READY")

# State machine in ACTIVE at 1 MHz, seconds. With Q_CAL held low every code
# fails, so the wake-up ends in ACTIVE with code 3 and CAL_ERR after 25
# cycles. Its clock then stops, and its leakage settles as in SLEEP, so the
# two windows of five cycles each start 34 cycles later. The clock edges get
# forced points up to ACTIVE_SETTLED only.
ACTIVE_PERIOD = 1e-6
ACTIVE_SETTLED = 28e-6
ACTIVE_HOLD = (60.25e-6, 65.25e-6, 70.25e-6)
ACTIVE_MAX_STEP = 20e-9
ACTIVE_HIGH = ("PWR_ON_WEAK", "PWR_ON", "READY", "CAL_ERR")
ACTIVE_LOW = ("CAL", "CAL_WE")

# Power decks of the macro: the deck of each pattern and its label. The
# reduced decks take the idle rows and cells decks; the top level's deck
# holds every row driver and takes the idle cells deck for its absent cells.
POWER_DECKS = (("power_core.sp", "rows56"), ("power_toggle.sp", "toggle"))
POWER_TOP = ("power_top.sp", "top")
POWER_TOP_WAVES = "power_top_tran.txt"


# ------------------------------------------------------------------------------
# Deck marks and latch records
# ------------------------------------------------------------------------------

def deck_window(deck):
    """The measuring window, in seconds, from the deck's '*@ window' line."""
    for line in deck.read_text().splitlines():
        fields = line.split()
        if fields[:2] == ["*@", "window"] and len(fields) == 3:
            try:
                return float(fields[2]) * 1e-9
            except ValueError:
                break
    raise MeasureError(f"{deck}: no '*@ window NS' line")


def deck_marks(deck, name, count, required=True):
    """The numbers of the deck's '*@ NAME ...' line, which must hold count;
    None for a missing line that is not required."""
    for line in Path(deck).read_text().splitlines():
        fields = line.split()
        if fields[:2] == ["*@", name]:
            try:
                values = [float(field) for field in fields[2:]]
            except ValueError:
                values = []
            if len(values) != count:
                raise MeasureError(f"{deck}: garbled line {line.strip()!r}")
            return values
    if required:
        raise MeasureError(f"{deck}: no '*@ {name}' line")
    return None


def deck_hold(deck):
    """Start of the first hold window, in seconds."""
    return deck_marks(deck, "hold", 3)[0] * 1e-6


def deck_latches(deck):
    """(states, rail, upper, lower) from each '*@ latch' line."""
    latches = []
    for line in Path(deck).read_text().splitlines():
        fields = line.split()
        if fields[:2] != ["*@", "latch"]:
            continue
        if len(fields) != 6 or fields[2] not in STATES + ("both",):
            raise MeasureError(f"{deck}: garbled latch line {line.strip()!r}")
        latches.append(tuple(fields[2:]))
    return latches


def read_signals(path):
    """An ngspice wrdata file with vector names on its first line; returns
    node name -> values, with 'time' in seconds."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: no waveform")
    names = [name.lower().removeprefix("v(").removesuffix(")") for name in lines[0]]
    if names[0] != "time":
        raise MeasureError(f"{path}: no line of vector names")
    if any(len(fields) != len(names) for fields in lines[1:]):
        raise MeasureError(f"{path}: rows and names differ in length")
    try:
        data = np.array(lines[1:], dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: value that is not a number") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value that is not finite")
    return dict(zip(names, data.T))


def check_latches(signals, latches, state, start):
    """Every latch of the state holds from start to the end: its upper node
    stays at least half of its rail above its lower node."""
    time = signals["time"]
    inside = time >= start
    if not inside.any():
        raise MeasureError(f"inputs {state}: the run ends before {start * 1e6:.0f} us")
    checked = 0
    for states, rail, upper, lower in latches:
        if states not in (state, "both"):
            continue
        for node in (rail, upper, lower):
            if node not in signals:
                raise MeasureError(f"inputs {state}: no waveform of {node}")
        margin = signals[upper] - signals[lower] - 0.5 * signals[rail]
        failed = inside & (margin < 0)
        if failed.any():
            moment = time[failed][0]
            raise MeasureError(f"inputs {state}: {upper} fell to {lower} at {moment * 1e6:.3f} us "
                               f"({signals[upper][failed][0]:.3f} V against {signals[lower][failed][0]:.3f} V)")
        checked += 1
    return checked


def latches_hold(folder, deck, state):
    latches = deck_latches(deck)
    if not latches:
        raise MeasureError(f"{deck}: no '*@ latch' lines")
    signals = read_signals(Path(folder) / f"latches_{state}.txt")
    return check_latches(signals, latches, state, deck_hold(deck))


def window_currents(charges, rails, edges, farads):
    """Mean current drawn from each rail's source between successive edges
    (seconds), from the charge meters: v(qRAIL) is the charge over farads."""
    time = charges["time"]
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise MeasureError(f"windows from {edges[0] * 1e6:.0f} to {edges[-1] * 1e6:.0f} us "
                           f"lie outside the run ({time[0] * 1e6:.0f} to {time[-1] * 1e6:.0f} us)")
    currents = {}
    for rail in rails:
        if f"q{rail}" not in charges:
            raise MeasureError(f"no charge meter of {rail}")
        charge = np.interp(edges, time, charges[f"q{rail}"]) * farads
        currents[rail] = tuple(np.diff(charge) / np.diff(edges))
    return currents


def deck_currents(folder, deck, rails):
    """i_STATE_RAIL_WINDOW for both hold windows of each input state, and
    i_clock_RAIL_WINDOW where the deck runs the clock."""
    farads = deck_marks(deck, "meter", 1)[0]
    hold = [edge * 1e-6 for edge in deck_marks(deck, "hold", 3)]
    clock = deck_marks(deck, "clock", 3, required=False)
    results = {}
    for state in STATES:
        charges = read_signals(Path(folder) / f"charge_{state}.txt")
        spans = [(state, hold)]
        if state == "low" and clock:
            spans.append(("clock", [edge * 1e-6 for edge in clock]))
        for label, edges in spans:
            for rail, currents in window_currents(charges, rails, edges, farads).items():
                for index, current in enumerate(currents, 1):
                    results[f"i_{label}_{rail}_{index}"] = current
    return results


# ------------------------------------------------------------------------------
# Settled, positive totals
# ------------------------------------------------------------------------------

def drawn(results):
    """Current drawn from each source: ngspice gives the current into its
    positive end, so a source that feeds the circuit reads negative."""
    return {name: -value if name.startswith(("i_", "q_")) else value
            for name, value in results.items()}


def windows(results, prefix, rails):
    """Drawn current of the named sources summed, in both windows."""
    return tuple(sum(results[f"{prefix}_{rail}_{window}"] for rail in rails) for window in (1, 2))


def settled_total(parts):
    """parts maps a label to (weight, first, second): the drawn current in
    two successive windows and the weight that turns it into the common
    unit. Returns the weighted total of the second windows and the largest
    change between windows as a share of it. A part that returns current
    to its source fails, as does one whose change exceeds 1% of the total."""
    for label, (_, *currents) in parts.items():
        for current in currents:
            if current < 0:
                raise MeasureError(f"{label} returns {-current * 1e9:.4f} nA to its source")
    total = sum(weight * second for weight, _, second in parts.values())
    if total <= 0:
        raise MeasureError("no current drawn: " + ", ".join(parts))
    change = {label: weight * abs(second - first) for label, (weight, first, second) in parts.items()}
    worst = max(change, key=change.get)
    if change[worst] > SETTLE_SHARE * total:
        _, first, second = parts[worst]
        raise MeasureError(f"{worst} has not settled: {first * 1e9:.4f} nA then {second * 1e9:.4f} nA, "
                           f"a change of {100 * change[worst] / total:.2f}% of the total")
    return total, change[worst] / total


def leakage_parts(core, rows, cells, state, vret, vddh):
    """Rails of the three decks in one input state, weighted to equivalent
    current at vret."""
    prefix = f"i_{state}"
    return {
        f"inputs {state}, core VDD": (1.0, *windows(core, prefix, ["vdd"])),
        f"inputs {state}, core VDDH": (vddh / vret, *windows(core, prefix, ["vddh"])),
        f"inputs {state}, rows VDDH": (vddh / vret, *windows(rows, prefix, ["vddh"])),
        f"inputs {state}, cells VDD": (float(SLICES), *windows(cells, prefix, CELL_SOURCES)),
    }


def state_lines(state, parts, total, change, vddp):
    current = {label.split(", ")[1]: second for label, (_, _, second) in parts.items()}
    vdd = current["core VDD"] + SLICES * current["cells VDD"]
    vddh = current["core VDDH"] + current["rows VDDH"]
    return [
        f"leak_{state}_core_vdd_na = {current['core VDD'] * 1e9:.4f}",
        f"leak_{state}_core_vddh_na = {current['core VDDH'] * 1e9:.4f}",
        f"leak_{state}_rows_vddh_na = {current['rows VDDH'] * 1e9:.4f}",
        f"leak_{state}_cells_vdd_na = {SLICES * current['cells VDD'] * 1e9:.4f}",
        f"leak_{state}_vdd_na = {vdd * 1e9:.4f}",
        f"leak_{state}_vddh_na = {vddh * 1e9:.4f}",
        f"leak_{state}_vddp_mv = {vddp * 1e3:.3f}",
        f"leak_{state}_settle_pct = {100 * change:.3f}",
        f"leak_{state}_pa_per_bit = {total / BITS * 1e12:.3f}",
    ]


def clock_lines(core, vret, vddh):
    """The extra current of three clock cycles after the holds with the
    inputs low: each rail's mean over the last two against its hold."""
    parts = {
        "clock running, core VDD": (1.0, *windows(core, "i_clock", ["vdd"])),
        "clock running, core VDDH": (vddh / vret, *windows(core, "i_clock", ["vddh"])),
    }
    _, change = settled_total(parts)
    extra = {}
    for rail in ("vdd", "vddh"):
        running = sum(windows(core, "i_clock", [rail])) / 2
        extra[rail] = running - windows(core, "i_low", [rail])[1]
    per_bit = (extra["vdd"] + vddh / vret * extra["vddh"]) / BITS
    return [
        f"retention_clock_vdd_na = {extra['vdd'] * 1e9:.4f}",
        f"retention_clock_vddh_na = {extra['vddh'] * 1e9:.4f}",
        f"retention_clock_settle_pct = {100 * change:.3f}",
        f"retention_clock_clkg_mv = {core['v_clock_clkg'] * 1e3:.3f}",
        f"retention_clock_pa_per_bit = {per_bit * 1e12:.3f}",
    ]


def leakage_report(core, rows, cells, vret, vddh, logic=0.0):
    """Report lines from the drawn results of the three decks, with the
    logic's leakage current (amperes at vret) added to leak_pa_per_bit."""
    lines = []
    figures = {}
    for state in STATES:
        parts = leakage_parts(core, rows, cells, state, vret, vddh)
        total, change = settled_total(parts)
        figures[state] = total / BITS
        lines += state_lines(state, parts, total, change, core[f"v_{state}_vddp"])
    worse = max(STATES, key=figures.get)
    lines += [f"leak_pa_per_bit = {(figures[worse] + logic / BITS) * 1e12:.3f}",
              f"leak_worse_inputs_high = {int(worse == 'high')}",
              f"vddp_retention_mv = {core[f'v_{worse}_vddp'] * 1e3:.3f}"]
    return lines + clock_lines(core, vret, vddh)


# ------------------------------------------------------------------------------
# State machine in retention
# ------------------------------------------------------------------------------

def state_code(name, rtl=logic_power.RTL):
    """(code, width) of a state of the RTL's state_t, numbered in order."""
    text = Path(rtl).read_text()
    match = re.search(r"typedef\s+enum\s+logic\s*\[(\d+)\s*:\s*0\s*\]\s*\{([^}]*)\}\s*state_t\s*;", text)
    if not match:
        raise MeasureError(f"{rtl}: no 'typedef enum logic [N:0] {{...}} state_t'")
    states = [word.strip() for word in match[2].split(",")]
    if name not in states or any("=" in word for word in states):
        raise MeasureError(f"{rtl}: no implicitly numbered state {name} in state_t")
    return states.index(name), int(match[1]) + 1


def state_levels(netlist, state, high=(), low=()):
    """{net: 0 or 1} that the state's flops and the given outputs must show."""
    code, width = state_code(state)
    levels = {f"state[{bit}]": (code >> bit) & 1 for bit in range(width)}
    missing = [net for net in levels if net not in netlist.stored]
    if missing:
        raise MeasureError(f"no flop of the netlist drives {missing[0]}, so {state} can't be checked")
    for ports, level in ((high, 1), (low, 0)):
        for port in ports:
            if port not in netlist.nodes:
                raise MeasureError(f"the netlist has no output {port}")
            levels[port] = level
    return levels


def sleep_levels(netlist):
    """{net: 0 or 1} that SLEEP with its outputs low must show."""
    return state_levels(netlist, "SLEEP", low=SLEEP_LOW)


def active_levels(netlist):
    """{net: 0 or 1} that ACTIVE after a failed calibration must show."""
    return state_levels(netlist, "ACTIVE", high=ACTIVE_HIGH, low=ACTIVE_LOW)


# Points forced along and after each clock edge, ns from its start. With
# the solver's own steps of 0.8 ns at the edge, the counter's flops raced
# (count[1] took the new count[0]) and the deck never left POWER.
CLOCK_POINTS_NS = (0.25, 0.5, 0.75, 1, 1.25, 1.5, 1.75, 2, 2.5, 3, 4, 6)


def clock_points(period, stop, dense_until, edge=LOGIC_EDGE):
    """PWL points of a clock at VDDH, high for the first half of each period;
    edges before dense_until get the forced points."""
    points = ["0 0"]
    start = period
    while start <= stop:
        for begin, rising in ((start, True), (start + period / 2, False)):
            points.append(f"{begin * 1e9:g}n {'0' if rising else '{vddh}'}")
            steps = CLOCK_POINTS_NS if begin < dense_until else (edge * 1e9,)
            for step in steps:
                share = min(step * 1e-9 / edge, 1.0)
                share = share if rising else 1 - share
                points.append(f"{(begin * 1e9 + step):g}n {{vddh * {share:g}}}")
        start += period
    return f"pwl({' '.join(points)})"


def logic_vector(netlist, net):
    """The ngspice vector of a net of the state machine in the deck."""
    node = netlist.nodes[net]
    if node in ("VPWR", "VGND"):
        return {"VPWR": "vddh", "VGND": "vss"}[node]
    return node.lower() if node in netlist.ports else f"xdut.{node}".lower()


def logic_deck(folder, header, cells, module, netlist, active=False):
    """Write the deck of the state machine held in SLEEP, or clocked at
    1 MHz with WAKE high into ACTIVE; returns it and the vectors of the flop
    outputs and primary outputs."""
    bits = [(direction, net, node) for (direction, net), node in zip(gate_spice.port_bits(module), netlist.ports)]
    for net in ("RST_N",) + (("CLK", "WAKE") if active else ()):
        if ("input", net, net) not in bits:
            raise MeasureError(f"the netlist has no input {net}")
    fall, rise = (f"{time * 1e9:g}n" for time in LOGIC_RESET)
    after = [f"{(time + LOGIC_EDGE) * 1e9:g}n" for time in LOGIC_RESET]
    stop = ACTIVE_HOLD[-1] if active else LOGIC_HOLD[-1]
    levels = {"RST_N": f"pwl(0 {{vddh}} {fall} {{vddh}} {after[0]} 0 {rise} 0 {after[1]} {{vddh}})"}
    if active:
        levels.update(CLK=clock_points(ACTIVE_PERIOD, stop, ACTIVE_SETTLED), WAKE="{vddh}")
    title = "clocked into ACTIVE" if active else "held in SLEEP"
    lines = [
        f"* etaram_cal {title} on the kit's cells",
        f".include {header}",
        f".include {cells}",
        "",
        ".options gmin=1e-15 method=gear",
        "",
        "* supply: the node's always-on rail through its source impedance",
        "VVDDH VDDH_S 0 {vddh}",
        "RVDDH VDDH_S VDDH 100",
        "CVDDH VDDH   0 100p",
        "VVSS  VSS    0 0",
        "",
        "* reset pulse" + (", clock at 1 MHz and WAKE high; " if active else ", then ") + "every other input held low",
    ]
    for direction, net, node in bits:
        if direction != "input":
            continue
        lines += [f"V{node} {node}_S 0 {levels.get(net, '0')}", f"R{node} {node}_S {node} 1k"]
    lines += [
        "",
        f"XDUT {' '.join(netlist.ports)} VDDH VSS {module.name}",
        "",
        "* charge meter",
        ".ic v(qvddh)=0",
        "FQVDDH QVDDH 0 VVDDH 1",
        f"CQVDDH QVDDH 0 {LOGIC_METER:g}",
    ]

    probed = netlist.stored + [net for direction, net, _ in bits if direction == "output"]
    probes = {net: logic_vector(netlist, net) for net in probed}
    vectors = " ".join(f"v({vector})" for vector in dict.fromkeys(["qvddh", "vddh", *probes.values()]))
    max_step = ACTIVE_MAX_STEP if active else LOGIC_MAX_STEP
    lines += [
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {vectors}",
        f"tran 1n {stop * 1e6:g}u 0 {max_step * 1e9:g}n",
        f"wrdata logic.txt {vectors}",
        "rusage everything",
        ".endc",
        ".end",
    ]
    deck = Path(folder) / "run.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck, probes


def check_logic_state(signals, probes, levels, start, state="SLEEP"):
    """Every probed net stays within RAIL_SHARE of a rail from start to the
    end, and the nets of levels at their level."""
    time = signals["time"]
    inside = time >= start
    if not inside.any():
        raise MeasureError(f"state machine: the run ends before {start * 1e6:.0f} us")
    rail = signals["vddh"][inside]
    for net, vector in probes.items():
        if vector not in signals:
            raise MeasureError(f"state machine: no waveform of {net}")
        volts = signals[vector][inside]
        low = np.abs(volts) <= RAIL_SHARE * rail
        high = np.abs(rail - volts) <= RAIL_SHARE * rail
        stray = ~(low | high)
        if stray.any():
            moment = time[inside][stray][0]
            raise MeasureError(f"state machine: {net} stands at {volts[stray][0]:.3f} V at {moment * 1e6:.2f} us, "
                               f"not within {RAIL_SHARE:.0%} of a rail")
        if net in levels and not (high if levels[net] else low).all():
            raise MeasureError(f"state machine is not in {state} with its outputs as expected: {net} is not "
                               f"{'high' if levels[net] else 'low'} after the reset")
    unprobed = [net for net in levels if net not in probes]
    if unprobed:
        raise MeasureError(f"state machine: {unprobed[0]} was not probed")


def logic_transient(header, run, verilog, liberty, active):
    """Write and run the state machine's deck on a synthesised netlist, and
    check its state. Returns the cell count, the CPU seconds in ngspice and
    the VDDH current of both hold windows in amperes."""
    cells = run / "etaram_cal.spice"
    module, netlist = gate_spice.write_spice(verilog, cells, liberty)
    deck, probes = logic_deck(run, header, cells, module, netlist, active=active)
    levels = active_levels(netlist) if active else sleep_levels(netlist)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    simulate.run(deck, ["logic.txt"])
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime

    signals = read_signals(run / "logic.txt")
    hold = ACTIVE_HOLD if active else LOGIC_HOLD
    check_logic_state(signals, probes, levels, hold[0], "ACTIVE" if active else "SLEEP")
    first, second = window_currents(signals, ["vddh"], hold, LOGIC_METER)["vddh"]
    return len(module.instances), len(netlist.stored), seconds, first, second


def logic_leakage(header, folder, vret, vddh):
    """Report lines of the state machine's leakage, and its current at vret
    in amperes from the transistor transient."""
    lines, _, verilog = logic_power.retention_lines(folder, vret)
    run = Path(folder) / "logic_leakage"
    run.mkdir(parents=True, exist_ok=True)
    count, flops, seconds, first, second = logic_transient(
        header, run, verilog, logic_power.liberty(logic_power.TYPICAL), active=False)
    current, change = settled_total({"state machine VDDH": (vddh / vret, first, second)})
    lines += [
        f"* logic: transient of the same netlist on the kit's cells, {count} cells, "
        f"{flops} flops in SLEEP, {seconds:.1f} CPU seconds in ngspice",
        f"logic_vddh_na = {second * 1e9:.4f}",
        f"logic_settle_pct = {100 * change:.3f}",
        f"logic_pa_per_bit = {current / BITS * 1e12:.3f}",
    ]
    return lines, current


def logic_active(header, folder, vddh):
    """Report lines of the state machine's power in ACTIVE at 1 MHz, and
    that power in watts, from a transient of its synthesised netlist."""
    run = Path(folder) / "logic_active"
    run.mkdir(parents=True, exist_ok=True)
    typical = logic_power.liberty(logic_power.TYPICAL)
    verilog = logic_power.synthesise(run, typical)
    count, _, seconds, first, second = logic_transient(header, run, verilog, typical, active=True)
    _, change = settled_total({"state machine VDDH": (vddh, first, second)})
    watts = vddh * second
    lines = [
        f"* logic_active: transient of the Yosys netlist of etaram_cal on the kit's cells, "
        f"{count} cells, clocked at 1 MHz in ACTIVE, {seconds:.1f} CPU seconds in ngspice",
        f"logic_active_vddh_na = {second * 1e9:.4f}",
        f"logic_active_settle_pct = {100 * change:.3f}",
        f"logic_active_uw = {watts * 1e6:.4f}",
    ]
    return lines, watts


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_deck(name, folder, header, netlist, results, replace=None):
    deck = simulate.compose(BENCHES / name, folder / name.removesuffix(".sp"), header, netlist,
                            replace=replace)
    log = simulate.run(deck, [])
    return drawn(simulate.measures(log, results)), deck.parent


def held_deck(name, folder, header, netlist, rails, voltages=(), replace=None):
    """Run a retention deck: its voltages, the currents of its charge meters,
    and the latch check of both input states."""
    values, run = run_deck(name, folder, header, netlist, list(voltages), replace)
    deck = BENCHES / name
    if deck_latches(deck):
        for state in STATES:
            latches_hold(run, deck, state)
    values.update(deck_currents(run, deck, rails))
    return values


def slice_bias(vbl_low, vp_low, vbl_high, vp_high, supply):
    return (f".param vbl_low={vbl_low} vp_low={vp_low} vbl_high={vbl_high} "
            f"vp_high={vp_high} vsup={{{supply}}}")


def leakage(header, netlist, folder, vret, vddh):
    logic_lines, logic = logic_leakage(header, folder, vret, vddh)
    core = held_deck("leakage_core.sp", folder, header, netlist, ["vdd", "vddh"], CORE_VOLTAGES)
    rows = held_deck("idle_rows.sp", folder, header, netlist, ["vddh"])
    levels = [f"{core[f'v_{state}_{node}']:.6g}" for state in STATES for node in ("rbl", "vddp")]
    cells = held_deck("idle_cells.sp", folder, header, netlist, CELL_SOURCES,
                      replace={SLICE_BIAS: slice_bias(*levels, "vret")})
    return logic_lines + leakage_report(core, rows, cells, vret, vddh, logic)


def pattern_power(deck, folder, header, netlist, vdd, vddh, idle):
    """Power of one pattern's deck on its VDD and VDDH sources, and its
    total with idle (watts) added, without the state machine; and the
    deck's run folder."""
    core, run = run_deck(deck, folder, header, netlist, ["q_vdd", "q_vddh"])
    window = deck_window(BENCHES / deck)
    p_vdd = vdd * core["q_vdd"] / window
    p_vddh = vddh * core["q_vddh"] / window
    return (p_vdd, p_vddh), p_vdd + p_vddh + idle, run


def slice_cells(deck=BENCHES / "idle_cells.sp"):
    """Cells of the idle cells deck, from its instance lines."""
    count = sum(1 for line in Path(deck).read_text().splitlines()
                if line.split()[-1:] == ["etaram_cell"] and line.startswith("X"))
    if not count:
        raise MeasureError(f"{deck}: no etaram_cell instance")
    return count


POWER_TOP_NAMES = (["clk"] + [f"dout{column}" for column in range(access.COLUMNS)] + ["vgnda", "vgndb"]
                   + [f"rbl{column}" for column in range(access.COLUMNS)])
HALF_CYCLE_NS = 500


def read_errors(table, deck, vdd):
    """Wrong bits of the words read in the deck's read cycles ('*@ cycle'
    lines), each sampled as measure.access samples it, and the number of
    reads."""
    reads = [(edge, want) for edge, kind, want in access.deck_cycles(deck) if kind == "read"]
    if not reads:
        raise MeasureError(f"{deck}: no read cycle")
    errors = 0
    for edge, want in reads:
        got = access.word_at(table, edge + access.SAMPLE_NS, vdd / 2)
        errors += bin(got ^ want).count("1")
    return errors, len(reads)


def bitline_faults(table, deck, vdd):
    """Read bitlines that did not fall below vdd/2 in the clock-high half of
    a read cycle, or that fell below it in that of a write cycle, for every
    cycle from the first read on whose half cycle lies in the run; and the
    numbers of read and write cycles checked. A word that reads as all ones
    leaves DOUT still from one read to the next, so this shows each read."""
    cycles = access.deck_cycles(deck)
    kinds = [kind for _, kind, _ in cycles]
    if "read" not in kinds:
        raise MeasureError(f"{deck}: no read cycle")
    end = table["time"][-1]
    faults, checked = [], {"read": 0, "write": 0}
    for edge, kind, _ in cycles[kinds.index("read"):]:
        if kind not in checked or edge + HALF_CYCLE_NS > end:
            continue
        inside = (table["time"] >= edge) & (table["time"] <= edge + HALF_CYCLE_NS)
        for column in range(access.COLUMNS):
            low = table[f"rbl{column}"][inside].min() < vdd / 2
            if low != (kind == "read"):
                faults.append(f"rbl{column} {'stayed high' if kind == 'read' else 'fell'} in the {kind} at {edge:.0f} ns")
        checked[kind] += 1
    if not checked["read"] or not checked["write"]:
        raise MeasureError(f"{deck}: no read or no write cycle lies in the run after the first read")
    return faults, checked["read"], checked["write"]


def power(header, netlist, folder, vdd, vddh):
    """Macro power of each pattern with the idle rows or cells added, and
    power_uw, the worst of the three with the state machine in ACTIVE."""
    logic_lines, logic = logic_active(header, folder, vddh)
    rows = held_deck("idle_rows.sp", folder, header, netlist, ["vddh"])
    cells = held_deck("idle_cells.sp", folder, header, netlist, CELL_SOURCES,
                      replace={SLICE_BIAS: slice_bias(*["{vdd}"] * 4, "vdd")})
    idle, _ = settled_total({
        "idle rows VDDH": (vddh, *windows(rows, "i_low", ["vddh"])),
        "idle cells VDD": (vdd * SLICES, *windows(cells, "i_low", CELL_SOURCES)),
    })
    absent = deck_marks(BENCHES / POWER_TOP[0], "absent_cells", 1)[0]
    absent_idle, _ = settled_total({
        "idle cells VDD": (vdd * absent / slice_cells(), *windows(cells, "i_low", CELL_SOURCES)),
    })
    lines = logic_lines + [f"power_idle_uw = {idle * 1e6:.4f}",
                           f"power_top_idle_cells_uw = {absent_idle * 1e6:.4f}"]
    totals = {}
    for (deck, label), extra in [(pair, idle) for pair in POWER_DECKS] + [(POWER_TOP, absent_idle)]:
        (p_vdd, p_vddh), total, run = pattern_power(deck, folder, header, netlist, vdd, vddh, extra)
        if (deck, label) == POWER_TOP:
            table = read_table(run / POWER_TOP_WAVES, POWER_TOP_NAMES)
            errors, reads = read_errors(table, BENCHES / deck, vdd)
            if errors:
                raise MeasureError(f"{deck}: its {reads} reads returned {errors} wrong bits")
            faults, read_cycles, write_cycles = bitline_faults(table, BENCHES / deck, vdd)
            if faults:
                raise MeasureError(f"{deck}: " + "; ".join(faults[:3]))
            lines.append(f"* power_top: {reads} reads, each of the word expected; every read bitline fell "
                         f"below VDD/2 in {read_cycles} reads and stayed above it in {write_cycles} writes")
        totals[label] = total + logic
        lines += [
            f"power_{label}_vdd_uw = {p_vdd * 1e6:.4f}",
            f"power_{label}_vddh_uw = {p_vddh * 1e6:.4f}",
            f"power_{label}_macro_uw = {total * 1e6:.4f}",
            f"power_{label}_uw = {totals[label] * 1e6:.4f}",
        ]
    worst = max(totals, key=totals.get)
    lines += [f"power_worst_toggle = {int(worst == 'toggle')}",
              f"power_worst_top = {int(worst == 'top')}",
              f"power_uw = {totals[worst] * 1e6:.4f}"]
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if argv not in (["leakage"], ["power"]):
            raise MeasureError("usage: python3 -m measure.macro leakage|power")
        header, netlist, folder = simulate.signoff_inputs()
        vddh = env_float("SIGNOFF_VDDH")
        if argv[0] == "leakage":
            lines = leakage(header, netlist, folder, env_float("SIGNOFF_VRET"), vddh)
        else:
            lines = power(header, netlist, folder, env_float("SIGNOFF_VDD"), vddh)
    except MeasureError as error:
        print(f"macro: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
