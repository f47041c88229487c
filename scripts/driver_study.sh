#!/bin/sh
# ------------------------------------------------------------------
# driver_study.sh   pump charge against wiring on the switch drivers
# ------------------------------------------------------------------
# usage: driver_study.sh OUT_DIR CORNER CAP_FF...
# Each run adds CAP_FF to vss on every inner node of the up and dn
# drivers of the schematic pump, whose wire estimates are dropped, and
# runs bench pump_charge in bands 0 and 3, with the slowest 10 to 90 %
# edge of the four switch gates in the first forced pulse of up and of
# dn. STUDY_NODES may name other nodes, each as NODE or NODE:CAP_FF,
# STUDY_CIRCUIT another pump, STUDY_BANDS other bands and STUDY_WIDTH_PS
# another low time of the detector's evaluate node (126 ps gives the
# 161 ps overlap).
set -eu

out=$1
corner=$2
shift 2
root=$(cd "$(dirname "$0")/.." && pwd)
circuit=${STUDY_CIRCUIT:-$root/circuits/cp_sb.sp}
lib=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined
nodes=${STUDY_NODES:-"ui ua1 ub1 up_t up_c di da1 db1 dn_t dn_c"}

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

    # edges of the switch gates, slowest of each run
    cat > "$run/edges.sp" <<'EOF'
    let low = 0.1*$vd
    let high = 0.9*$vd
    set low = "$&low"
    set high = "$&high"
    let slowest = 0
    foreach gate up_t up_c dn_t dn_c
      set start = 15.5n
      if $gate eq dn_t or $gate eq dn_c
        set start = 25.5n
      end
      meas tran rise_edge trig v(xdut.$gate) val=$low td=$start rise=1 targ v(xdut.$gate) val=$high td=$start rise=1
      meas tran fall_edge trig v(xdut.$gate) val=$high td=$start fall=1 targ v(xdut.$gate) val=$low td=$start fall=1
      let slowest = max(slowest, max(rise_edge, fall_edge))
    end
    let slowest = slowest*1e12
    echo edge_{$level}_b{$band}_ps = $&slowest
EOF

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
        echo ".include cp_sb_wired.sp"
        sed -e '1d' -e "s/foreach band 0 1 2 3/foreach band ${STUDY_BANDS:-0 3}/" \
            -e "s/^\.param tlow  = 126p/.param tlow  = ${STUDY_WIDTH_PS:-126}p/" \
            -e '/^\.save/s/$/ v(xdut.up_t) v(xdut.up_c) v(xdut.dn_t) v(xdut.dn_c)/' \
            -e "/meas tran wdn/r $run/edges.sp" "$root/benches/pump_charge.sp"
    } > "$run/run.sp"

    (cd "$run" && ngspice -b run.sp > run.log 2>&1) || {
        echo "driver_study.sh: ngspice failed in $run" >&2
        exit 1
    }
    PYTHONPATH="$root/scripts" python3 -c 'import sys; import ngspice_log; ngspice_log.check_log(sys.argv[1])' "$run/run.log" || {
        echo "driver_study.sh: failed run in $run/run.log" >&2
        exit 1
    }
    grep -E '^(offset|up_alone_share|icp|current_mismatch|edge)_' "$run/run.log" | sed "s/^/$corner ${wire}fF /"
done
