read_db $::env(FLOW_ODB)

check_antennas -verbose

if {[catch {check_placement -verbose} message]} {
    puts "placement: $message"
    puts "placement_errors = 1"
} else {
    puts "placement_errors = 0"
}

# every signal net with two or more pins has wires
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} continue
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
    if {[$net getWire] eq "NULL"} {
        puts "unrouted: [$net getName]"
        incr unrouted
    }
}
puts "unrouted_nets = $unrouted"
