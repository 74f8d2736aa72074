set corner $::env(FLOW_CORNER)
set work $::env(FLOW_WORK)

read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX_RULES)
adjust_rc -res_factor $::env(FLOW_RC_FACTOR) -cc_factor $::env(FLOW_RC_FACTOR) -gndc_factor $::env(FLOW_RC_FACTOR)
write_spef $work/$corner.spef
read_spef $work/$corner.spef

# every endpoint constrained
sta::redirect_string_begin
check_setup -verbose
set findings [sta::redirect_string_end]
if {[string trim $findings] ne ""} {
    puts $findings
    puts stderr "timing $corner: check_setup is not clean"
    exit 1
}

# every driven net annotated
# The clock tree's dummy loads drive no net, so they are passed over.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
set missing 0
foreach line [split $annotation \n] {
    set name [string trim $line]
    if {$name eq "" || [string match "Found *" $name]} continue
    set iterm [[ord::get_db_block] findITerm $name]
    if {$iterm eq "NULL" || [$iterm getNet] ne "NULL"} {
        puts "not annotated: $name"
        incr missing
    }
}
if {$missing || ![regexp {Found 0 partially unannotated drivers} $annotation]} {
    puts $annotation
    puts stderr "timing $corner: parasitics are missing"
    exit 1
}

report_checks -path_delay max -digits 3 -format full_clock_expanded > $work/$corner.setup.rpt
report_checks -path_delay min -digits 3 -format full_clock_expanded > $work/$corner.hold.rpt

foreach {side name} {max setup min hold} {
    set slack [sta::worst_slack_cmd $side]
    if {$slack > 1e-3} {
        puts stderr "timing $corner: no $name path was timed"
        exit 1
    }
    puts [format "%s_%s_ns = %.4f" $name $corner [expr {$slack * 1e9}]]
}

sta::redirect_string_begin
report_check_types -max_slew -max_capacitance -max_fanout -violators
set electrical [regexp -all {\(VIOLATED\)} [sta::redirect_string_end]]
puts "electrical_${corner} = $electrical"
