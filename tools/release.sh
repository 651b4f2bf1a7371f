#!/usr/bin/env bash
# The release run: the default plan's build, our checks at every corner that it wrote, the weighted reports and
# the release signoff. Each step's output goes to build/release/STEP.txt; the last line says which failed.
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
  printf '%-18s %5ss  exit %s  %s\n' "$name" "$(( $(date +%s) - start ))" "$code" "$(tail -n 1 "build/release/$name.txt")"
  [ "$code" -eq 0 ] || failed+=("$name")
}
step build .venv/bin/cellcornerpower build --jobs "$jobs"
# the checks read the cells and corners that the build wrote: the default plan less what it left out
.venv/bin/python - build/release/build.txt build/release/plan.toml <<'PY'
import re, sys, tomllib
failed = set(re.findall(r"^build: (\S+) at (\S+) failed", open(sys.argv[1]).read(), re.M))
lines = []
for entry in tomllib.load(open("config/mission.toml", "rb"))["library"]:
    cells = [cell for cell in entry["cells"] if (cell, entry["corner"]) not in failed]
    if cells:
        lines += ["[[library]]", f'corner = "{entry["corner"]}"', f"cells = {cells!r}".replace("'", '"'), ""]
open(sys.argv[2], "w").write("\n".join(lines))
PY
plan=build/release/plan.toml
step constraint_unseen .venv/bin/python -m checks.constraint_unseen --plan "$plan" --jobs "$jobs"
step constraint_every .venv/bin/python -m checks.constraint_unseen --plan "$plan" --jobs "$jobs" --every
step timing_between .venv/bin/python -m checks.timing_between --plan "$plan" --jobs "$jobs" --points every
step power_unseen .venv/bin/python -m checks.power_unseen --plan "$plan" --jobs "$jobs"
step kit_power .venv/bin/python -m checks.kit_power --plan "$plan" --jobs "$jobs"
step sequence_power .venv/bin/python -m checks.sequence_power --plan "$plan"
step cold_leakage .venv/bin/python -m checks.cold_leakage
step mapping .venv/bin/python -m checks.mapping --plan "$plan"
step timed_paths .venv/bin/python -m checks.timed_paths
step shift_register .venv/bin/python -m checks.shift_register --plan "$plan"
step design_power .venv/bin/python -m checks.design_power --plan "$plan"
step weighted .venv/bin/cellcornerpower weighted --plan "$plan" --jobs "$jobs"
step signoff signoff run signoff/cellcornerpower.toml
echo "release: ${#failed[@]} steps failed${failed[*]:+: ${failed[*]}}"
