# ----------------------------------------------------------------------------
# power.tcl   routed dll_ctrl power, antennas and cell count
# ----------------------------------------------------------------------------

set results $::env(FLOW_RESULTS)

read_liberty $::env(FLOW_LIBERTY)
read_db      $results/6_final.odb
read_sdc     $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef    $results/6_final.spef

# Every data input toggles once in ten clk_div cycles (activity 0.1, duty
# 0.5), and STA carries that through the flops.
set_power_activity -input -activity 0.1 -duty 0.5
report_power -digits 6

check_antennas

# Fill and tap cells hold no logic, so they stay out of the count and area.
set cells 0
set area  0.0
set block [ord::get_db_block]
foreach inst [$block getInsts] {
    set type [[$inst getMaster] getType]
    if {$type in {CORE_SPACER CORE_WELLTAP}} {
        continue
    }
    incr cells
    set area [expr {$area + [ord::dbu_to_microns [[$inst getMaster] getWidth]] * [ord::dbu_to_microns [[$inst getMaster] getHeight]]}]
}
set die [$block getDieArea]
puts [format "routed cells %d" $cells]
puts [format "routed cell_area_um2 %.2f" $area]
puts [format "routed die_area_um2 %.2f" [expr {[ord::dbu_to_microns [$die dx]] * [ord::dbu_to_microns [$die dy]]}]]
