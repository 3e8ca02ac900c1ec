# ==============================================================================
# wake.py                   wake-up from retention after the trim search
# ==============================================================================
"""Wake-up cycles, kept data and rail figures of the wake bench.

The command first runs the trim search (benches/search.sp) at the corner,
then the wake bench, each composed from the sign-off header and netlist.
The deck marks the start of the rail step ('*@ step EDGE_NS'), the read-back
('*@ cycle EDGE_NS read DATA') and the read in the cycle that enters
retention ('*@ sleep EDGE_NS DATA').

errors adds the wrong DOUT bits of the read-back to the cells whose storage
nodes no longer hold the bit that the deck's .ic lines start them with. The
deck samples q and qb of every cell but the replica row twice, after READY
and at the end of the run, and prints each as a .meas result (q1_xc0_5,
qb2_xci7_0). A bit is kept when q - qb is at least VDD/2 in its direction,
and a cell that fails at both samples counts once.

cycles counts the rising CLK edges from the rail step to READY rising, the
edge that raises READY included. It is printed as 99 when CAL_ERR is high
at READY or either code differs from the search's code. When READY has not
risen by the first read, it is one more than the edges up to that read.

dout_retention_mv and qcal_retention_mv are the highest DOUT and QCAL of
any column in retention, from SETTLE_NS to the rising edge that takes WAKE.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import margin
from measure.access import SAMPLE_NS, deck_cycles, word_at
from measure.wave import MeasureError, crossings, env_float, read_table, value_at

ROOT = Path(__file__).resolve().parent.parent
SEARCH_DECK = ROOT / "benches" / "search.sp"
WAKE_DECK = ROOT / "benches" / "wake.sp"
WAVE_FILE = "wake_tran.txt"
LOG_FILE = "wake.log"

SIGNALS = {"clk": "v(clk)"}
SIGNALS |= {f"dout{column}": f"v(dout{column})" for column in range(16)}
SIGNALS |= {"ready": "v(ready)", "cal_err": "v(cal_err)"}
SIGNALS |= {f"code_{group}{bit}": f"v(code_{group}{bit})" for group in "ab" for bit in range(3)}
SIGNALS |= {"wake": "v(wake_rx)", "pwr_on": "v(pwr_on)", "vdd": "v(vdd)", "vddp": "v(vddp)",
            "ivddh": "i(vvddh)"}
SIGNALS |= {f"qcal{column}": f"v(qcal{column})" for column in range(16)}

FAILED_CYCLES = 99
REPLICA_WORDS = (0x5555, 0xAAAA)
CODE_SAMPLE_NS = 500
EDGE_WINDOW_NS = 50

# Every node without an .ic starts at 0 V under uic, so the periphery charges
# up in the first cycle. The rail figures leave out the time before the first
# clock edge.
SETTLE_NS = 1000

# ------------------------------------------------------------------------------
# Deck marks
# ------------------------------------------------------------------------------

def deck_marks(deck):
    """Return (step_ns, readback, (sleep_ns, sleep_word)) from the deck."""
    deck = Path(deck)
    readback = deck_cycles(deck)
    if any(kind != "read" for _, kind, _ in readback):
        raise MeasureError(f"{deck}: the read-back holds a cycle that is not a read")
    step = sleep = None
    for number, line in enumerate(deck.read_text().splitlines(), 1):
        fields = line.split()
        try:
            if fields[:2] == ["*@", "step"] and len(fields) == 3:
                step = float(fields[2])
            elif fields[:2] == ["*@", "sleep"] and len(fields) == 4:
                sleep = (float(fields[2]), int(fields[3], 16))
            elif fields[:2] in (["*@", "step"], ["*@", "sleep"]):
                raise ValueError
        except ValueError:
            raise MeasureError(f"{deck}:{number}: garbled mark: {line.strip()!r}") from None
    if step is None:
        raise MeasureError(f"{deck}: no '*@ step' line")
    if sleep is None:
        raise MeasureError(f"{deck}: no '*@ sleep' line")
    if not step < readback[0][0] < sleep[0]:
        raise MeasureError(f"{deck}: the marks are out of order")
    return step, readback, sleep


# ------------------------------------------------------------------------------
# Kept data
# ------------------------------------------------------------------------------

SAMPLES = {1: "after READY", 2: "at the end of the run"}
REPLICA_CELL = re.compile(r"xcr_\d+")
IC_NODE = re.compile(r"v\((x\w+)\.(qb?)\)\s*=\s*(\S+)", re.IGNORECASE)
SAMPLE_LINE = re.compile(r"\s*(qb?)(\d)_(x\w+)\s*=\s*(\S+)")


def sample_name(node, sample, cell):
    return f"{node}{sample}_{cell.lower()}"


def start_pattern(deck):
    """Stored bit of every cell that the deck starts with, from its .ic
    lines, the replica row left out."""
    deck = Path(deck)
    if not deck.is_file():
        raise MeasureError(f"{deck}: no such file")
    levels = {}
    for line in deck.read_text().splitlines():
        if not line.lower().startswith(".ic "):
            continue
        for cell, node, value in IC_NODE.findall(line):
            levels.setdefault(cell.lower(), {})[node.lower()] = value != "0"
    pattern = {}
    for cell, nodes in levels.items():
        if REPLICA_CELL.fullmatch(cell):
            continue
        if set(nodes) != {"q", "qb"} or nodes["q"] == nodes["qb"]:
            raise MeasureError(f"{deck}: cell {cell} does not start with one of q and qb low")
        pattern[cell] = int(nodes["q"])
    if not pattern:
        raise MeasureError(f"{deck}: no cell starts with an .ic on q and qb")
    return pattern


def storage_samples(log):
    """{cell: {(node, sample): volts}} from the .meas results in the log."""
    log = Path(log)
    if not log.is_file():
        raise MeasureError(f"{log}: no such file")
    samples = {}
    for line in log.read_text(errors="replace").splitlines():
        match = SAMPLE_LINE.match(line)
        if not match:
            continue
        node, sample, cell, value = match.groups()
        try:
            volts = float(value)
        except ValueError:
            raise MeasureError(f"{log}: garbled sample {line.strip()!r}") from None
        # ngspice prints the .meas block again when the .control section ends
        found = samples.setdefault(cell.lower(), {})
        key = (node, int(sample))
        if found.setdefault(key, volts) != volts:
            raise MeasureError(f"{log}: two values of {sample_name(node, sample, cell)}")
    return samples


def changed_cells(pattern, samples, vdd):
    """(cell, sample, q, qb) for each cell that lost its bit, at its first
    failing sample."""
    extra = sorted(set(samples) - set(pattern))
    if extra:
        raise MeasureError(f"storage samples of cells that the deck does not start: {extra[0]}")
    changed = []
    for cell, bit in pattern.items():
        found = samples.get(cell, {})
        for sample in SAMPLES:
            if ("q", sample) not in found or ("qb", sample) not in found:
                raise MeasureError(f"no storage sample {sample} of cell {cell}")
            q, qb = found[("q", sample)], found[("qb", sample)]
            held = (q - qb) if bit else (qb - q)
            if held < vdd / 2:
                changed.append((cell, sample, q, qb))
                break
    return changed


# ------------------------------------------------------------------------------
# Waveform figures
# ------------------------------------------------------------------------------

def first_rise(table, name, level, start_ns):
    found = crossings(table, name, level, start_ns, table["time"][-1], direction=1)
    return found[0] if found else None


def extreme(table, name, start_ns, stop_ns, pick):
    time = table["time"]
    inside = (time >= start_ns) & (time <= stop_ns)
    if not np.any(inside):
        raise MeasureError(f"no {name} sample between {start_ns:.0f} and {stop_ns:.0f} ns")
    return float(pick(table[name][inside]))


def code_at(table, group, time_ns, vddh):
    return sum(int(value_at(table, f"code_{group}{bit}", time_ns) > vddh / 2) << bit
               for bit in range(3))


def wrong_bits(table, edge, want, vdd):
    got = word_at(table, edge + SAMPLE_NS, vdd / 2)
    return bin(got ^ want).count("1"), got


def analyse(table, marks, vdd, vddh, checked, changed):
    """Figures of one wake-up run, before the check against the search.
    checked counts the cells sampled, changed lists those that lost their bit."""
    step, readback, (sleep_edge, sleep_word) = marks
    end = table["time"][-1]
    if end < sleep_edge + SAMPLE_NS:
        raise MeasureError(f"the run ends at {end:.0f} ns, before the last sample")

    result = {"step_ns": step, "notes": []}
    edges = crossings(table, "clk", vddh / 2, step, end, direction=1)
    first_read = readback[0][0]
    ready = first_rise(table, "ready", vddh / 2, step)
    wake = first_rise(table, "wake", vddh / 2, table["time"][0])
    if wake is None:
        raise MeasureError("WAKE never rose")
    result["ready_ns"] = ready
    if ready is not None and ready <= first_read + EDGE_WINDOW_NS:
        result["cycles"] = sum(1 for edge in edges if edge <= ready)
        stop = ready
    else:
        result["cycles"] = sum(1 for edge in edges if edge <= first_read + EDGE_WINDOW_NS) + 1
        result["notes"].append(f"READY had not risen by the first read at {first_read:.0f} ns")
        stop = first_read
    if ready is not None:
        sample = ready + CODE_SAMPLE_NS
        result["code_a"] = code_at(table, "a", sample, vddh)
        result["code_b"] = code_at(table, "b", sample, vddh)
        result["cal_err"] = int(value_at(table, "cal_err", sample) > vddh / 2)

    result["checked"] = checked
    for cell, sample, q, qb in changed:
        result["notes"].append(f"cell {cell} lost its bit {SAMPLES[sample]}: "
                               f"q {q:.3f} V, qb {qb:.3f} V")
    errors = len(changed)
    for edge, _, want in readback:
        wrong, got = wrong_bits(table, edge, want, vdd)
        errors += wrong
        if wrong:
            result["notes"].append(f"read at {edge:.0f} ns: DOUT 0x{got:04x}, expected 0x{want:04x}")
    result["errors"] = errors
    wrong, got = wrong_bits(table, sleep_edge, sleep_word, vdd)
    if wrong:
        result["notes"].append(f"read entering retention at {sleep_edge:.0f} ns: "
                               f"DOUT 0x{got:04x}, expected 0x{sleep_word:04x}")
    result["last_read_errors"] = wrong
    falls = crossings(table, "pwr_on", vddh / 2, sleep_edge - EDGE_WINDOW_NS, end, direction=-1)
    result["switch_off_ns"] = falls[0] if falls else None

    # DOUT and QCAL in retention, up to the edge that takes WAKE, and DOUT in calibration
    if not crossings(table, "vddp", vdd / 2, SETTLE_NS, end, direction=1):
        raise MeasureError("VDDP never rose through VDD/2 after the first microsecond")
    taken = crossings(table, "clk", vddh / 2, wake, end, direction=1)
    if not taken:
        raise MeasureError(f"no clock edge after WAKE rose at {wake:.0f} ns")
    for name in ("dout", "qcal"):
        result[f"{name}_retention_mv"] = max(extreme(table, f"{name}{column}", SETTLE_NS, taken[0], np.max)
                                             for column in range(16)) * 1e3
    calibration = [edge for edge in edges if ready is not None and edge < ready]
    result["cal_words"] = [word_at(table, edge + SAMPLE_NS, vdd / 2) for edge in calibration]
    result["dout_cal_reads"] = sum(word in REPLICA_WORDS for word in result["cal_words"])

    result["vdd_min_mv"] = extreme(table, "vdd", wake, stop, np.min) * 1e3
    result["vddp_max_mv"] = extreme(table, "vddp", SETTLE_NS, end, np.max) * 1e3
    # A source's current is positive into its + node, so a supply's is negative
    result["vddh_peak_ua"] = -extreme(table, "ivddh", SETTLE_NS, end, np.min) * 1e6
    return result


def judge(result, search_code):
    """The cycles figure, and the reasons why it stands at FAILED_CYCLES."""
    if result["ready_ns"] is None:
        return result["cycles"], []
    reasons = []
    if result["cal_err"]:
        reasons.append("CAL_ERR was high at READY")
    for group in ("a", "b"):
        if result[f"code_{group}"] != search_code:
            reasons.append(f"CODE_{group.upper()} was {result[f'code_{group}']} at READY, "
                           f"and the search chose {search_code}")
    return (FAILED_CYCLES if reasons else result["cycles"]), reasons


def report(result, search_code, search_note):
    cycles, reasons = judge(result, search_code)
    lines = [f"* {search_note}"]
    if result["ready_ns"] is not None:
        lines.append(f"* READY rose at {result['ready_ns']:.1f} ns, {result['cycles'] - 1} edges "
                     f"after the one that starts the rail step at {result['step_ns']:.0f} ns")
    if result["switch_off_ns"] is not None:
        lines.append(f"* PWR_ON fell at {result['switch_off_ns']:.1f} ns")
    lines.append(f"* storage nodes of {result['checked']} cells sampled {SAMPLES[1]} "
                 f"and {SAMPLES[2]}")
    lines += [f"* {note}" for note in result["notes"]]
    lines += [f"* cycles not counted: {reason}" for reason in reasons]
    lines.append(f"cycles = {cycles}")
    lines.append(f"errors = {result['errors']}")
    lines.append(f"last_read_errors = {result['last_read_errors']}")
    if result["cal_words"]:
        lines.append("* DOUT after each edge up to READY: "
                     + " ".join(f"0x{word:04x}" for word in result["cal_words"]))
    lines.append(f"dout_retention_mv = {result['dout_retention_mv']:.4g}")
    lines.append(f"qcal_retention_mv = {result['qcal_retention_mv']:.4g}")
    lines.append(f"dout_cal_reads = {result['dout_cal_reads']}")
    lines.append(f"vdd_min_mv = {result['vdd_min_mv']:.2f}")
    lines.append(f"vddp_max_mv = {result['vddp_max_mv']:.2f}")
    lines.append(f"vddh_peak_ua = {result['vddh_peak_ua']:.2f}")
    if result["ready_ns"] is not None:
        lines.append(f"code_a = {result['code_a']}")
        lines.append(f"code_b = {result['code_b']}")
        lines.append(f"cal_err = {result['cal_err']}")
    lines.append(f"search_code = {search_code}")
    return lines


def measure(folder, vdd, vddh, deck=WAKE_DECK):
    marks = deck_marks(deck)
    pattern = start_pattern(deck)
    changed = changed_cells(pattern, storage_samples(Path(folder) / LOG_FILE), vdd)
    table = read_table(Path(folder) / WAVE_FILE, list(SIGNALS))
    return analyse(table, marks, vdd, vddh, len(pattern), changed)


# ------------------------------------------------------------------------------
# Decks and runs
# ------------------------------------------------------------------------------

ERROR = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
    r"interrupted due to error|Timestep too small|no such command|"
    r"is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
    r"Message: .*(failed to|cannot open|mismatched)|^Too (few|many) parameters for subcircuit|"
    r"^Warning ?: IC on non-existent node|^Warning from checkvalid|^Warning: (upper|lower) limit")


def env_path(name):
    if name not in os.environ:
        raise MeasureError(f"{name} is not set")
    path = Path(os.environ[name])
    if not path.is_file():
        raise MeasureError(f"{name}: {path} is not a file")
    return path


def resolve_root(text, root, folder):
    """Put the project root in place of $ROOT, and link each d_cosim image
    into the run folder, because ngspice lowers the case of a sim_args path."""
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", lambda _: str(root), text)
    links = {}

    def link(match):
        target = Path(match[1])
        if not target.is_file():
            raise MeasureError(f"{target}: no such file (run tools/build_cosim.sh build/cosim)")
        name = links.setdefault(target, f"cosim{len(links)}.vvp")
        place = Path(folder) / name
        place.parent.mkdir(parents=True, exist_ok=True)
        place.unlink(missing_ok=True)
        place.symlink_to(target)
        return f'sim_args=["./{name}"]'

    return re.sub(r'sim_args\s*=\s*\[\s*"([^"]+)"\s*\]', link, text)


def compose(source, title, folder, header, netlist, settings=()):
    """The deck's body under its own title, the sign-off header and netlist
    ahead of it, and any settings as .param lines after it."""
    source = Path(source)
    if not source.is_file():
        raise MeasureError(f"{source}: no such file")
    lines = source.read_text().splitlines()
    while lines and lines[-1].strip().lower() in ("", ".end"):
        lines.pop()
    body = resolve_root("\n".join(lines[1:]), ROOT, folder)
    extra = [f".param {name}={value}" for name, value in settings]
    return "\n".join([title, f'.include "{header}"', f'.include "{netlist}"', body, *extra, ".end", ""])


def log_errors(text):
    return [line.strip()[:200] for line in text.splitlines() if ERROR.search(line)]


def run_ngspice(folder, name, text):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    try:
        with log.open("w") as output:
            done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=output,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise MeasureError("ngspice is not installed") from None
    errors = log_errors(log.read_text(errors="replace"))
    if errors or done.returncode != 0:
        cause = errors[0] if errors else f"exit code {done.returncode}"
        raise MeasureError(f"ngspice failed on {deck}: {cause}")


def search_note(lines, code):
    passing = next((line.split("=")[1].strip() for line in lines if line.startswith("passing_set =")), "?")
    return f"trim search: passing set {passing}, code {code}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wake-up bench after the trim search")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="change a parameter of the wake deck")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        settings = []
        for item in args.set:
            name, _, value = item.partition("=")
            if not re.fullmatch(r"[a-z_]\w*", name) or not value:
                raise MeasureError(f"--set {item!r}: expected NAME=VALUE")
            settings.append((name, value))
        folder = Path(os.environ.get("SIGNOFF_DIR", ""))
        if not os.environ.get("SIGNOFF_DIR") or not folder.is_dir():
            raise MeasureError("SIGNOFF_DIR is not set to a folder")
        header, netlist = env_path("SIGNOFF_HEADER"), env_path("SIGNOFF_NETLIST")
        vdd, vddh = env_float("SIGNOFF_VDD"), env_float("SIGNOFF_VDDH")
        corner = os.environ.get("SIGNOFF_CORNER", "?")

        search_folder = folder / "search"
        search_deck = compose(SEARCH_DECK, f"Etaram trim search at {corner}", search_folder,
                              header, netlist)
        run_ngspice(search_folder, "search", search_deck)
        search_lines, code = margin.search(search_folder, vddh, SEARCH_DECK)

        wake_folder = folder / "wake"
        wake_deck = compose(WAKE_DECK, f"Etaram wake-up at {corner}", wake_folder,
                            header, netlist, settings)
        run_ngspice(wake_folder, "wake", wake_deck)
        result = measure(wake_folder, vdd, vddh)
    except (MeasureError, OSError) as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(result, code, search_note(search_lines, code))))
    return 0


if __name__ == "__main__":
    sys.exit(main())
