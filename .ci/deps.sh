#!/usr/bin/env bash
# installs what the project runs: Debian packages where missing, and the Python peer's packages
set -euo pipefail

need_apt=()
command -v tclsh >/dev/null 2>&1 || need_apt+=(tcl)
dpkg -s tcllib >/dev/null 2>&1 || need_apt+=(tcllib)
dpkg -s tcl-dev >/dev/null 2>&1 || need_apt+=(tcl-dev)
command -v make >/dev/null 2>&1 || need_apt+=(make)
command -v python3 >/dev/null 2>&1 || need_apt+=(python3)
if [ ${#need_apt[@]} -gt 0 ]; then
    apt-get update
    DEBIAN_FRONTEND=noninteractive apt-get install -y "${need_apt[@]}"
fi

# asked from / because the project's own liberty/ folder would pass as a namespace package
if ! (cd / && python3 -c "import liberty.parser") >/dev/null 2>&1; then
    python3 -m pip install --quiet liberty-parser==0.0.29
    (cd / && python3 -c "import liberty.parser") || { echo "deps: liberty-parser did not install" >&2; exit 1; }
fi

# the defect screens' peer, asked from / for the same reason
if ! (cd / && python3 -c "import sklearn, pytest") >/dev/null 2>&1; then
    python3 -m pip install --quiet numpy==2.4.6 scikit-learn==1.9.1 pytest==9.2.0
fi
for module in numpy sklearn pytest; do
    (cd / && python3 -c "import $module") >/dev/null 2>&1 || { echo "deps: python module $module did not install" >&2; exit 1; }
done

# tools of the machine kind, which no registry serves: fail early and by name
missing=()
for tool in ngspice magic netgen yosys sta signoff; do
    command -v "$tool" >/dev/null 2>&1 || missing+=("$tool")
done
[ -n "${PDK_ROOT:-}" ] || export PDK_ROOT=/opt/pdk
[ -d "$PDK_ROOT/sky130A" ] || missing+=("sky130A under $PDK_ROOT")
if [ ${#missing[@]} -gt 0 ]; then
    echo "deps: not found: ${missing[*]}" >&2
    exit 1
fi
