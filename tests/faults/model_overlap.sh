#!/usr/bin/env bash
# the model's least overlap of adjacent codes at tt, Q 6, on the extracted tuning network, held to the
# specification's 20%; a run that prints no overlap fails without naming it
set -uo pipefail
mkdir -p build
log=build/fault_bands.log
if ! signoff sim signoff/vco.toml bands --corner tt --at qcoil=6 --out build/fault_bands > "$log" 2>&1; then
    echo "model_overlap: the bands run failed, see $log" >&2
    exit 2
fi
overlap=$(sed -n 's/^.*overlap_pct=\([-+0-9.eE]*\).*$/\1/p' "$log" | head -n 1)
if [ -z "$overlap" ]; then
    echo "model_overlap: no overlap_pct in $log" >&2
    exit 2
fi
if awk -v x="$overlap" 'BEGIN { exit !(x >= 20) }'; then
    echo "code_overlap met: $overlap% (at least 20)"
else
    echo "code_overlap missed: $overlap% (at least 20)"
    exit 1
fi
