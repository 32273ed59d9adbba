#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
results=$work/results/ihp-sg13g2/cal_sar/base
lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# FLOW
rm -rf "$work"
mkdir -p "$work"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" > "$work/flow.log" 2>&1; then
  tail -n 20 "$work/flow.log" >&2
  echo "run.sh: the OpenROAD flow failed; see build/flow/flow.log" >&2
  exit 1
fi

# TIMING
# One corner loaded at a time, so that no generated latency mixes them.
export TIMING_NETLIST=$results/6_final.v TIMING_SDC=$results/6_final.sdc TIMING_SPEF=$results/6_final.spef
TIMING_LIB=$lib/sg13g2_stdcell_slow_1p08V_125C.lib sta -no_init -exit flow/timing.tcl > "$work/timing_slow.log" 2>&1
TIMING_LIB=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib sta -no_init -exit flow/timing.tcl > "$work/timing_fast.log" 2>&1

# POWER
POWER_LIB=$lib/sg13g2_stdcell_typ_1p20V_25C.lib sta -no_init -exit flow/power.tcl > "$work/power.log" 2>&1

# FIGURES
python3 tools/flow_figures.py "$work" --lef "$FLOW_HOME/platforms/ihp-sg13g2/lef/sg13g2_stdcell.lef"

# ROUTED NETLIST
python3 tools/logic_bench.py --netlist "$results/6_final.v" --dir "$work/netlist"
