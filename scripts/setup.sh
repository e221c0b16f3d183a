#!/usr/bin/env bash
# Project set-up
set -euo pipefail
cd "$(dirname "$0")/.."

# Install missing Debian packages
need_apt=()
for pair in make:make g++:g++ patch:patch rsync:rsync; do
    command -v "${pair%%:*}" >/dev/null 2>&1 || need_apt+=("${pair##*:}")
done
if [ ${#need_apt[@]} -gt 0 ]; then
    echo "setup: installing ${need_apt[*]} from Debian"
    apt-get update -q
    DEBIAN_FRONTEND=noninteractive apt-get install -y -q --no-install-recommends "${need_apt[@]}"
fi

# Fall back to the tools' own install folders
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
echo "setup: PDK_ROOT is $PDK_ROOT, FLOW_HOME is $FLOW_HOME"

# Check the tools that come with the machine
missing=0
for tool in ngspice verilator iverilog yosys openroad klayout signoff python3; do
    if command -v "$tool" >/dev/null 2>&1; then
        echo "setup: found $tool at $(command -v "$tool")"
    else
        echo "setup: $tool is missing from PATH" >&2
        missing=1
    fi
done
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/ihp-sg13g2" ] || { echo "setup: PDK_ROOT does not hold ihp-sg13g2" >&2; missing=1; }
[ -n "${FLOW_HOME:-}" ] && [ -d "$FLOW_HOME/platforms/ihp-sg13g2" ] || { echo "setup: FLOW_HOME does not hold the stock flow for ihp-sg13g2" >&2; missing=1; }
[ "$missing" = 0 ] || exit 1

# Make the Python environment
if [ ! -x build/venv/bin/python3 ]; then
    echo "setup: making build/venv"
    python3 -m venv --system-site-packages build/venv
fi
build/venv/bin/python3 -m pip install -q --no-cache-dir --disable-pip-version-check -r requirements.txt
echo "setup: done"
