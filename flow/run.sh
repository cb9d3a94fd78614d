#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)

flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$root/build/flow
cores=${NUM_CORES:-2}

test -d "$flow_home/platforms/ihp-sg13g2" || { echo "no stock flow with the ihp-sg13g2 platform under $flow_home"; exit 1; }
for tool in yosys openroad; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool"; exit 1; }
done

# a fresh run every time, because the flow's make rules do not see a changed SDC or script
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"
rm -f "$work/logic_power_mw" "$work/power.rpt" "$work/activity.tcl" "$work/time.txt" "$work/power_time.txt"
mkdir -p "$work"

/usr/bin/time -f "%e %U %S" -o "$work/time.txt" \
    make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$cores" finish \
    > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log"; echo "the flow failed, see $work/flow.log"; exit 1; }

# typical power with the activity of whole conversion frames
vcd=$root/build/vcd/frames.vcd
test -s "$vcd" || { echo "no VCD at $vcd: make builds it before the flow"; exit 1; }
results=$work/results/ihp-sg13g2/lonca_sar/base
test -s "$results/6_final.spef" || { echo "the flow wrote no $results/6_final.spef"; exit 1; }

python3 flow/vcd_activity.py "$vcd" --scope frames_tb.dut --out "$work/activity.tcl"
LONCA_RESULTS=$results \
LONCA_LIBERTY=$flow_home/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib \
LONCA_ACTIVITY=$work/activity.tcl \
LONCA_VCD=$vcd \
LONCA_POWER_REPORT=$work/power.rpt \
LONCA_POWER_MW=$work/logic_power_mw \
    /usr/bin/time -f "%e %U %S" -o "$work/power_time.txt" \
    sta -no_init -exit flow/power.tcl > "$work/power.log" 2>&1 || { cat "$work/power.log"; echo "the power step failed"; exit 1; }
test -s "$work/logic_power_mw" || { echo "the power step wrote no figure"; exit 1; }

read -r wall user system < "$work/time.txt"
echo "flow: $wall s of wall time, $(echo "$user + $system" | bc) s of CPU time; logic power $(cat "$work/logic_power_mw") mW"
