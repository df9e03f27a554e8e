#!/bin/sh
# desfuse_seq bench and synthesis check
set -eu

root=$(cd "$(dirname "$0")/../.." && pwd)
build="$root/build/seq"
mkdir -p "$build"
export TMPDIR=/tmp

# Compile and run the self-checking bench
echo "seq: compiling tb_desfuse_seq"
iverilog -g2012 -o "$build/tb_desfuse_seq.vvp" \
    "$root/tests/seq/tb_desfuse_seq.sv" "$root/rtl/desfuse_seq.sv"
echo "seq: running tb_desfuse_seq"
vvp -n "$build/tb_desfuse_seq.vvp"

# Check that Yosys synthesises the sequencer
echo "seq: synthesising desfuse_seq with Yosys"
if ! yosys -q -l "$build/yosys.log" -p "read_slang $root/rtl/desfuse_seq.sv; synth -top desfuse_seq" \
        > /dev/null; then
    echo "seq: synthesis failed, see $build/yosys.log"
    exit 1
fi
echo "seq: synthesis passed"
