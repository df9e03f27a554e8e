#!/bin/sh
# desfuse_seq co-simulation smoke test
set -eu

root=$(cd "$(dirname "$0")/../.." && pwd)
scratch="${TMPDIR:-/tmp}/desfuse_cosim_smoke.$$"
export PDK=ihp-sg13g2

# Build the Verilator library that the row bench loads
echo "cosim: building desfuse_seq_cosim"
cd "$root"
make -s seq

# Stage the deck in a scratch folder
echo "cosim: staging in $scratch"
mkdir -p "$scratch/benches"
trap 'rm -rf "$scratch"' EXIT
ln -s "$root/build" "$scratch/build"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$scratch/"
sed "s|\$ROOT|$scratch|g" "$root/benches/seq_cosim.inc" > "$scratch/benches/seq_cosim.inc"
sed "s|\$ROOT|$scratch|g" "$root/tests/cases/cosim_smoke.sp" > "$scratch/cosim_smoke.sp"

# Run the deck and keep its verdict
echo "cosim: running ngspice on cosim_smoke.sp"
cd "$scratch"
status=0
ngspice -b cosim_smoke.sp > ngspice.log 2>&1 || status=$?
grep -E "^(t_valid_ns|t_pwr_on_ns|t_wake_ns|t_key_ns|addr|data|mask) = |FAIL|PASS" ngspice.log || true
if [ "$status" -ne 0 ] || ! grep -q "cosim_smoke: PASS" ngspice.log; then
    echo "cosim: failed (ngspice exit $status), log follows"
    grep -iE "error|warning|failed" ngspice.log | head -40 || true
    exit 1
fi
echo "cosim: passed"
