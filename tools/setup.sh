#!/usr/bin/env bash
# =============================================================================
# setup.sh    Install what the project needs on a fresh machine
# =============================================================================
set -euo pipefail

# Debian packages
missing=()
for tool in make patch git; do
    command -v "$tool" >/dev/null 2>&1 || missing+=("$tool")
done
if [ ${#missing[@]} -gt 0 ]; then
    apt-get update -q
    DEBIAN_FRONTEND=noninteractive apt-get install -y -q "${missing[@]}"
fi

# EDA tools and the kit come with the machine; none of them is on a registry
for tool in xschem klayout magic netgen ngspice signoff; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "setup: $tool is not installed on this machine" >&2
        exit 1
    fi
done
if [ ! -d "${PDK_ROOT:-}/ihp-sg13g2" ]; then
    echo "setup: the ihp-sg13g2 kit is not under PDK_ROOT (${PDK_ROOT:-unset})" >&2
    exit 1
fi

# Python package and test runner
python3 -m pip install -q -e ".[test]"
