# ------------------------------------------------------------------------------------------
# signoff.tcl - antennas and one corner's slack on the routed logic
# ------------------------------------------------------------------------------------------
# FLOW_STEP: antenna, or a corner (slow, fast) timed with its own Liberty loaded alone.
set step    $::env(FLOW_STEP)
set results $::env(FLOW_RESULTS)
set kit_lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
set rcx     $::env(FLOW_HOME)/platforms/ihp-sg13g2/rcx_patterns.rules

# ---- Corners: Liberty, RC scale (nominal extraction -+11 %) ----
set lib(slow) $kit_lib/sg13g2_stdcell_slow_1p08V_125C.lib
set lib(fast) $kit_lib/sg13g2_stdcell_fast_1p32V_m40C.lib
set rc(slow)  1.11
set rc(fast)  0.89

read_db $results/6_final.odb

if {$step eq "antenna"} {
    set n [check_antennas -verbose]
    puts "antenna_nets = $n"
    exit 0
}

read_liberty $lib($step)
read_sdc $::env(MINDAL_ROOT)/flow/constraint.sdc

# ---- Parasitics: extracted from the routed layout, scaled for the corner ----
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rcx
adjust_rc -res_factor $rc($step) -cc_factor $rc($step) -gndc_factor $rc($step)
write_spef $results/signoff_$step.spef
read_spef $results/signoff_$step.spef
set_propagated_clock [all_clocks]

check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
puts [format "setup_slack_%s = %.4f" $step [worst_slack -max]]
puts [format "hold_slack_%s = %.4f"  $step [worst_slack -min]]
