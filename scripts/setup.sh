#!/usr/bin/env bash
# =============================================================================
# setup.sh  Install the packages that the project uses
# =============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."
python=${PYTHON:-python3}

# system packages
missing=()
for tool in make bc patch; do
    command -v "$tool" >/dev/null 2>&1 || missing+=("$tool")
done
if [ ${#missing[@]} -gt 0 ]; then
    apt-get update -qq
    apt-get install -y -qq "${missing[@]}" >/dev/null
fi

# python packages, pinned
"$python" -m pip install --quiet --disable-pip-version-check -r requirements.txt

# tools of the design machines that no package here provides
for tool in ngspice iverilog vvp yosys openroad signoff; do
    command -v "$tool" >/dev/null 2>&1 || { echo "setup: missing tool $tool" >&2; exit 1; }
done
