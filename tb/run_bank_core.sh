#!/usr/bin/env bash
# Run the kuio_bank_core testbench in Icarus Verilog
set -euo pipefail

if (( $# < 2 )); then
    echo "usage: $0 RUN_DIR DESIGN.v [MORE.v ...]" >&2
    exit 2
fi
run_dir=$1
shift

root=$(cd "$(dirname "$0")/.." && pwd)
kit_verilog=${PDK_ROOT:?error: PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
clock_limit=${KUIO_TB_CLOCK_LIMIT:-2000}

# refuse missing sources before the compiler sees them
for source in "$@" "$kit_verilog/sg13g2_stdcell.v" "$kit_verilog/sg13g2_udp.v"; do
    if [[ ! -f $source ]]; then
        echo "error: $source not found" >&2
        exit 1
    fi
done

rm -rf "$run_dir"
mkdir -p "$run_dir"

# compile the bench, the design, the row-cell models and the kit's cells as a library
echo "tb: compiling $*"
status=0
iverilog -g2012 -gno-specify -Wall -Wno-timescale -DKUIO_TB_CLOCK_LIMIT="$clock_limit" \
    -o "$run_dir/sim.vvp" -s kuio_bank_core_tb \
    "$root/tb/kuio_bank_core_tb.v" "$@" \
    "$root/verilog/kuio_pre_nand2.v" "$root/verilog/kuio_pre_nor2.v" \
    -l "$kit_verilog/sg13g2_stdcell.v" -l "$kit_verilog/sg13g2_udp.v" \
    > "$run_dir/compile.log" 2>&1 || status=$?

# count the kit's own notes, and refuse any note on another file
kit_notes=$(grep -c "^$kit_verilog/" "$run_dir/compile.log" || true)
others=$(grep -v "^$kit_verilog/" "$run_dir/compile.log" || true)
echo "tb: $kit_notes notes on the kit's cell models in $run_dir/compile.log"
if [[ -n $others ]]; then
    echo "$others"
    echo "tb: FAIL the compiler reported on files other than the kit's" >&2
    exit 1
fi
if (( status != 0 )); then
    echo "tb: FAIL iverilog exited with $status" >&2
    exit 1
fi

# run and demand the bench's own pass line
echo "tb: running $run_dir/sim.vvp"
status=0
vvp -n "$run_dir/sim.vvp" | tee "$run_dir/sim.out" || status=$?
if (( status != 0 )) || ! grep -q "^tb: PASS [0-9]* checks$" "$run_dir/sim.out"; then
    echo "tb: FAIL vvp exited with $status" >&2
    exit 1
fi
