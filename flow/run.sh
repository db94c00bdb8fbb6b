#!/usr/bin/env bash
# flow/run.sh: the SAR logic through the kit's stock OpenROAD flow (ORFS, platform sky130hd)
#
#   bash flow/run.sh [--update] [WORKDIR]
#
# For each logic block (recsar_ctrl, recsar_enc): synthesis by logic/synth.tcl (the same Yosys JSON
# that logic/gates2spice.py writes the block's SPICE from), that netlist written as Verilog and
# placed and routed unchanged by ORFS (flow/config.mk), then flow/report.tcl on the routed block
# (slack at the slow and fast kit views with the final extraction, endpoint and violation counts) and
# logic/wireloads.py on the extraction (the per-net wire capacitance table). Prints "name = number":
# each block's figures (ctrl_*, enc_*), the worst of both (setup_slow_ns ... drc_violations, summed
# counts), wireloads_stale (table lines that differ from the committed logic/BLOCK.wireloads) and the
# run's wall and CPU time. --update copies the fresh tables over the committed ones.
# WORKDIR: default $SIGNOFF_DIR/flow under signoff, else build/flow. Exits non-zero when a step fails.
set -euo pipefail
cd "$(dirname "$0")/.."
ROOT=$PWD
UPDATE=0
if [[ ${1:-} == --update ]]; then UPDATE=1; shift; fi
if [[ -n ${1:-} ]]; then WORK=$1
elif [[ -n ${SIGNOFF_DIR:-} ]]; then WORK=$SIGNOFF_DIR/flow
else WORK=build/flow; fi
mkdir -p "$WORK"
WORK=$(cd "$WORK" && pwd)
: "${PDK_ROOT:?PDK_ROOT is not set}" "${FLOW_HOME:?FLOW_HOME is not set}"
export TMPDIR=/tmp
LIBDIR=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
export FLOW_SLOW_LIB=$LIBDIR/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FLOW_FAST_LIB=$LIBDIR/sky130_fd_sc_hd__ff_100C_1v95.lib
export FLOW_DIR=$ROOT/flow
PY=${PYTHON:-python3}

fail() { echo "flow: $*" >&2; exit 1; }

figures=$WORK/figures.txt
: > "$figures"
stale=0
for top in recsar_ctrl recsar_enc; do
  short=${top#recsar_}
  d=$WORK/$top
  rm -rf "$d"
  mkdir -p "$d"
  TOP=$top OUT=$d/$top.json yosys -q -l "$d/synth.log" -c logic/synth.tcl > /dev/null \
    || fail "synthesis of $top failed (see $d/synth.log)"
  yosys -q -p "read_json $d/$top.json; hierarchy -top $top; write_verilog -noattr -noexpr -nohex -nodec $d/$top.v" \
    || fail "writing the Verilog netlist of $top failed"

  export FLOW_TOP=$top FLOW_NETLIST=$d/$top.v
  if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$d/orfs" NUM_CORES=1 \
       > "$d/flow.log" 2>&1; then
    tail -n 20 "$d/flow.log" >&2
    fail "ORFS failed for $top (see $d/flow.log)"
  fi
  export FLOW_RESULTS=$d/orfs/results/sky130hd/$top/base FLOW_LOGS=$d/orfs/logs/sky130hd/$top/base
  if ! openroad -no_init -exit flow/report.tcl > "$d/report.log" 2>&1; then
    tail -n 20 "$d/report.log" >&2
    fail "the report of $top failed (see $d/report.log)"
  fi
  grep -q '^FIGURE drc_violations ' "$d/report.log" || fail "the report of $top is incomplete"
  grep '^report: ' "$d/report.log" >&2 || true
  awk -v b="$short" '/^FIGURE /{print b, $2, $3}' "$d/report.log" >> "$figures"

  "$PY" logic/wireloads.py "$d/$top.json" "$FLOW_RESULTS/6_final.spef" "$d/$top.wireloads" \
    || fail "the wire load table of $top failed"
  if [[ -f logic/$top.wireloads ]]; then
    n=$(diff <(grep -v '^#' "logic/$top.wireloads") <(grep -v '^#' "$d/$top.wireloads") | grep -c '^[<>]' || true)
  else
    n=$(grep -vc '^#' "$d/$top.wireloads")
  fi
  stale=$((stale + n))
  if ((UPDATE)); then cp "$d/$top.wireloads" "logic/$top.wireloads"; fi
done

# each block's figures, then the worst over both: least slack, summed counts
awk '{print "flow: " $1 "_" $2 " = " $3}' "$figures" | sed 's/^flow: //'
awk '{ if ($2 ~ /_ns$/) { if (!($2 in v) || $3 < v[$2]) v[$2] = $3 } else v[$2] += $3 }
     END { for (k in v) print k " = " v[k] }' "$figures" | sort
echo "wireloads_stale = $stale"
echo "flow_wall_s = $SECONDS"
# CPU time of this shell's children (Yosys, ORFS's make and tools, OpenROAD, Python): user + system
times > "$WORK/times.txt"
cpu=$(sed -n 2p "$WORK/times.txt" | awk '{ split($1, u, /[ms]/); split($2, s, /[ms]/); printf "%.0f", u[1]*60 + u[2] + s[1]*60 + s[2] }')
echo "flow_cpu_s = $cpu"
