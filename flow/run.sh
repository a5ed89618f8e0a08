#!/usr/bin/env bash
# Runs the byte's logic (top write_byte, rtl/*.sv) through the stock OpenROAD-flow-scripts
# Makefile in $FLOW_HOME to a routed, filled and extracted design (6_final.odb, 6_final.spef).
#
#     flow/run.sh WORK_FOLDER
#
# Every output goes under WORK_FOLDER (results/, logs/, reports/, objects/), which is also the
# working directory of the tools. The flow's GDS merge, DRC and LVS are not run.
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: $0 WORK_FOLDER" >&2
    exit 2
fi
: "${FLOW_HOME:?FLOW_HOME is not set}"
for tool in make yosys openroad; do
    command -v "$tool" > /dev/null || { echo "$tool is not on PATH" >&2; exit 2; }
done

flow_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)
cd "$work"

make_flow() {
    make --no-print-directory -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" "$@"
}

# the last step of the routed design: fill, the final database, extraction and its reports
make_flow "$work/logs/asap7/write_byte/base/6_report.log"
