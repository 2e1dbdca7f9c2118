#!/usr/bin/env bash
# the model's kvco ratio over the control at tt, Q 6, on the extracted tuning network, held to its row's 3;
# a run that prints no ratio fails without naming it. The tuning network is magic's own extraction, since a
# layout fault breaks the match with the schematic that the merged netlist must keep
set -uo pipefail
mkdir -p build
log=build/fault_bands.log
if ! signoff sim -D tune_netlist= signoff/vco.toml bands --corner tt --at qcoil=6 --out build/fault_bands > "$log" 2>&1; then
    echo "model_kvco: the bands run failed, see $log" >&2
    exit 2
fi
ratio=$(sed -n 's/^.*kvco_ratio=\([-+0-9.eE]*\).*$/\1/p' "$log" | head -n 1)
if [ -z "$ratio" ]; then
    echo "model_kvco: no kvco_ratio in $log" >&2
    exit 2
fi
if awk -v x="$ratio" 'BEGIN { exit !(x <= 3) }'; then
    echo "kvco_ratio met: $ratio (at most 3)"
else
    echo "kvco_ratio missed: $ratio (at most 3)"
    exit 1
fi
