#!/bin/sh
# The logic bench: builds and runs, under build/tb/ in the repository,
#   1. tb_recsar_ctrl (Verilator): the SAR control against a behavioural comparator;
#   2. tb_recsar_enc (Verilator): the encoder over all 4096 raw words, against the code computation of
#      the converter benches (benches/codes.py), written here as a table;
#   3. tb_xreset (Icarus): the gate-level netlists of both blocks (synthesised here as in logic/), with
#      their domains' supplies, checked for unknown outputs after reset and after power-down release,
#      and for the first DOUT after each release (releases 0.05 ns apart about a CLK rising edge).
# Prints each bench's lines, then the figures: ctrl_failures, enc_failures and failures (their sum,
# the project row logic_failures), xreset_failures (the row logic_xreset_failures), release_checks and
# release_failures (the rows logic_release_checks and logic_release_failures). Exits 0 when every
# bench ran (whatever the failure counts), non-zero when one cannot be built or run.
set -e
root=$(cd "$(dirname "$0")/.." && pwd)
out="$root/build/tb"
kit="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
mkdir -p "$out"
cd "$root"
[ -n "$PDK_ROOT" ] || { echo "tb/run.sh: PDK_ROOT is not set" >&2; exit 2; }
vl="verilator --binary --timing -Wall -Wno-fatal -Wno-DECLFILENAME -Wno-UNUSEDPARAM -Wno-ZERODLY -O2 --x-assign fast --x-initial fast"

# figure NAME LOG: the `failures = N` of LOG, or exit if there is none
figure() {
  n=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$2" | tail -1)
  [ -n "$n" ] || { cat "$2"; echo "tb/run.sh: $1 printed no failure count" >&2; exit 4; }
  echo "$n"
}

# 1. the control
$vl --top-module tb_recsar_ctrl -Mdir "$out/obj" -o tb_recsar_ctrl \
  tb/kit_models.sv rtl/recsar_pkg.sv rtl/recsar_ctrl.sv tb/tb_recsar_ctrl.sv \
  > "$out/build.log" 2>&1 || { cat "$out/build.log"; echo "tb/run.sh: ctrl build failed" >&2; exit 2; }
"$out/obj/tb_recsar_ctrl" > "$out/run.log" 2>&1 || { cat "$out/run.log"; echo "tb/run.sh: ctrl run failed" >&2; exit 3; }
n_ctrl=$(figure tb_recsar_ctrl "$out/run.log")

# 2. the encoder, against the benches' codes
python3 -c "
import sys
sys.path.insert(0, 'benches')
import codes
c = codes.weights()
print('\n'.join('%03x' % codes.code(w, c) for w in range(4096)))
" > "$out/enc_codes.mem" || { echo "tb/run.sh: code table failed" >&2; exit 2; }
[ "$(wc -l < "$out/enc_codes.mem")" -eq 4096 ] || { echo "tb/run.sh: code table not 4096 lines" >&2; exit 2; }
$vl --top-module tb_recsar_enc -Mdir "$out/obj_enc" -o tb_recsar_enc \
  tb/kit_models.sv rtl/recsar_pkg.sv rtl/recsar_ctrl.sv rtl/recsar_enc.sv tb/tb_recsar_enc.sv \
  > "$out/build_enc.log" 2>&1 || { cat "$out/build_enc.log"; echo "tb/run.sh: enc build failed" >&2; exit 2; }
"$out/obj_enc/tb_recsar_enc" +CODES="$out/enc_codes.mem" > "$out/run_enc.log" 2>&1 \
  || { cat "$out/run_enc.log"; echo "tb/run.sh: enc run failed" >&2; exit 3; }
n_enc=$(figure tb_recsar_enc "$out/run_enc.log")

# 3. reset test at gate level, power-aware
mkdir -p "$out/gl"
for top in recsar_ctrl recsar_enc; do
  TMPDIR=/tmp TOP=$top OUT="$out/gl/$top.json" VOUT="$out/gl/$top.v" \
    yosys -q -l "$out/gl/$top.log" -c logic/synth.tcl > /dev/null 2>&1 \
    || { tail -20 "$out/gl/$top.log"; echo "tb/run.sh: synthesis of $top failed" >&2; exit 2; }
  python3 tb/power_pins.py "$out/gl/$top.v" "$out/gl/${top}_pp.v" || exit 2
done
iverilog -g2012 -DFUNCTIONAL -DUSE_POWER_PINS -DUNIT_DELAY=#1 -o "$out/gl/xreset.vvp" -s tb_xreset \
  "$kit/primitives.v" "$kit/sky130_fd_sc_hd.v" "$out/gl/recsar_ctrl_pp.v" "$out/gl/recsar_enc_pp.v" \
  tb/tb_xreset.sv > "$out/gl/iverilog.log" 2>&1 \
  || { cat "$out/gl/iverilog.log"; echo "tb/run.sh: xreset build failed" >&2; exit 2; }
vvp -n "$out/gl/xreset.vvp" +CODES="$out/enc_codes.mem" > "$out/run_xreset.log" 2>&1 || { cat "$out/run_xreset.log"; echo "tb/run.sh: xreset run failed" >&2; exit 3; }
n_x=$(figure tb_xreset "$out/run_xreset.log")
n_rel=$(sed -n 's/^release_failures = \([0-9][0-9]*\)$/\1/p' "$out/run_xreset.log" | tail -1)
n_relc=$(sed -n 's/^release_checks = \([0-9][0-9]*\)$/\1/p' "$out/run_xreset.log" | tail -1)
[ -n "$n_rel" ] && [ -n "$n_relc" ] || { cat "$out/run_xreset.log"; echo "tb/run.sh: tb_xreset printed no release counts" >&2; exit 4; }

for f in run.log run_enc.log run_xreset.log; do
  grep -v '^failures = ' "$out/$f" | grep -v '^- ' || true
done
echo "ctrl_failures = $n_ctrl"
echo "enc_failures = $n_enc"
echo "xreset_failures = $n_x"
echo "release_checks = $n_relc"
echo "release_failures = $n_rel"
echo "failures = $((n_ctrl + n_enc))"
# CPU time of this shell's children (Verilator, Icarus), user + system, for the cost record
tfile=$(mktemp); times > "$tfile"
cpu=$(sed -n 2p "$tfile" | awk '{ split($1, u, /[ms]/); split($2, s, /[ms]/); printf "%.0f", u[1]*60 + u[2] + s[1]*60 + s[2] }')
rm -f "$tfile"
echo "logic_cpu_s = $cpu"
exit 0
