#!/bin/sh
# self-checking bench and reset test of vanbor_ctrl in Icarus, figures on stdout
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/tb}
mkdir -p "$out"
cd "$out"

for tool in iverilog vvp; do
  command -v "$tool" >/dev/null 2>&1 || { echo "missing tool: $tool" >&2; exit 1; }
done

model="$root/tb/vanbor_model.sv"
rtl="$root/rtl/vanbor_ctrl.sv"
rm -f logic_bench.vvp logic_bench.log logic_reset.vvp logic_reset.log

iverilog -g2012 -o logic_bench.vvp -s vanbor_ctrl_tb "$model" "$root/tb/vanbor_ctrl_tb.sv" "$rtl"
iverilog -g2012 -o logic_reset.vvp -s vanbor_ctrl_reset_tb "$model" "$root/tb/vanbor_ctrl_reset_tb.sv" "$rtl"

status=0
vvp -n logic_bench.vvp > logic_bench.log || status=1
vvp -n logic_reset.vvp > logic_reset.log || status=1
grep -h -v '\$finish called' logic_bench.log logic_reset.log || true

# a run that stopped before its figure counts as failed
grep -q '^failures = [0-9][0-9]*$' logic_bench.log || { echo "logic bench printed no failures figure" >&2; status=1; }
grep -q '^unknown_outputs = [0-9][0-9]*$' logic_reset.log || { echo "reset test printed no unknown_outputs figure" >&2; status=1; }
exit $status
