# ==============================================================================
# function.py               trim search, then the array at the chosen code
# ==============================================================================
"""The function bench: the trim search runs on the margin circuit, and the
array deck then reads and writes with its code on both generators."""

import sys

from measure import access, margin, simulate
from measure.wave import MeasureError, env_float

SEARCH_DECK = simulate.ROOT / "benches" / "search.sp"
ARRAY_DECK = simulate.ROOT / "benches" / "function.sp"
CODE_LINE = ".param code=3"


def main():
    try:
        header, netlist, folder = simulate.signoff_inputs()
        vdd, vddh = env_float("SIGNOFF_VDD"), env_float("SIGNOFF_VDDH")

        search = simulate.compose(SEARCH_DECK, folder / "search", header, netlist)
        simulate.run(search, ["search_tran.txt"])
        lines, code = margin.search(search.parent, vddh, SEARCH_DECK)

        deck = simulate.compose(ARRAY_DECK, folder / "array", header, netlist,
                                replace={CODE_LINE: f".param code={code}"})
        simulate.run(deck, ["array_tran.txt"])
        errors, delay, failures, vgnd = access.measure(deck.parent, ARRAY_DECK, vdd, vddh)
    except MeasureError as error:
        print(f"function: {error}", file=sys.stderr)
        return 1
    for line in lines:
        if line.startswith(("passing_set =", "code =", "cal_err =")):
            print(line)
    print("\n".join(access.report(errors, delay, failures, vgnd)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
