#!/usr/bin/env bash
# Runs signoff on every configuration in signoff/ and prints the open items and each bench's wall time.
set -uo pipefail
status=0
mkdir -p build
for config in signoff/*.toml; do
  case "$config" in *.limits.toml) continue ;; esac
  name=$(basename "$config" .toml)
  start=$(date +%s)
  signoff run "$config" | tee "build/signoff-$name.log"
  code=${PIPESTATUS[0]}
  echo "signoff run $config: exit $code after $(( $(date +%s) - start )) s"
  python3 scripts/bench_times.py "build/signoff/$name" || true
  [ "$code" -eq 0 ] || status=1
done
echo "open items (signoff/pending):"
grep -v '^\s*#' signoff/pending | grep -v '^\s*$' || true
exit $status
