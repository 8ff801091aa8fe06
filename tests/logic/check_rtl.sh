#!/usr/bin/env bash
# RTL checks of dabtap_ctrl: Yosys (read_slang, synth, check), Icarus compile, Verilator lint
set -euo pipefail
cd "$(dirname "$0")/../.."

sources=(rtl/*.sv)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

yosys -q -l "$work/yosys.log" -p "read_slang ${sources[*]}; synth -top dabtap_ctrl; check -assert" >/dev/null
echo "yosys: read_slang and synth -top dabtap_ctrl passed"

# Icarus only warns, so any message counts as a failure
iverilog -g2012 -Wall -s dabtap_ctrl -o "$work/dabtap_ctrl.vvp" "${sources[@]}" 2>"$work/iverilog.log"
if [ -s "$work/iverilog.log" ]; then
    cat "$work/iverilog.log"
    echo "iverilog: warnings"
    exit 1
fi
echo "iverilog: -g2012 -Wall clean"

verilator --lint-only -Wall --top-module dabtap_ctrl "${sources[@]}"
echo "verilator: --lint-only -Wall clean"
