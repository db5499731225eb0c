#!/usr/bin/env bash
# ==============================================================================
# run_flow.sh   sequencer through OpenROAD, with violations and slack
# ==============================================================================

set -euo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}

# Yosys's abc can hang under a long TMPDIR when TERM is unset
export TMPDIR=/tmp

# Work folder from the first argument, then FLOW_WORK, then build/flow. Every
# caller that runs beside another flow must pass a folder of its own, because
# the run below empties it.
WORK=${1:-${FLOW_WORK:-$ROOT/build/flow}}
mkdir -p "$WORK"
WORK=$(cd "$WORK" && pwd)
RESULTS=$WORK/results/sky130hd/isard_sequencer/base
LIBERTY=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
SDC=$ROOT/flow/constraint.sdc

fail() {
  echo "run_flow: $*" >&2
  exit 1
}

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

rm -rf "$WORK"/{logs,objects,reports,results} "$WORK"/timing
mkdir -p "$WORK"/timing
cd "$WORK"

make -f "$FLOW_HOME"/Makefile DESIGN_CONFIG="$ROOT"/flow/config.mk WORK_HOME="$WORK" \
  > "$WORK"/flow.log 2>&1 || fail "flow failed, see $WORK/flow.log"

for file in 6_final.odb 6_final.spef; do
  [[ -s $RESULTS/$file ]] || fail "no $file from the flow"
done

# ------------------------------------------------------------------------------
# One corner at a time
# ------------------------------------------------------------------------------

time_corner() {
  local corner=$1 library=$2 checks=$3
  cat > "$WORK"/timing/$corner.tcl <<EOF
set_thread_count 4
read_liberty $LIBERTY/$library
read_db $RESULTS/6_final.odb
read_sdc $SDC
set_propagated_clock [all_clocks]
read_spef $RESULTS/6_final.spef

check_setup -verbose
report_checks -path_delay max -group_path_count 5 -format end
report_checks -path_delay min -group_path_count 5 -format end
report_checks -path_delay max
report_checks -path_delay min

puts "figure setup [sta::time_sta_ui [sta::worst_slack_cmd max]]"
puts "figure hold [sta::time_sta_ui [sta::worst_slack_cmd min]]"

if {$checks} {
  puts "figure antenna [check_antennas -report_file $WORK/timing/antennas.rpt]"
  drt::check_drc -output_file $WORK/timing/drc.rpt
  puts "figure drc_done 1"
}
EOF
  openroad -no_init -no_splash -exit "$WORK"/timing/$corner.tcl \
    > "$WORK"/timing/$corner.log 2>&1 || fail "openroad failed at the $corner corner"
}

figure() {
  local value
  value=$(awk -v name="$2" '$1 == "figure" && $2 == name { print $3 }' "$WORK"/timing/$1.log)
  [[ $value =~ ^-?[0-9.]+(e[-+]?[0-9]+)?$ ]] || fail "no $2 figure at the $1 corner"
  echo "$value"
}

time_corner slow sky130_fd_sc_hd__ss_100C_1v60.lib 1
time_corner fast sky130_fd_sc_hd__ff_n40C_1v95.lib 0

# Any gap that check_setup finds fails the run, because an unconstrained
# path would otherwise leave its slack out of the figures
for corner in slow fast; do
  if grep -q -E '^Warning: There (is|are) [0-9]+ [a-z]' "$WORK"/timing/$corner.log; then
    fail "check_setup warnings at the $corner corner, see $WORK/timing/$corner.log"
  fi
done

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

[[ $(figure slow drc_done) == 1 && -f $WORK/timing/drc.rpt ]] || fail "no DRC report"
drc=$(grep -c 'violation type' "$WORK"/timing/drc.rpt || true)
antenna=$(figure slow antenna)

setup=$(awk -v a="$(figure slow setup)" -v b="$(figure fast setup)" \
  'BEGIN { s = a < b ? a : b; if (s > 1e6) exit 1; printf "%.3f", s }') || fail "no setup path"
hold=$(awk -v a="$(figure slow hold)" -v b="$(figure fast hold)" \
  'BEGIN { s = a < b ? a : b; if (s > 1e6) exit 1; printf "%.3f", s }') || fail "no hold path"

echo "violations = $((drc + antenna))"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
