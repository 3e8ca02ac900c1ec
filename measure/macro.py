# ==============================================================================
# macro.py                  whole-macro leakage and power from three decks
# ==============================================================================
"""Retention leakage and active power of the whole macro.

A deck of the whole macro needs about 16 GB in ngspice with the kit's
per-instance device models, so three decks that hold every device once are
run one after another: the periphery with rows 0 to 15, the replica row and
column 0 (leakage_core.sp or power_core.sp), the 111 idle row drivers
(idle_rows.sp), and one of the seven equal slices of idle cells
(idle_cells.sp), counted seven times. Every rail counts as its power; for
leakage that power is divided by the retention voltage and by 2048 bits. A
rail whose net current flows back into its source (the dead VDDP domain
still settling) counts as zero, not as a credit.

    python3 -m measure.macro leakage
    python3 -m measure.macro power
"""

import sys

from measure import simulate
from measure.wave import MeasureError, env_float

BENCHES = simulate.ROOT / "benches"
SLICES = 7
BITS = 2048
SUPPLY_LINE = ".param vbl=0 vp=0 vsup={vdd}"
CELL_RESULTS = ["i_vdd", "i_bl", "i_rbl", "i_vddp"]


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


def run_deck(name, folder, header, netlist, results, replace=None):
    deck = simulate.compose(BENCHES / name, folder / name.removesuffix(".sp"), header, netlist,
                            replace=replace)
    log = simulate.run(deck, [])
    return simulate.measures(log, results)


def drawn(results):
    """Current drawn from each source: ngspice gives the current into its
    positive end, so a source that feeds the circuit reads negative."""
    return {name: -value if name.startswith(("i_", "q_")) else value
            for name, value in results.items()}


def slice_current(cells):
    return cells["i_vdd"] + cells["i_bl"] + cells["i_rbl"] + cells["i_vddp"]


def leakage(header, netlist, folder, vret, vddh):
    core = drawn(run_deck("leakage_core.sp", folder, header, netlist,
                          ["i_vdd", "i_vddh", "v_vddp", "v_rbl"]))
    rows = drawn(run_deck("idle_rows.sp", folder, header, netlist, ["i_vdd", "i_vddh"]))
    bias = f".param vbl={core['v_rbl']:.6g} vp={core['v_vddp']:.6g} vsup={{vret}}"
    cells = drawn(run_deck("idle_cells.sp", folder, header, netlist, CELL_RESULTS,
                           replace={SUPPLY_LINE: bias}))
    vdd_current = core["i_vdd"] + SLICES * slice_current(cells)
    vdd_current += rows["i_vdd"]
    vddh_current = core["i_vddh"] + rows["i_vddh"]
    # a rail that takes current back is not credited
    per_bit = (max(0.0, vret * vdd_current) + max(0.0, vddh * vddh_current)) / vret / BITS
    return [
        f"leak_core_vdd_na = {core['i_vdd'] * 1e9:.4f}",
        f"leak_core_vddh_na = {core['i_vddh'] * 1e9:.4f}",
        f"leak_rows_vddh_na = {rows['i_vddh'] * 1e9:.4f}",
        f"leak_cells_vdd_na = {SLICES * slice_current(cells) * 1e9:.4f}",
        f"leak_vdd_na = {vdd_current * 1e9:.4f}",
        f"leak_vddh_na = {vddh_current * 1e9:.4f}",
        f"vddp_retention_mv = {core['v_vddp'] * 1e3:.2f}",
        f"leak_pa_per_bit = {per_bit * 1e12:.3f}",
    ]


def power(header, netlist, folder, vdd, vddh):
    core = drawn(run_deck("power_core.sp", folder, header, netlist, ["q_vdd", "q_vddh"]))
    window = deck_window(BENCHES / "power_core.sp")
    rows = drawn(run_deck("idle_rows.sp", folder, header, netlist, ["i_vdd", "i_vddh"]))
    bias = f".param vbl={vdd:.6g} vp={vdd:.6g} vsup={{vdd}}"
    cells = drawn(run_deck("idle_cells.sp", folder, header, netlist, CELL_RESULTS,
                           replace={SUPPLY_LINE: bias}))
    p_vdd = vdd * core["q_vdd"] / window
    p_vddh = vddh * core["q_vddh"] / window
    idle = vddh * rows["i_vddh"] + vdd * rows["i_vdd"] + vdd * SLICES * slice_current(cells)
    total = p_vdd + p_vddh + idle
    return [
        f"power_vdd_uw = {p_vdd * 1e6:.4f}",
        f"power_vddh_uw = {p_vddh * 1e6:.4f}",
        f"power_idle_uw = {idle * 1e6:.4f}",
        f"power_uw = {total * 1e6:.4f}",
    ]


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
