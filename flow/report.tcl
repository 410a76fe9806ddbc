namespace eval interface_report {
    variable corners {slow fast}
    variable inputs [dict create \
        word {word[*]} \
        bus {bus_addr[*] bus_wdata[*] bus_we} \
        rst_n {rst_n}]
    variable outputs [dict create \
        bus_rdata {bus_rdata[*]} \
        static {zsel zselb zpub[*] zpd[*] dcc[*] sel[*] selb[*] drv_en busy}]
    variable lines {}
}

proc interface_report::fail {message} {
    error "report.tcl: $message"
}

proc interface_report::ns {seconds} {
    return [sta::time_sta_ui $seconds]
}

proc interface_report::add {args} {
    variable lines
    foreach field $args {
        if {$field eq "" || [regexp {\s} $field]} { fail "field '$field' is empty or holds white space" }
    }
    lappend lines [join $args " "]
}

proc interface_report::value {number} {
    return [format %.4f $number]
}

# printed output of a command, with its error kept
proc interface_report::captured {script} {
    sta::redirect_string_begin
    set failed [catch {uplevel 1 $script} message options]
    set text [sta::redirect_string_end]
    if {$failed} { return -options $options $message }
    return $text
}

proc interface_report::worst {arguments} {
    set best ""
    foreach end [find_timing_paths {*}$arguments] {
        if {[$end is_unconstrained]} continue
        if {$best eq "" || [$end slack] < [$best slack]} { set best $end }
    }
    if {$best eq ""} { fail "no timed path for find_timing_paths $arguments" }
    return $best
}

# launch edge and external delay in ns, read from the full report of the path,
# since no command returns them. An arrival counts from a launch edge that can lie a
# period late, and the required side of an output path lists the output delay with
# its sign turned.
proc interface_report::facts {end} {
    set text [captured { sta::report_path_ends [list $end] }]
    set arrival [string first "data arrival time" $text]
    if {$arrival < 0} { fail "no data arrival time in the report of a path:\n$text" }
    if {![regexp -line {^\s*(-?[0-9]+\.[0-9]+)\s+-?[0-9]+\.[0-9]+\s+clock (\S+) \((rise|fall) edge\)$} \
            [string range $text 0 $arrival] -> time clock edge]} {
        fail "no launch edge in the report of a path:\n$text"
    }
    set found [regexp -all -inline -line \
        {^\s*(-?[0-9]+\.[0-9]+)\s+-?[0-9]+\.[0-9]+\s+(?:[v^]\s+)?(input|output) external delay$} $text]
    set external ""
    if {[llength $found] == 3} {
        lassign $found -> delay side
        set external [expr {$side eq "output" ? -$delay : $delay}]
    } elseif {[llength $found]} {
        fail "more than one external delay in the report of a path:\n$text"
    }
    return [dict create clock $clock edge $edge time $time external $external]
}

proc interface_report::external_delay {end} {
    set external [dict get [facts $end] external]
    if {$external eq ""} { fail "a path to or from a port has no external delay" }
    return $external
}

proc interface_report::paths {} {
    variable corners
    foreach corner $corners {
        foreach {item side} {worst_setup max worst_hold min} {
            set end [worst [list -path_delay $side -corner $corner]]
            add $item $corner [value [ns [$end slack]]] \
                [get_full_name [get_property $end startpoint]] [get_full_name [get_property $end endpoint]]
        }
    }
}

proc interface_report::d_window {} {
    set clock [sta::find_clock ck156]
    if {[$clock time rise] != 0} { fail "ck156 does not rise at time 0" }
    set ports [get_ports {d[*]}]
    if {[llength $ports] != 16} { fail "[llength $ports] d ports, not 16" }
    foreach {item corner side} {d_latest slow max d_earliest fast min} {
        set chosen ""
        foreach port $ports {
            foreach to {-rise_to -fall_to} {
                set ends [find_timing_paths $to $port -path_delay $side -corner $corner]
                if {![llength $ends]} { fail "no $side path to [get_full_name $port] $to at $corner" }
                foreach end $ends {
                    set launch [facts $end]
                    if {[dict get $launch clock] ne "ck156" || [dict get $launch edge] ne "rise"} {
                        fail "the $side path to [get_full_name $port] at $corner is launched by\
                            [dict get $launch clock] [dict get $launch edge], not by ck156 rising"
                    }
                    set arrival [expr {[ns [$end data_arrival_time]] - [dict get $launch time]}]
                    if {$chosen eq "" || ($side eq "max" ? $arrival > $extreme : $arrival < $extreme)} {
                        set chosen [get_full_name $port]
                        set extreme $arrival
                    }
                }
            }
        }
        add $item $corner [value $extreme] $chosen
    }
}

