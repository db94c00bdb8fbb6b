#!/bin/sh
# Build and run the Verilator bench of the SAR logic. Run from anywhere; builds under
# build/tb/ in the repository. Exits 0 when the bench ran (whatever its failure count, which
# it prints as `failures = N`), non-zero when it cannot be built or run.
set -e
root=$(cd "$(dirname "$0")/.." && pwd)
out="$root/build/tb"
mkdir -p "$out"
cd "$root"
verilator --binary --timing -Wall -Wno-fatal -Wno-DECLFILENAME -Wno-UNUSEDPARAM \
  -O2 --x-assign fast --x-initial fast \
  --top-module tb_recsar_ctrl -Mdir "$out/obj" -o tb_recsar_ctrl \
  tb/kit_models.sv rtl/recsar_pkg.sv rtl/recsar_ctrl.sv tb/tb_recsar_ctrl.sv \
  > "$out/build.log" 2>&1 || { cat "$out/build.log"; echo "tb/run.sh: build failed" >&2; exit 2; }
"$out/obj/tb_recsar_ctrl" > "$out/run.log" 2>&1 || { cat "$out/run.log"; echo "tb/run.sh: run failed" >&2; exit 3; }
cat "$out/run.log"
grep -q '^failures = [0-9]' "$out/run.log" || { echo "tb/run.sh: no failure count" >&2; exit 4; }
exit 0
