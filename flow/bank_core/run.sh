#!/usr/bin/env bash
# Place and route kuio_bank_core with ORFS
set -euo pipefail

if (( $# != 1 )); then
    echo "usage: $0 WORK_DIR" >&2
    exit 2
fi

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
work=$(mkdir -p "$1" && cd "$1" && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
cores=${NUM_CORES:-$(nproc)}
results=$work/results/ihp-sg13g2/kuio_bank_core/base
log=$work/flow.log

# refuse a missing flow or missing row-cell views before the flow starts
if [[ ! -f $flow_home/Makefile ]]; then
    echo "error: no ORFS Makefile in $flow_home (set FLOW_HOME)" >&2
    exit 1
fi
for cell in kuio_pre_nand2 kuio_pre_nor2; do
    for view in "$root/lef/$cell.lef" "$root/build/gds/$cell.gds"; do
        if [[ ! -f $view ]]; then
            echo "error: $view not found; run make cells first" >&2
            exit 1
        fi
    done
done
for liberty in "$root/lib/kuio_tt.lib" "$root/lib/kuio_ss.lib"; do
    for cell in kuio_pre_nand2 kuio_pre_nor2; do
        if ! grep -q "cell ($cell)" "$liberty" 2>/dev/null; then
            echo "error: $liberty lacks $cell" >&2
            exit 1
        fi
    done
done

# start from an empty work folder, so every stage runs
rm -rf "$work"
mkdir -p "$work"
echo "flow: ORFS in $work on $cores cores, log in $log"

# print each stage as it starts, keep the whole log
start=$(date +%s)
status=0
(cd "$work" && TMPDIR=/tmp make -f "$flow_home/Makefile" \
    DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" NUM_CORES="$cores" </dev/null 2>&1) \
    | tee "$log" | grep --line-buffered -E "^Running .*, stage " | sed -u 's/^/flow: /' || status=$?
if (( status != 0 )) || [[ ! -f $results/6_final.odb || ! -f $results/6_final.gds ]]; then
    tail -n 40 "$log"
    echo "flow: FAIL after $(( $(date +%s) - start )) s, see $log" >&2
    exit 1
fi
echo "flow: finished in $(( $(date +%s) - start )) s"

# summarise the block from the flow's final report
python3 - "$work/logs/ihp-sg13g2/kuio_bank_core/base/6_report.json" "$results/6_final.v" "$results/6_final.def" <<'PY'
import collections
import json
import re
import sys

report = json.load(open(sys.argv[1]))
netlist = open(sys.argv[2]).read()
masters = collections.Counter(re.findall(r"^\s*(sg13g2_\w+|kuio_\w+)\s+\S+\s*\(", netlist, re.M))
definition = open(sys.argv[3]).read()
units = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", definition).group(1))
x0, y0, x1, y1 = (int(v) / units for v in re.search(
    r"DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)", definition).groups())
print(f"flow: die {x1 - x0:g} x {y1 - y0:g} um, "
      f"core {report['finish__design__core__area']:.0f} um2, "
      f"utilisation {100 * report['finish__design__instance__utilization']:.1f} %")
print(f"flow: {report['finish__design__instance__count']} cells, "
      f"{report['finish__design__instance__count__class:fill_cell']} fill cells")
for master, count in sorted(masters.items()):
    print(f"flow:   {count:4d} {master}")
PY
