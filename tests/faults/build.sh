#!/usr/bin/env bash
# Remake what a planted fault touches, with the code of this copy of the project.
set -euo pipefail
cd "$(dirname "$0")/../.."
python=.venv/bin/python
[ -x "$python" ] || { echo "fault build: no .venv in $PWD" >&2; exit 1; }
PYTHONPATH="$PWD" exec "$python" -m cellcornerpower.cli "$@"
