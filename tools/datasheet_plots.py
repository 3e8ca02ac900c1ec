#!/usr/bin/env python3
# ==============================================================================
# datasheet_plots.py        Datasheet plots from a sign-off run's outputs
# ==============================================================================
"""Draws the datasheet's plots into doc/ from the run folders that
`signoff run` leaves under build/signoff/etaram/spec. Every point is read
from a bench's own output; a missing file or figure stops the script.

    python3 tools/datasheet_plots.py build/signoff/etaram
"""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ff_hot", "fs_cold", "sf_hot"]
WAKE_SIGNALS = (["clk"] + [f"dout{column}" for column in range(16)] + ["ready", "cal_err"]
                + [f"code_{group}{bit}" for group in "ab" for bit in range(3)]
                + ["wake", "pwr_on", "vdd", "vddp", "ivddh"])


class PlotError(Exception):
    pass


# ------------------------------------------------------------------------------
# Bench outputs
# ------------------------------------------------------------------------------

def run_folder(spec, bench, run):
    folder = Path(spec) / bench / run
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such run folder")
    return folder


def figure(folder, name):
    """The last 'name = number' line that a run's logs printed."""
    pattern = re.compile(rf"^{re.escape(name)} = (-?[0-9.eE+-]+)\s*$", re.M)
    found = []
    for log in sorted(Path(folder).rglob("*.log")):
        found += pattern.findall(log.read_text(errors="replace"))
    if not found:
        raise PlotError(f"{folder}: no figure {name}")
    return float(found[-1])


def columns(path, count):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < count:
        raise PlotError(f"{path}: expected {count} columns")
    return data


def save(figure_, name, out):
    path = Path(out) / name
    figure_.tight_layout()
    figure_.savefig(path, dpi=90)
    plt.close(figure_)
    print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def access_plot(spec, out):
    read = [figure(run_folder(spec, "function", corner), "access_ns") for corner in CORNERS]
    path = [figure(run_folder(spec, "model", corner), "access_path_ns") for corner in CORNERS]
    model = [figure(run_folder(spec, "model", corner), "access_model_ns") for corner in CORNERS]
    place = np.arange(len(CORNERS))
    fig, axes = plt.subplots(figsize=(6.4, 3.4))
    axes.bar(place - 0.27, read, 0.27, label="read_access, function bench")
    axes.bar(place, path, 0.27, label="read path, reltol 1e-4")
    axes.bar(place + 0.27, model, 0.27, label="real-number model")
    axes.set_xticks(place, CORNERS)
    axes.set_ylabel("access time (ns)")
    axes.set_title("Read access at each corner, drawn core extracted")
    axes.legend(fontsize=8)
    save(fig, "plot_access.png", out)


def margin_plot(spec, out):
    fig, axes = plt.subplots(figsize=(6.4, 3.4))
    for index, corner in enumerate(CORNERS):
        folder = run_folder(spec, "margin", corner)
        code = int(figure(folder, "code"))
        high = figure(folder, "bitline_high_mv")
        low = figure(folder, "bitline_low_mv")
        trips = [figure(folder, f"trip{buffer}_code{code}_mv") for buffer in (0, 1)]
        axes.plot([index, index], [low, high], color="0.6", linewidth=6, solid_capstyle="butt")
        axes.plot([index - 0.2, index + 0.2], [trips[0]] * 2, color="C3")
        axes.plot([index - 0.2, index + 0.2], [trips[1]] * 2, color="C3", linestyle="--")
        axes.annotate(f"{figure(folder, 'margin_mv'):.0f} mV", (index + 0.22, trips[0]), fontsize=8)
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylabel("bitline at the strobe (mV)")
    axes.set_title("Bitline swing (grey), trip points of columns 0 and 1 (red)")
    save(fig, "plot_margin.png", out)


def vgnd_plot(spec, out, sweep_corner):
    fig, (by_code, by_supply) = plt.subplots(1, 2, figsize=(8.4, 3.4))
    for corner in CORNERS:
        folder = run_folder(spec, "margin", corner)
        by_code.plot(range(8), [figure(folder, f"vgnd_code{code}_mv") for code in range(8)],
                     marker="o", markersize=3, label=corner)
    by_code.set_xlabel("trim code")
    by_code.set_ylabel("VGND at the strobe (mV)")
    by_code.set_title("Margin bench, 0.55 to 0.65 V", fontsize=9)
    by_code.legend(fontsize=7)

    path = run_folder(spec, "model", sweep_corner) / "vgnd_sweep.csv"
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    with open(path) as handle:
        rows = [row for row in csv.DictReader(handle) if row["code"] == "0"]
    if not rows:
        raise PlotError(f"{path}: no code 0 rows")
    for number, (leakers, bitlines) in enumerate((("128", "high"), ("1024", "high"), ("128", "seven_low"))):
        chosen = sorted((float(row["vdd"]), float(row["vgnd"]) * 1e3, float(row["vgnd_model"]) * 1e3)
                        for row in rows if row["n_leakers"] == leakers and row["bitlines"] == bitlines)
        if not chosen:
            raise PlotError(f"{path}: no rows for {leakers} leakers, bitlines {bitlines}")
        supply, transistors, model = zip(*chosen)
        by_supply.semilogy(supply, transistors, "osx"[number], color=f"C{number}", markersize=5,
                           fillstyle="none",
                           label=f"{leakers} leakers, {bitlines.replace('_', ' ')}")
        by_supply.semilogy(supply, model, "-", color=f"C{number}", linewidth=1)
    by_supply.axhline(10, color="0.5", linewidth=0.8, linestyle=":")
    by_supply.set_xlabel("VDD (V)")
    by_supply.set_ylabel("VGND at code 0 (mV)")
    by_supply.set_title(f"Generator and eight buffers, {sweep_corner}\ntransistors (marks), model (lines)",
                        fontsize=8)
    by_supply.legend(fontsize=7)
    save(fig, "plot_vgnd.png", out)


