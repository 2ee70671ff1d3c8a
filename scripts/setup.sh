#!/bin/sh
# Install what the build needs and the machine lacks; the rest must already be there.
set -eu

missing=""
command -v python3 >/dev/null 2>&1 || missing="$missing python3"
command -v git >/dev/null 2>&1 || missing="$missing git"
if [ -n "$missing" ]; then
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $missing
fi

# the layout script and the layout-rule tests import klayout.db, the model numpy
if ! python3 -c "import klayout.db" >/dev/null 2>&1; then
    python3 -m pip install --quiet klayout
fi
if ! python3 -c "import numpy" >/dev/null 2>&1; then
    python3 -m pip install --quiet numpy
fi

status=0
for tool in ngspice iverilog vvp signoff openroad yosys klayout; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "setup: $tool is not on PATH" >&2
        status=1
    fi
done
kit="${PDK_ROOT:-/opt/pdk}/ihp-sg13g2"
if [ ! -d "$kit" ]; then
    echo "setup: no IHP SG13G2 kit at $kit" >&2
    status=1
fi
flow="${FLOW_HOME:-/opt/orfs/flow}"
if [ ! -f "$flow/Makefile" ] || [ ! -d "$flow/platforms/ihp-sg13g2" ]; then
    echo "setup: no OpenROAD-flow-scripts with the ihp-sg13g2 platform at $flow" >&2
    status=1
fi
exit $status
