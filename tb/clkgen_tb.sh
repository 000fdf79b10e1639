#!/bin/sh
# ==============================================================================
# clkgen_tb.sh  compile and run the clock generator bench
# ==============================================================================

set -u

PDK_ROOT=${PDK_ROOT:-/opt/pdk}
MODELS=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
OUT=${SIGNOFF_DIR:-build/clkgen_tb}

fail() {
  echo "error: $*" >&2
  exit 1
}

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
for file in "$MODELS/sg13g2_stdcell.v" "$MODELS/sg13g2_udp.v" \
            rtl/eupslew_clkgen.sv tb/eupslew_clkgen_tb.sv; do
  test -f "$file" || fail "missing $file"
done
command -v iverilog > /dev/null || fail "iverilog not found"
command -v vvp > /dev/null || fail "vvp not found"
mkdir -p "$OUT" || fail "cannot create $OUT"

# ------------------------------------------------------------------------------
# Compile
# ------------------------------------------------------------------------------
# Specify blocks are ignored, as every path in the kit's models is zero. The
# parser still reports each ifnone edge path of the models, so that one message
# is kept in the log and left off the console.
iverilog -g2012 -gno-specify -o "$OUT/clkgen_tb.vvp" -s eupslew_clkgen_tb \
  "$MODELS/sg13g2_stdcell.v" "$MODELS/sg13g2_udp.v" \
  rtl/eupslew_clkgen.sv tb/eupslew_clkgen_tb.sv > "$OUT/compile.log" 2>&1
status=$?
grep -v 'sorry: ifnone with an edge-sensitive path is not supported' "$OUT/compile.log" >&2
test $status -eq 0 || fail "compilation exited with status $status"

# ------------------------------------------------------------------------------
# Simulate
# ------------------------------------------------------------------------------
vvp -n "$OUT/clkgen_tb.vvp" > "$OUT/clkgen_tb.log" 2>&1
status=$?
cat "$OUT/clkgen_tb.log"
test $status -eq 0 || fail "simulation exited with status $status"

# ------------------------------------------------------------------------------
# Figure lines
# ------------------------------------------------------------------------------
for figure in failures checks; do
  count=$(grep -c "^$figure = [0-9][0-9]*\$" "$OUT/clkgen_tb.log")
  test "$count" -eq 1 || fail "expected one '$figure = N' line, found $count"
done
grep -q '\$finish called' "$OUT/clkgen_tb.log" || fail "the bench did not reach its end"

exit 0
