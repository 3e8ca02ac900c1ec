# ==============================================================================
# top.py                    the delivered top level writes and reads a word
# ==============================================================================
"""The top bench: benches/top.sp includes cells/etaram.spice as delivered,
with the delivered decoder, writes a word to rows 0 and 127 and reads both
back. It prints the wrong bits of the reads and the access time of the
second read, as the array bench measures them.

    python3 -m measure.top        (run by signoff, which sets SIGNOFF_*)
"""

import sys

from measure import access, simulate
from measure.wave import MeasureError, env_float

DECK = simulate.ROOT / "benches" / "top.sp"
WAVES = "top_tran.txt"


def main():
    try:
        header, netlist, folder = simulate.signoff_inputs()
        vdd, vddh = env_float("SIGNOFF_VDD"), env_float("SIGNOFF_VDDH")
        deck = simulate.compose(DECK, folder / "top", header, netlist)
        simulate.run(deck, [WAVES])
        errors, delay, failures, vgnd = access.measure(deck.parent, DECK, vdd, vddh, WAVES)
    except MeasureError as error:
        print(f"top: {error}", file=sys.stderr)
        return 1
    print("\n".join(access.report(errors, delay, failures, vgnd)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
