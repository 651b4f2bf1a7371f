#!/usr/bin/env bash
# Virtual environment with the project and its test tools; idempotent.
set -euo pipefail
cd "$(dirname "$0")/.."

python=$(command -v python3.11 || true)
if [ -z "$python" ]; then
  apt-get update -q
  apt-get install -y -q python3.11 python3.11-venv
  python=$(command -v python3.11)
fi

# tools the project drives but does not install from a registry
for tool in ngspice sta yosys signoff; do
  command -v "$tool" >/dev/null || { echo "setup: $tool not found on PATH" >&2; exit 1; }
done
# grep -q in a pipe under pipefail can end ldconfig with SIGPIPE, so the listing is read first.
libraries=$(ldconfig -p)
grep -q libngspice <<<"$libraries" || { echo "setup: libngspice not found" >&2; exit 1; }

[ -x .venv/bin/python ] || "$python" -m venv .venv
.venv/bin/python -m pip install -q --upgrade pip
.venv/bin/python -m pip install -q -e ".[test]"
