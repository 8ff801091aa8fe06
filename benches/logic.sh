#!/usr/bin/env bash
# logic bench: closed-loop cases around the model, then the reset test on the RTL and its netlist
set -uo pipefail
python3 tests/logic/run_logic.py > "$SIGNOFF_DIR/logic.log" 2>&1
code=$?
# exit 1 means failed cases, which the rows judge; anything else is a bench that could not run
if [ $code -gt 1 ] || ! grep -qE '^failures = ' "$SIGNOFF_DIR/logic.log"; then
  echo "logic bench could not run, see $SIGNOFF_DIR/logic.log" >&2
  exit 1
fi
grep -E '^(cases|failures) = ' "$SIGNOFF_DIR/logic.log"
python3 tests/logic/run_reset.py > "$SIGNOFF_DIR/reset.log" 2>&1
if ! grep -qE '^unknown_outputs = ' "$SIGNOFF_DIR/reset.log"; then
  echo "reset test could not run, see $SIGNOFF_DIR/reset.log" >&2
  exit 1
fi
grep -E '^unknown_outputs = ' "$SIGNOFF_DIR/reset.log"
