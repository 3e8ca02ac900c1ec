# ==============================================================================
# simulate.py               deck composition and ngspice runs for commands
# ==============================================================================

import os
import resource
import shutil
import subprocess
from pathlib import Path

from measure.wave import MeasureError

ROOT = Path(__file__).resolve().parent.parent


def signoff_inputs():
    """Header and netlist paths that signoff gives a command bench."""
    paths = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        value = os.environ.get(name)
        if not value:
            raise MeasureError(f"{name} is not set; run this through signoff")
        paths.append(Path(value))
    for path in paths[:2]:
        if not path.is_file():
            raise MeasureError(f"{path}: no such file")
    return paths


def compose(bench, folder, header, netlist, replace=None):
    """Write FOLDER/run.sp: a title, the header and netlist, then the bench
    body without its own title line. replace maps exact lines to new ones."""
    bench = Path(bench)
    if not bench.is_file():
        raise MeasureError(f"{bench}: no such file")
    body = bench.read_text().splitlines()[1:]
    for old, new in (replace or {}).items():
        if old not in body:
            raise MeasureError(f"{bench}: no line {old!r} to replace")
        body[body.index(old)] = new
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    text = [f"* {bench.stem} run by a command bench",
            f".include {header}", f".include {netlist}"]
    text += [line.replace("$ROOT", str(ROOT)) for line in body]
    deck.write_text("\n".join(text) + "\n")
    return deck


def run(deck, outputs):
    """Run ngspice on a deck in its folder; every name in outputs must exist
    afterwards, and the log must hold no error."""
    if shutil.which("ngspice") is None:
        raise MeasureError("ngspice is not installed")
    deck = Path(deck)
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                                stdout=handle, stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if line.lstrip().lower().startswith("error")]
    if status != 0 or errors:
        first = errors[0] if errors else f"exit {status}"
        raise MeasureError(f"ngspice failed on {deck}: {first}; see {log}")
    for name in outputs:
        if not (deck.parent / name).is_file():
            raise MeasureError(f"ngspice wrote no {name} in {deck.parent}; see {log}")
    return log


def measures(log, names):
    """The .meas results that ngspice printed, as floats."""
    found = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        parts = line.split("=")
        if len(parts) < 2:
            continue
        name = parts[0].strip().lower()
        if name in names and name not in found:
            try:
                found[name] = float(parts[1].split()[0])
            except (ValueError, IndexError):
                raise MeasureError(f"{log}: garbled measure line {line.strip()!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{log}: no result for {', '.join(missing)}")
    return found


def tool_cpu_line():
    """The CPU time of every tool that this process has run and waited for,
    as a comment line that tools/cpu_minutes.py reads."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return f"* CPU time of the tools that this command ran: {(usage.ru_utime + usage.ru_stime) / 60:.3f} min"
