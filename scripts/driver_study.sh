#!/bin/sh
# ------------------------------------------------------------------
# driver_study.sh   pump charge against wiring on the switch drivers
# ------------------------------------------------------------------
# usage: driver_study.sh OUT_DIR CORNER CAP_FF...
# Each run adds CAP_FF to vss on every inner node of the up and dn
# drivers of the schematic pump and runs bench pump_charge, driven by
# the schematic pfd_dyn, in bands 0 and 3 at all four held levels.
# STUDY_NODES may name other nodes, each as NODE or NODE:CAP_FF,
# STUDY_CIRCUIT another pump, STUDY_DETECTOR another pfd_dyn netlist (its
# extraction, say) and STUDY_BANDS other bands.
set -eu

out=$1
corner=$2
shift 2
root=$(cd "$(dirname "$0")/.." && pwd)
circuit=${STUDY_CIRCUIT:-$root/circuits/cp_sb.sp}
lib=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined
nodes=${STUDY_NODES:-"ui ua1 ub1 up_t up_c di da1 db1 dn_t dn_c"}
detector=${STUDY_DETECTOR:-$root/circuits/pfd_dyn.sp}
python=${PYTHON:-python3}

case $corner in
    tt) vdd=1.80 temp=27  res=nom  cap=nom  rescap=res_typical__cap_typical ;;
    ss) vdd=1.71 temp=125 res=high cap=high rescap=res_high__cap_high ;;
    ff) vdd=1.89 temp=-40 res=low  cap=low  rescap=res_low__cap_low ;;
    *)  echo "driver_study.sh: unknown corner $corner" >&2; exit 2 ;;
esac

for wire in "$@"; do
    run=$out/${corner}_${wire}f
    mkdir -p "$run"
    cat > "$run/.spiceinit" <<EOF
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( \$sourcepath '$root' )
EOF

    # pump without its wire estimates, study capacitors before its end
    {
        sed -e '/^\.ends cp_sb/d' -e '/^cw_/d' "$circuit"
        for entry in $nodes; do
            node=${entry%%:*}
            value=$wire
            [ "$entry" = "$node" ] || value=${entry#*:}
            echo "cstudy_$node $node vss ${value}f"
        done
        echo ".ends cp_sb"
    } > "$run/cp_sb_wired.sp"

    # header, then the bench body in bands 0 and 3
    {
        echo "* driver wiring study, $corner, ${wire} fF a node"
        echo ".param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
        echo ".include $lib/continuous/parameters_fet_$corner.spice"
        echo ".include $lib/continuous/parameters_res_$res.spice"
        echo ".include $lib/continuous/parameters_cap_$cap.spice"
        for part in global fet bjt diodes resistors capacitors; do
            echo ".include $lib/continuous/models_$part.spice"
        done
        echo ".include $lib/corners/$corner.spice"
        echo ".include $lib/corners/$corner/specialized_cells.spice"
        echo ".include $lib/rescap/$rescap.spice"
        echo ".include $lib/rescap/${rescap}__lin.spice"
        echo ".option seed=1 method=trap klu"
        echo ".temp $temp"
        echo ".param vdd=$vdd"
        echo ".include $detector"
        echo ".include cp_sb_wired.sp"
        sed -e '1d' -e "s|\$ROOT|$root|g" \
            -e "s/foreach band 0 1 2 3/foreach band ${STUDY_BANDS:-0 3}/" \
            "$root/benches/pump_charge.sp"
    } > "$run/run.sp"

    (cd "$run" && ngspice -b run.sp > run.log 2>&1) || {
        echo "driver_study.sh: ngspice failed in $run" >&2
        exit 1
    }
    "$python" -c "import sys; sys.path.insert(0, '$root/scripts'); import ngspice_log; ngspice_log.check_log('$run/run.log')" || {
        echo "driver_study.sh: $run/run.log shows a failed run" >&2
        exit 1
    }
    grep -E '^(offset|up_alone_share|icp|current_mismatch|edge|up_width|share)' "$run/run.log" | sed "s/^/$corner ${wire}fF /"
done
