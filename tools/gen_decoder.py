#!/usr/bin/env python3
# ==============================================================================
# gen_decoder.py                 Writes the 129-row decoder netlist
# ==============================================================================

import argparse
import pathlib

ROWS = 128

# Wire of every line that runs the height of the decoder: 129 rows at the
# drawn tile's 1.72 um pitch, about 222 um of metal 2 at 0.15 fF/um.
LINE_WIRE_FF = 33


def wrapped(words, first):
    lines = []
    line = first
    for word in words:
        if len(line) + len(word) + 1 > 78:
            lines.append(line)
            line = "+"
        line += " " + word
    lines.append(line)
    return lines


def ports():
    """Ports of etaram_decoder, in order: the rails first, because ngspice
    takes a node from the 100th on of an instance line as the corner's
    .param of the same name (vddh) and so cuts it from its net
    (doc/failures.rst, note 28)."""
    names = ["VDDH", "VSS"]
    names += [f"A{bit}" for bit in range(7)]
    names += ["RWLEN", "WWLEN", "RWLEN_R", "WWLEN_R"]
    names += [f"RWL{row}" for row in range(ROWS)]
    names += [f"WWL{row}" for row in range(ROWS)]
    names += ["RWLR", "WWLR"]
    return names


def netlist():
    ports_ = ports()

    rule = "* " + "=" * 78
    lines = [
        rule,
        "* etaram_decoder.spice           Row decoder, 128 rows and replica",
        rule,
        "* Written by tools/gen_decoder.py. Edit the script, not this file.",
        "",
    ]
    lines += wrapped(ports_, ".subckt etaram_decoder")
    lines += ["", "* Predecoders"]
    lines.append("XPREDECA A0 A1 pa0 pa1 pa2 pa3 VDDH VSS etaram_predec2")
    lines.append("XPREDECB A2 A3 pb0 pb1 pb2 pb3 VDDH VSS etaram_predec2")
    lines.append("XPREDECC A4 A5 A6 pc0 pc1 pc2 pc3 pc4 pc5 pc6 pc7 VDDH VSS etaram_predec3")

    lines += [
        "",
        "* Line wire: each line runs about 222 um of metal 2 past 129 rows at the",
        f"* drawn tile's 1.72 um pitch, {LINE_WIRE_FF} fF at 0.15 fF/um. RWLEN and WWLEN",
        "* come from the control block's sky130_fd_sc_hd__buf_8 and run to the",
        "* rows' enable gates with no buffer of their own here.",
    ]
    nets = [f"pa{k}" for k in range(4)] + [f"pb{k}" for k in range(4)]
    nets += [f"pc{k}" for k in range(8)] + ["RWLEN", "WWLEN"]
    for net in nets:
        lines.append(f"CW_{net} {net} VSS {LINE_WIRE_FF}f")

    lines += ["", "* Rows"]
    for row in range(ROWS):
        line_a = f"pa{row % 4}"
        line_b = f"pb{(row >> 2) % 4}"
        line_c = f"pc{row >> 4}"
        lines.append(f"XROW{row} {line_a} {line_b} {line_c} RWLEN WWLEN "
                     f"RWL{row} WWL{row} VDDH VSS etaram_rowdrv")

    lines += ["", "* Replica row, always selected"]
    lines.append("XREPLICA VDDH VDDH VDDH RWLEN_R WWLEN_R RWLR WWLR VDDH VSS etaram_rowdrv")
    lines += ["", ".ends etaram_decoder", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Write the etaram_decoder netlist")
    root = pathlib.Path(__file__).resolve().parent.parent
    parser.add_argument("--output", type=pathlib.Path,
                        default=root / "cells" / "etaram_decoder.spice")
    arguments = parser.parse_args()
    arguments.output.write_text(netlist())


if __name__ == "__main__":
    main()
