#!/usr/bin/env bash
# Trim controller through the stock OpenROAD flow
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
out=${SIGNOFF_DIR:-$work}
cores=2

for tool in yosys openroad klayout make python3; do
  command -v "$tool" > /dev/null || { echo "flow: $tool is not on PATH"; exit 1; }
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "flow: FLOW_HOME holds no stock flow"; exit 1; }
[ -f /opt/signoff/sdc.tcl ] || { echo "flow: /opt/signoff/sdc.tcl is missing"; exit 1; }

# Start from an empty work folder with a home of its own
rm -rf "$work"
mkdir -p "$work/home" "$out"
export HOME=$work/home
touch "$work/started"

orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=$cores)
platform=$FLOW_HOME/platforms/ihp-sg13g2
typical=$platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib
results=$work/results/ihp-sg13g2/trim_ctrl/base
logs=$work/logs/ihp-sg13g2/trim_ctrl/base
reports=$work/reports/ihp-sg13g2/trim_ctrl/base

# Run the flow to the final layout and its DRC
echo "== flow: synthesis to final layout"
start=$SECONDS
"${orfs[@]}" finish drc > "$work/flow.log" 2>&1 || { tail -30 "$work/flow.log"; echo "flow: the stock flow failed"; exit 1; }
echo "== flow: finished in $((SECONDS - start)) s"

# Check that the stock flow wrote nothing into its own tree
written=$(find "$FLOW_HOME" -newer "$work/started" -print -quit)
[ -z "$written" ] || { echo "flow: the stock flow wrote into its own tree ($written)"; exit 1; }

# Time each corner in a session of its own
for corner in slow fast; do
  case $corner in
    slow) lib=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib; scale=1.1 ;;
    fast) lib=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib; scale=0.9 ;;
  esac
  log=$out/timing_$corner.log
  CORNER_NAME=$corner CORNER_LIB=$lib FINAL_ODB=$results/6_final.odb RCX_RULES=$platform/rcx_patterns.rules \
    RC_SCALE=$scale CONTROLLER_SDC=$root/flow/trim_ctrl.sdc CORNER_LOG=$log \
    openroad -no_init -no_splash -threads $cores -exit "$root/flow/corner_timing.tcl" > "$log" 2>&1 \
    || { tail -20 "$log"; echo "flow: timing at $corner failed"; exit 1; }
  echo "== flow: $corner corner timed"
done

# Read the ports of the RTL, the synthesised netlist and the final netlist
echo "== flow: ports and latches"
yosys -q -p "read_slang $root/rtl/trim_ctrl.sv --top trim_ctrl; hierarchy -top trim_ctrl; write_json $out/rtl.json" \
  > "$out/rtl_json.log" 2>&1 || { cat "$out/rtl_json.log"; echo "flow: yosys cannot read the RTL"; exit 1; }
yosys -q -p "read_liberty -lib $typical; read_verilog $results/1_2_yosys.v; write_json $out/netlist.json" \
  > "$out/netlist_json.log" 2>&1 || { cat "$out/netlist_json.log"; echo "flow: yosys cannot read the netlist"; exit 1; }
yosys -q -p "read_liberty -lib $typical; read_verilog $results/6_final.v; write_json $out/final.json" \
  > "$out/final_json.log" 2>&1 || { cat "$out/final_json.log"; echo "flow: yosys cannot read the final netlist"; exit 1; }

# Print the figures
python3 "$root/flow/figures.py" --rtl-json "$out/rtl.json" --netlist-json "$out/netlist.json" \
  --netlist-json "$out/final.json" --liberty "$typical" \
  --route-log "$logs/5_2_route.log" --drc-report "$reports/6_drc.lyrdb" \
  --timing slow="$out/timing_slow.log" --timing fast="$out/timing_fast.log"
