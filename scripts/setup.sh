#!/usr/bin/env bash
# ==============================================================================
#  setup.sh    Installs and checks what the flow uses
# ==============================================================================

set -euo pipefail

PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
PYTHON_EXE="${PYTHON_EXE:-/opt/eda/bin/python3}"

# ------------------------------------------------------------------------------
#  Debian packages
# ------------------------------------------------------------------------------

packages="make tcl tcllib patch git time procps python3-matplotlib"
missing=""
for package in $packages; do
    dpkg -s "$package" >/dev/null 2>&1 || missing="$missing $package"
done
if [ -n "$missing" ]; then
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $missing
fi

# ------------------------------------------------------------------------------
#  Tools of the machine image
# ------------------------------------------------------------------------------

# Magic, KLayout, OpenROAD, ngspice, Icarus, signoff and the kit come with the machine, not a registry
for tool in magic klayout openroad ngspice iverilog vvp signoff; do
    command -v "$tool" >/dev/null || { echo "setup: $tool is not on PATH"; exit 1; }
done
test -x "$PYTHON_EXE" || { echo "setup: $PYTHON_EXE is missing"; exit 1; }
"$PYTHON_EXE" -c 'import klayout.db' || { echo "setup: $PYTHON_EXE has no klayout module"; exit 1; }
test -f "$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc" ||
    { echo "setup: no ihp-sg13g2 Magic set-up under $PDK_ROOT"; exit 1; }
echo "setup: packages and tools present"
