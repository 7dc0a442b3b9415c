#!/bin/bash
# Calibration controller through the OpenROAD flow
set -u

root=$(pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$root/build/flow
results=$work/results/sky130hd/ostra_cal/base
reports=$work/reports/sky130hd/ostra_cal/base
logs=$work/logs/sky130hd/ostra_cal/base
lib=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/lib

if [ ! -f rtl/ostra_cal.sv ]; then
  echo "flow: run from the project's root"
  exit 1
fi

# Run the stock flow from a clean folder
rm -rf "$work"
mkdir -p "$work"
echo "flow: synthesis to final report in $work"
start=$(date +%s)
make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  OSTRA_ROOT="$root" PDK_ROOT="${PDK_ROOT:-/opt/pdk}" NUM_CORES=1 finish > "$work/flow.log" 2>&1 &
flow=$!
tail -n 0 --pid=$flow -F "$work/flow.log" 2>/dev/null | grep --line-buffered -E '^(Running|\[INFO [A-Z]+-[0-9]+\] Elapsed|Elapsed)' &
wait $flow
status=$?
echo "flow: the flow ended with status $status after $(( $(date +%s) - start )) s"
if [ "$status" -ne 0 ]; then
  tail -n 30 "$work/flow.log"
  exit 1
fi

# Time each corner alone
for corner in slow fast; do
  case $corner in
    slow) corner_lib=$lib/sky130_fd_sc_hd__ss_n40C_1v60.lib ;;
    fast) corner_lib=$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
  esac
  echo "flow: timing the $corner corner alone"
  RESULTS=$results CORNER_LIB=$corner_lib OSTRA_SDC_FILE=$root/flow/constraint.sdc \
    openroad -no_init -exit flow/corner_sta.tcl > "$reports/sta_$corner.rpt" 2>&1
done

# Read the figures
failed=0
violations=$(python3 -c "import json,sys; print(json.load(open(sys.argv[1]))['detailedroute__route__drc_errors'])" \
  "$logs/5_2_route.json" 2>/dev/null)
if [ -z "$violations" ]; then
  echo "flow: no routing violation count in $logs/5_2_route.json"
  failed=1
else
  echo "route_violations = $violations"
fi

for corner in slow fast; do
  setup=$(sed -n 's/^worst slack max \(-\{0,1\}[0-9.]*\)$/\1/p' "$reports/sta_$corner.rpt")
  hold=$(sed -n 's/^worst slack min \(-\{0,1\}[0-9.]*\)$/\1/p' "$reports/sta_$corner.rpt")
  if [ -z "$setup" ] || [ -z "$hold" ]; then
    echo "flow: no slack in $reports/sta_$corner.rpt"
    tail -n 20 "$reports/sta_$corner.rpt"
    failed=1
    continue
  fi
  echo "setup_slack_${corner}_ns = $setup"
  echo "hold_slack_${corner}_ns = $hold"
done

exit $failed
