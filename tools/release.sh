#!/usr/bin/env bash
# The release run: the default plan's build, our checks at every corner, the weighted reports and the release
# signoff. Each step's output goes to build/release/STEP.txt; the last lines say which failed.
set -uo pipefail
cd "$(dirname "$0")/.."
jobs="${1:-$(nproc)}"
mkdir -p build/release
failed=()
step() {
  local name="$1"; shift
  local start=$(date +%s)
  "$@" > "build/release/$name.txt" 2>&1
  local code=$?
  printf '%-16s %5ss  exit %s  %s\n' "$name" "$(( $(date +%s) - start ))" "$code" "$(tail -n 1 "build/release/$name.txt")"
  [ "$code" -eq 0 ] || failed+=("$name")
}
step build .venv/bin/cellcornerpower build --jobs "$jobs"
step constraint_unseen .venv/bin/python -m checks.constraint_unseen --jobs "$jobs"
step power_unseen .venv/bin/python -m checks.power_unseen --jobs "$jobs"
step kit_power .venv/bin/python -m checks.kit_power --jobs "$jobs"
step cold_leakage .venv/bin/python -m checks.cold_leakage
step mapping .venv/bin/python -m checks.mapping
step timed_paths .venv/bin/python -m checks.timed_paths
step weighted .venv/bin/cellcornerpower weighted --jobs "$jobs"
step signoff signoff run signoff/cellcornerpower.toml
echo "release: ${#failed[@]} steps failed${failed[*]:+: ${failed[*]}}"
