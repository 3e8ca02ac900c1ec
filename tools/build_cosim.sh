#!/usr/bin/env bash
# ==============================================================================
# build_cosim.sh            Compiles etaram_cal for ngspice d_cosim
# ==============================================================================

set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: $0 OUTDIR" >&2
    exit 2
fi

root=$(cd "$(dirname "$0")/.." && pwd)
outdir=$1

if ! command -v iverilog >/dev/null; then
    echo "build_cosim: iverilog not found" >&2
    exit 1
fi

mkdir -p "$outdir"
output="$outdir/etaram_cal_cosim.vvp"
log="$outdir/etaram_cal_cosim.log"
rm -f "$output"

# Warnings are fatal too, because a port that Icarus pads or drops would
# shift every bit of the d_cosim vectors
status=0
iverilog -g2012 -Wall \
    -I "$root/rtl" \
    -s etaram_cal_cosim \
    -o "$output" \
    "$root/rtl/etaram_cal_cosim.sv" \
    "$root/rtl/etaram_cal.sv" >"$log" 2>&1 || status=$?

if [ $status -ne 0 ] || [ -s "$log" ] || [ ! -s "$output" ]; then
    cat "$log" >&2
    echo "build_cosim: compiling etaram_cal_cosim failed (exit $status)" >&2
    rm -f "$output"
    exit 1
fi

echo "build_cosim: wrote $output"