proc interface_report::unconstrained {} {
    set text [captured { check_setup -verbose -unconstrained_endpoints }]
    set rows [split [string trimright $text "\n"] "\n"]
    if {[string trim $text] eq ""} {
        add unconstrained_endpoints 0
        return
    }
    set pattern {^(?:Warning: )?There (?:is|are) ([0-9]+) unconstrained endpoints?\.$}
    if {![regexp $pattern [lindex $rows 0] -> count]} { fail "check_setup printed '[lindex $rows 0]'" }
    set names [lrange $rows 1 end]
    if {[llength $names] != $count} {
        fail "check_setup counts $count unconstrained endpoints and lists [llength $names]"
    }
    add unconstrained_endpoints $count
    foreach row $names {
        if {![regexp {^\s+(\S+)$} $row -> name]} { fail "check_setup listed '$row'" }
        add unconstrained_endpoint $name
    }
}

# Interface figures against the ck78 reference the constraints use, with setup
# counted back from the next reference edge. An input with budget E after the
# reference edge and setup slack s may arrive as late as E + s, so its setup is
# T - E - s, and with its own hold budget E and hold slack h it may change as early
# as E - h, which is its hold. An output changes at most T - E - s and at least h - E
# after the edge. All of them carry the clock uncertainty as the checks do: a port
# wired straight to a flop clocked at the reference gives that flop's setup or hold
# plus the uncertainty, and an output changing exactly at the reference gives 0.2
# latest and -0.05 earliest.
proc interface_report::datasheet {} {
    variable corners
    variable inputs
    variable outputs
    set period [ns [[sta::find_clock ck78] period]]
    foreach corner $corners {
        dict for {group names} $inputs {
            set ports [get_ports $names]
            set end [worst [list -from $ports -path_delay max -corner $corner]]
            add input_setup $corner $group [value [expr {$period - [external_delay $end] - [ns [$end slack]]}]]
            set end [worst [list -from $ports -path_delay min -corner $corner]]
            add input_hold $corner $group [value [expr {[external_delay $end] - [ns [$end slack]]}]]
        }
        dict for {group names} $outputs {
            set ports [get_ports $names]
            set end [worst [list -to $ports -path_delay max -corner $corner]]
            add output_latest $corner $group [value [expr {$period - [external_delay $end] - [ns [$end slack]]}]]
            set end [worst [list -to $ports -path_delay min -corner $corner]]
            add output_earliest $corner $group [value [expr {[ns [$end slack]] - [external_delay $end]}]]
        }
    }
}

# the final stage reads the SDC that write_sdc made, which drops the source of the
# clock arrival procedures
proc interface_report::insertion {} {
    variable corners
    if {[info procs ::mean_clock_arrival] eq ""} { source /opt/signoff/sdc.tcl }
    foreach corner $corners {
        set arrival [mean_clock_arrival ck78 $corner]
        if {!($arrival > 0)} { fail "ck78 has no propagated tree at $corner" }
        add ck78_insertion $corner [value $arrival]
    }
}

proc interface_report::write {path} {
    variable lines
    sta::set_report_path_format full
    sta::set_report_path_digits 4
    paths
    d_window
    unconstrained
    datasheet
    insertion
    set file [open $path.tmp w]
    puts $file [join $lines "\n"]
    close $file
    file rename -force $path.tmp $path
    puts "wrote $path"
}

interface_report::write $::env(REPORTS_DIR)/6_interface.rpt
