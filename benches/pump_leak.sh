#!/usr/bin/env bash
set -euo pipefail
root=$(pwd)
deck="$SIGNOFF_DIR/pump_leak_schematic.spice"
{
    echo "pump_leak on the schematic core"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $root/circuits/rectifier.spice"
    echo ".include $root/circuits/storage.spice"
    echo ".include $root/benches/field.spice"
    echo ".include $root/benches/reader.spice"
    sed -e '1d' -e '/^\.include /d' "$root/benches/pump_leak.spice"
} > "$deck"
cd "$SIGNOFF_DIR"
if ! ngspice -b "$deck" > pump_leak_ngspice.log 2>&1 || grep -qiE "^error|fatal|aborted|no such vector" pump_leak_ngspice.log; then
    tail -20 pump_leak_ngspice.log >&2
    exit 1
fi
[ -s pump_leak.dat ] || { echo "pump_leak.dat not written" >&2; exit 1; }
cd "$root"
python3 -m circlet pump_leak "$SIGNOFF_DIR/pump_leak.dat"
if grep -q "extracted" "$SIGNOFF_NETLIST"; then given="the extracted core"; else given="the schematic core"; fi
echo "note: reverse_pct comes from the schematic circuits/rectifier.spice (device currents); this run's netlist held $given"
