#!/bin/bash
# Runs the readout_io smoke deck against the built d_cosim library and exits 1
# unless the deck reports PASS.
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
library=$root/build/cosim/readout_cosim.so
run_dir=$root/build/cosim/smoke

fail() {
    echo "readout_smoke: FAIL ($1)"
    exit 1
}

# LIBRARY
[ -f "$library" ] || fail "no $library, run make cosim"
for source in "$root"/rtl/readout.sv "$root"/rtl/readout_cosim.v; do
    [ "$source" -nt "$library" ] && fail "$library is older than $source, run make cosim"
done

# KIT
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
[ -d "$PDK_ROOT/sky130A" ] || fail "no sky130A under PDK_ROOT=$PDK_ROOT"

# RUN FOLDER
mkdir -p "$run_dir" || fail "cannot create $run_dir"
rm -f "$run_dir"/readout_smoke.log
fill="s|\$ROOT|$root|g; s|\$PDK_ROOT|$PDK_ROOT|g"
sed "$fill" "$root/cells/readout_io.spice" > "$run_dir/readout_io.spice" \
    || fail "cannot copy readout_io.spice"
sed "$fill" "$root/tests/cosim/readout_smoke.sp" > "$run_dir/readout_smoke.sp" \
    || fail "cannot copy the deck"
grep -q '\$\(PDK_\)\?ROOT' "$run_dir/readout_io.spice" "$run_dir/readout_smoke.sp" \
    && fail "a path variable is left unfilled"

# SIMULATION
cd "$run_dir" || fail "cannot enter $run_dir"
ngspice -b readout_smoke.sp > readout_smoke.log 2>&1
status=$?

grep -E '^(events|resets|rstb2_low_us|output_delay_ns|failures) = ' readout_smoke.log
if [ "$status" -ne 0 ] || ! grep -q '^readout_smoke: PASS$' readout_smoke.log \
    || grep -q -i -E '^(error|.*fatal)' readout_smoke.log; then
    tail -n 30 readout_smoke.log
    fail "ngspice exit $status, see $run_dir/readout_smoke.log"
fi
echo "readout_smoke: PASS"
