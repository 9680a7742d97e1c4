# ----------------------------------------------------------------------------
# ctrl_sta.tcl  routed timing of the control block at one corner
# ----------------------------------------------------------------------------

# OpenSTA exits with 0 after an error in its script, so every error is caught
# and turned into a failing exit here.
proc fail {message} {
    puts stderr "ctrl_sta: $message"
    exit 1
}

proc ns {seconds} {
    return [format %.3f [expr {$seconds * 1e9}]]
}

# Delay from a clock edge at its port to an output port, on the worst path.
proc port_delay {clock edge port min_max} {
    set ends [find_timing_paths -to [get_ports $port] -path_delay $min_max]
    if {[llength $ends] != 1} { fail "no $min_max path to $port" }
    set edge_time [lindex [[get_clocks $clock] waveform] [expr {$edge eq "rise" ? 0 : 1}]]
    set arrival [get_property [lindex [get_property [lindex $ends 0] points] end] arrival]
    return [format %.3f [expr {$arrival - $edge_time * 1e9}]]
}

proc worst {min_max} {
    set worst ""
    set ends [find_timing_paths -path_delay $min_max -group_path_count 1000 -endpoint_path_count 1]
    foreach end $ends {
        # A latch that borrows reports a slack of exactly zero, and the borrowed
        # time is charged to the path that leaves it, so it is skipped.
        if {[$end is_latch_check] && [$end slack] == 0.0} continue
        if {$worst eq "" || [$end slack] < $worst} { set worst [$end slack] }
    }
    if {$worst eq ""} { fail "no $min_max paths" }
    return [ns $worst]
}

if {[catch {
    foreach name {CTRL_CORNER CTRL_LIB CTRL_NETLIST CTRL_SPEF CTRL_SDC} {
        if {![info exists ::env($name)]} { fail "$name is not set" }
    }
    foreach name {CTRL_LIB CTRL_NETLIST CTRL_SPEF CTRL_SDC} {
        if {![file readable $::env($name)]} { fail "$::env($name) is missing" }
    }
    set corner $::env(CTRL_CORNER)

    # design
    read_liberty $::env(CTRL_LIB)
    read_verilog $::env(CTRL_NETLIST)
    link_design dsa_ctrl
    set ::clock_tree_built 1
    read_sdc $::env(CTRL_SDC)
    read_spef $::env(CTRL_SPEF)
    set_timing_derate -early 0.95
    set_timing_derate -late 1.05

    # parasitics
    # The tree builder's dummy loads have open outputs, so only a driver that
    # reaches a net counts as unannotated.
    sta::redirect_string_begin
    report_parasitic_annotation -report_unannotated
    set annotation [sta::redirect_string_end]
    foreach line [split $annotation "\n"] {
        set pin [string trim $line]
        if {$pin eq "" || [string match "Found *" $pin]} continue
        if {[[get_pins $pin] net] ne "NULL"} {
            fail "net of $pin has no parasitics"
        }
    }

    # constraints
    sta::redirect_string_begin
    check_setup -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
    set problems [string trim [sta::redirect_string_end]]
    if {$problems ne ""} { fail "check_setup: [lindex [split $problems "\n"] 0]" }

    # figures
    puts "setup_slack_${corner}_ns = [worst max]"
    puts "hold_slack_${corner}_ns = [worst min]"
    puts "so_delay_max_${corner}_ns = [port_delay SCLK fall SO max]"
    puts "so_delay_min_${corner}_ns = [port_delay SCLK fall SO min]"
    foreach min_max {max min} {
        set delays {}
        foreach bit {B0 B1 B2 B3 B4 B5} { lappend delays [port_delay LE rise $bit $min_max] }
        puts "bits_delay_${min_max}_${corner}_ns = [tcl::mathfunc::$min_max {*}$delays]"
    }
} message]} {
    fail $message
}
