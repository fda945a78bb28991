#!/usr/bin/env bash
# =============================================================================
# setup.sh    Install what the project needs into the clone
# =============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."

venv=.venv

# Debian packages
missing=()
for tool in make patch git; do
    command -v "$tool" >/dev/null 2>&1 || missing+=("$tool")
done
if ! python3 -c 'import ensurepip, venv' >/dev/null 2>&1; then
    missing+=("python3-venv")
fi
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

# Package and test runner in a virtual environment of this clone, so that two
# clones never share an entry point and the system interpreter is left alone
if [ ! -x "$venv/bin/python" ]; then
    python3 -m venv "$venv"
fi
"$venv/bin/python" -m pip install -q --disable-pip-version-check -e ".[test]"
