#!/usr/bin/env bash
# ============================================================================
# run.sh   compile and run one Icarus testbench, check its figure
# ============================================================================
# usage: tb/run.sh TOP FIGURE SOURCE...
set -euo pipefail

top=$1
figure=$2
shift 2
work=${SIGNOFF_DIR:-build/tb/$top}
mkdir -p "$work"

iverilog -g2012 -Wall -s "$top" -o "$work/$top.vvp" "$@"
vvp -n "$work/$top.vvp" | tee "$work/$top.log"

# a $fatal or a lost figure must not read as a pass
if ! grep -Eq "^$figure = [0-9]+$" "$work/$top.log"; then
    echo "$top: no '$figure = N' line" >&2
    exit 1
fi
