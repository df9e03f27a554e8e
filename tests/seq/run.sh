#!/bin/sh
# desfuse_seq benches and synthesis check
set -eu

root=$(cd "$(dirname "$0")/../.." && pwd)
build="$root/build/seq"
mkdir -p "$build"
export TMPDIR=/tmp

# Compile and run the self-checking bench and the reset test around the array model
for bench in tb_desfuse_seq tb_desfuse_seq_reset; do
    echo "seq: compiling $bench"
    iverilog -g2012 -o "$build/$bench.vvp" \
        "$root/tests/seq/$bench.sv" "$root/rtl/desfuse_seq.sv" "$root/model/desfuse_model.sv"
    echo "seq: running $bench"
    vvp -n "$build/$bench.vvp" "+cases=$root/tests/cases"
done

# Check that Yosys synthesises the sequencer
echo "seq: synthesising desfuse_seq with Yosys"
if ! yosys -q -l "$build/yosys.log" -p "read_slang $root/rtl/desfuse_seq.sv; synth -top desfuse_seq" \
        > /dev/null; then
    echo "seq: synthesis failed, see $build/yosys.log"
    exit 1
fi
echo "seq: synthesis passed"
