#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/../.."
IVERILOG=${IVERILOG:-iverilog}
VVP=${VVP:-vvp}
YOSYS=${YOSYS:-yosys}
OUT=build/rtl/test
mkdir -p "$OUT"
RTL=$(echo rtl/*.sv)
pass=0
fail=0

ok()  { pass=$((pass + 1)); echo "  ok: $1"; }
bad() { fail=$((fail + 1)); echo "  FAILED: $1"; }

# one bench run, added to the totals
bench() {
  local name=$1; shift
  local log=$OUT/$name.log
  echo "== bench $name"
  if ! "$IVERILOG" -g2012 -o "$OUT/$name.vvp" -s tb_column_control "$@" \
       tests/rtl/tb_column_control.sv $RTL rtl/cosim/column_control_dcosim.sv > "$OUT/$name.build.log" 2>&1; then
    sed 's/^/  /' "$OUT/$name.build.log"
    bad "$name: build"
    return
  fi
  "$VVP" -n "$OUT/$name.vvp" ${PLUSARGS:-} > "$log" 2>&1
  grep -E '^(FAIL|case|EXP)' "$log" | head -80 | sed 's/^/  /'
  local line
  line=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$log" | tail -1)
  if [ -z "$line" ]; then
    tail -20 "$log" | sed 's/^/  /'
    bad "$name: no result line"
    return
  fi
  local p f
  p=${line%% passed*}
  f=${line#*, }; f=${f%% failed*}
  echo "  $name: $p checks passed, $f failed"
  pass=$((pass + p))
  fail=$((fail + f))
}

bench bench_timing
PLUSARGS=+quick bench real_timing -Ptb_column_control.TINT=33000 -Ptb_column_control.MROW=10

echo "== parameter checks"
for params in "TINT=128 MROW=5" "TINT=256 MROW=8" "TINT=160 MROW=1"; do
  set -- $params
  if "$IVERILOG" -g2012 -o "$OUT/bad.vvp" -s column_control -Pcolumn_control.$1 -Pcolumn_control.$2 \
       $RTL > "$OUT/bad.log" 2>&1; then
    bad "iverilog accepted $params"
  elif grep -q "column_control: " "$OUT/bad.log"; then
    ok "iverilog rejects $params"
  else
    bad "iverilog failed on $params without the parameter message"
  fi
  if "$YOSYS" -p "read_slang rtl/*.sv -G $1 -G $2" > "$OUT/bad_ys.log" 2>&1; then
    bad "read_slang accepted $params"
  elif grep -q "column_control: " "$OUT/bad_ys.log"; then
    ok "read_slang rejects $params"
  else
    bad "read_slang failed on $params without the parameter message"
  fi
done
for params in "TINT=256 MROW=5" "TINT=33000 MROW=10"; do
  set -- $params
  if "$IVERILOG" -g2012 -o "$OUT/good.vvp" -s column_control -Pcolumn_control.$1 -Pcolumn_control.$2 \
       $RTL > "$OUT/good.log" 2>&1; then
    ok "iverilog accepts $params"
  else
    bad "iverilog rejects $params"
  fi
done

echo "== yosys"
if "$YOSYS" -p "read_slang rtl/*.sv; hierarchy -top column_control; synth; check -assert" \
     > "$OUT/yosys.log" 2>&1; then
  ok "yosys synth + check -assert (bench parameters)"
else
  grep -E 'ERROR|Warning' "$OUT/yosys.log" | head -20 | sed 's/^/  /'
  bad "yosys synth + check -assert (bench parameters)"
fi
if "$YOSYS" -p "read_slang rtl/*.sv -G TINT=33000 -G MROW=10; hierarchy -top column_control; synth; check -assert" \
     > "$OUT/yosys_real.log" 2>&1; then
  ok "yosys synth + check -assert (real parameters)"
else
  grep -E 'ERROR|Warning' "$OUT/yosys_real.log" | head -20 | sed 's/^/  /'
  bad "yosys synth + check -assert (real parameters)"
fi

echo "$pass passed, $fail failed"
[ "$fail" -eq 0 ]
