#!/usr/bin/env bash
# Whole transmitter at one corner, default codes
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
corner=${1:-typical}
run=$root/build/show/$corner
mkdir -p "$run"

# Assemble the deck with the kit's models and the cell netlists
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run/"
tclsh "$root/tools/corner_header.tcl" "$corner" > "$run/header.spice"
{
    head -n 1 "$root/build/bench/show.sp"
    echo ".include $run/header.spice"
    for netlist in "$root"/build/netlist/*.spice; do echo ".include $netlist"; done
    tail -n +2 "$root/build/bench/show.sp" | sed "s#\.\./\.\./#$root/#"
} > "$run/show.sp"

# Run it and plot the burst
echo "simulating the whole transmitter at $corner (C = 2, F = 128, MW = 10)"
(cd "$run" && PDK=ihp-sg13g2 ngspice -b show.sp > show.log 2>&1) || { tail -n 20 "$run/show.log"; exit 1; }
if grep -q '^Error' "$run/show.log"; then
    grep '^Error' "$run/show.log" | head; exit 1
fi
grep -E '^[a-z_0-9]+ = ' "$run/show.log"
python3 "$root/tools/plot_burst.py" "$run/burst.txt" "$root/build/doorpulse_burst.png"
