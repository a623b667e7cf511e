#!/usr/bin/env bash
# ============================================================================
# run.sh    controller through the OpenROAD flow on ihp-sg13g2
# ============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
cores=${FLOW_CORES:-2}
python=${PYTHON:-python3}

# ----------------------------------------------------------------------------
# Tools
# ----------------------------------------------------------------------------

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "run.sh: FLOW_HOME does not hold OpenROAD-flow-scripts" >&2
    exit 1
fi
for tool in make yosys openroad klayout "$python"; do
    if ! command -v "$tool" >/dev/null; then
        echo "run.sh: $tool is not installed" >&2
        exit 1
    fi
done

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

# Yosys's abc can hang under a long TMPDIR.
export TMPDIR=/tmp

rm -rf "$work"
mkdir -p "$work"
git -C "$root" describe --always --dirty > "$work/commit.txt" 2>/dev/null || echo unknown > "$work/commit.txt"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES="$cores" finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "run.sh: the flow stopped, log in $work/flow.log" >&2
    exit 1
fi

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

design=ihp-sg13g2/heiss_ctrl/base
"$python" "$root/flow/figures.py" "$work/reports/$design" "$work/logs/$design"
