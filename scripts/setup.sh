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

# the layout script and the layout-rule tests import klayout.db
if ! python3 -c "import klayout.db" >/dev/null 2>&1; then
    python3 -m pip install --quiet klayout
fi

status=0
for tool in ngspice iverilog vvp signoff; do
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
exit $status