def butterfly_plot(spec, out, corner):
    folder = run_folder(spec, "snm", corner)
    keep_q = columns(folder / "snm_keep_q.txt", 2)
    keep_qb = columns(folder / "snm_keep_qb.txt", 2)
    fig, axes = plt.subplots(figsize=(3.8, 3.6))
    axes.plot(keep_q[:, 0] * 1e3, keep_q[:, 1] * 1e3, label="QB against Q")
    axes.plot(keep_qb[:, 1] * 1e3, keep_qb[:, 0] * 1e3, label="Q against QB")
    axes.set_xlabel("Q (mV)")
    axes.set_ylabel("QB (mV)")
    axes.set_title(f"Hold butterfly at 0.40 V, {corner}\nSNM {figure(folder, 'hold_snm_mv'):.1f} mV",
                   fontsize=9)
    axes.set_aspect("equal")
    axes.legend(fontsize=7)
    save(fig, "plot_butterfly.png", out)


def retention_plot(spec, out, extra):
    """The leakage bench at tt and ff_hot from the sign-off run, and at tt and
    other temperatures from `make retention` (signoff sim output folders)."""
    points = [(27.0, run_folder(spec, "leakage", "tt"))]
    for folder in extra:
        runs = sorted((Path(folder) / "spec" / "leakage").glob("tt_temp_*"))
        if len(runs) != 1:
            raise PlotError(f"{folder}: expected one leakage run at tt and a temperature")
        points.append((float(runs[0].name.rsplit("_", 1)[1]), runs[0]))
    points.sort()
    temperatures = [temperature for temperature, _ in points]
    totals = [figure(folder, "leak_pa_per_bit") for _, folder in points]
    logic = [figure(folder, "logic_pa_per_bit") for _, folder in points]
    hot = run_folder(spec, "leakage", "ff_hot")
    hot_total, hot_logic = figure(hot, "leak_pa_per_bit"), figure(hot, "logic_pa_per_bit")
    fig, axes = plt.subplots(figsize=(5.6, 3.4))
    axes.semilogy(temperatures, [t - l for t, l in zip(totals, logic)], "o-",
                  label="array and periphery, transistors (tt)")
    axes.semilogy(temperatures, logic, "s--", label="state machine, transistors (tt)")
    axes.semilogy([70], [hot_total - hot_logic], "o", color="C0", fillstyle="none", label="transistors, ff_hot")
    axes.semilogy([70], [hot_logic], "s", color="C1", fillstyle="none",
                  label="state machine, ff_hot")
    axes.axhline(50, color="0.5", linewidth=0.8, linestyle=":")
    axes.axhline(500, color="0.5", linewidth=0.8, linestyle="-.")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("current at 0.40 V per bit (pA)")
    axes.set_title("Retention current", fontsize=9)
    axes.legend(fontsize=7)
    save(fig, "plot_retention.png", out)


def wake_plot(spec, out):
    folder = run_folder(spec, "wake", "tt")
    paths = sorted(folder.rglob("wake_tran.txt"))
    if not paths:
        raise PlotError(f"{folder}: no wake_tran.txt")
    data = columns(paths[0], 1 + len(WAKE_SIGNALS))
    signal = {name: data[:, 1 + index] for index, name in enumerate(WAKE_SIGNALS)}
    time = data[:, 0] * 1e6
    vddh = float(np.max(signal["ready"])) or 1.8
    fig, (rails, logic) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    rails.plot(time, signal["vdd"], label="VDD")
    rails.plot(time, signal["vddp"], label="VDDP")
    rails.set_ylabel("V")
    rails.legend(fontsize=7, loc="lower right")
    rails.set_title("Wake-up at tt: rail step through 100 ohm and 100 pF", fontsize=9)
    logic.plot(time, signal["wake"] / vddh + 2.4, label="WAKE")
    logic.plot(time, signal["pwr_on"] / vddh + 1.2, label="PWR_ON")
    logic.plot(time, signal["ready"] / vddh, label="READY")
    logic.set_yticks([])
    logic.set_xlabel("time (us)")
    logic.legend(fontsize=7, loc="upper left")
    save(fig, "plot_wake.png", out)


def worst_corner(values, row, pick):
    path = Path(values)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    found = []
    for line in path.read_text().splitlines()[1:]:
        cells = line.split(",")
        if cells[0] == row and cells[1] in CORNERS:
            found.append((float(cells[2]), cells[1]))
    if not found:
        raise PlotError(f"{path}: no value of row {row} at a corner")
    return pick(found)[1]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="build/signoff/etaram of a sign-off run")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    parser.add_argument("--sweep-corner", default="fs_cold", help="corner of the VGND supply sweep")
    parser.add_argument("--retention", nargs="*", default=[], help="output folders of make retention")
    args = parser.parse_args(argv)
    spec = Path(args.folder) / "spec"
    try:
        access_plot(spec, args.out)
        margin_plot(spec, args.out)
        vgnd_plot(spec, args.out, args.sweep_corner)
        butterfly_plot(spec, args.out, worst_corner(spec / "values.csv", "hold_snm", min))
        retention_plot(spec, args.out, args.retention)
        wake_plot(spec, args.out)
    except (PlotError, ValueError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
