proc read_text {path} {
    if {![file exists $path]} { error "missing $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# FLOW SLACK
# Sections start with "== CORNER setup|hold" and hold report_checks paths. Returns the worst
# setup and hold slack over the corners, and each corner's own as setup_CORNER and hold_CORNER.
proc corner_slacks {text corners} {
    set section ""
    set seen {}
    foreach line [split $text \n] {
        if {[regexp {^== (\S+) (\S+)\s*$} $line -> corner check]} {
            if {$corner ni $corners || $check ni {setup hold}} { error "unknown section: $line" }
            set section ${check}_$corner
            if {[dict exists $seen $section]} { error "section $corner $check twice" }
            dict set seen $section {}
            continue
        }
        if {[regexp {^\s*No paths found} $line]} { error "no paths in $corner $check" }
        if {[regexp {^Corner: (\S+)\s*$} $line -> named]} {
            if {$section eq "" || $named ne $corner} { error "path of corner $named under '$section'" }
            continue
        }
        if {![regexp {slack} $line]} { continue }
        if {![regexp {^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> value verdict]} {
            error "unread slack line: $line"
        }
        if {$section eq ""} { error "slack before any section: $line" }
        if {![string is double -strict $value]} { error "unread slack: $line" }
        if {($verdict eq "MET") != ($value >= 0)} { error "slack and verdict disagree: $line" }
        dict lappend seen $section $value
    }

    set result {}
    foreach check {setup hold} {
        set worst ""
        foreach corner $corners {
            if {![dict exists $seen ${check}_$corner]} { error "no $corner $check section" }
            set values [dict get $seen ${check}_$corner]
            if {[llength $values] == 0} { error "no slack in $corner $check" }
            set least [tcl::mathfunc::min {*}$values]
            dict set result ${check}_$corner $least
            if {$worst eq "" || $least < $worst} { set worst $least }
        }
        dict set result $check $worst
    }
    return $result
}

# ROUTING DRC
# The detailed router's report: one "violation type:" line an entry, then indented lines.
proc route_drc_count {text} {
    set count 0
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} { continue }
        if {[regexp {^violation type: \S} $line]} {
            incr count
        } elseif {$count == 0 || ![regexp {^\s+(srcs|bbox|comment|layer)\M} $line]} {
            error "unread line in the routing DRC report: $line"
        }
    }
    return $count
}

# ANTENNAS
# check_antennas lists each violating net with its pins, layers and ratios.
proc antenna_count {text} {
    set nets 0
    set violated 1
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} { continue }
        if {[regexp {^Net: \S} $line]} {
            if {!$violated} { error "net listed with no violated ratio" }
            incr nets
            set violated 0
        } elseif {$nets > 0 && [regexp {^\s+(Pin|Layer):\s+\S} $line]} {
        } elseif {$nets > 0 && [regexp {^\s+(Partial|Cumulative) area ratio:\s+[-0-9.]+\s*$} $line]} {
        } elseif {$nets > 0 && [regexp {^\s+Required ratio:\s+[-0-9.]+ \([A-Za-z ]+\)\s*(\(VIOLATED\))?\s*$} $line -> flag]} {
            if {$flag ne ""} { set violated 1 }
        } else {
            error "unread line in the antenna report: $line"
        }
    }
    if {!$violated} { error "net listed with no violated ratio" }
    return $nets
}

# DERATES
# The SDC that the flow wrote last must still hold 5% early and late derates on cells and nets.
proc derates_present {sdc} {
    set found {}
    foreach line [split [string map [list "\\\n" " "] $sdc] \n] {
        if {![regexp {^\s*set_timing_derate\s+(.*)$} $line -> arguments]} { continue }
        set arguments [string trim $arguments]
        set value [lindex $arguments end]
        set options [lrange $arguments 0 end-1]
        set kinds {}
        set side ""
        foreach option $options {
            switch -- $option {
                -early - -late { set side [string range $option 1 end] }
                -cell_delay { lappend kinds cell }
                -net_delay { lappend kinds net }
                default { error "derate with $option: $line" }
            }
        }
        if {$side eq "" || ![string is double -strict $value]} { error "unread derate: $line" }
        if {$kinds eq ""} { set kinds {cell net} }
        foreach kind $kinds { dict set found ${side}_$kind $value }
    }
    foreach kind {cell net} {
        if {![dict exists $found early_$kind] || [dict get $found early_$kind] > 0.95 + 1e-9} {
            error "no 5% early derate on $kind delays"
        }
        if {![dict exists $found late_$kind] || [dict get $found late_$kind] < 1.05 - 1e-9} {
            error "no 5% late derate on $kind delays"
        }
    }
    return 1
}

# FLOW FIGURES
# Worst slack over both corners and the routing plus antenna violations, from the flow's files.
proc flow_figures {slacks drc antennas sdc} {
    set worst [corner_slacks [read_text $slacks] {slow fast}]
    set violations [expr {[route_drc_count [read_text $drc]] + [antenna_count [read_text $antennas]]}]
    derates_present [read_text $sdc]
    return [dict create setup_slack_ns [dict get $worst setup] hold_slack_ns [dict get $worst hold] \
        violations $violations]
}

# SELFTEST BENCH
# The bench prints a line for each case, then its totals. The totals must agree with the
# case lines, so a run cut short can't pass.
proc selftest_summary {text} {
    set totals {}
    set listed 0
    set failed 0
    foreach line [split $text \n] {
        if {[regexp {^case \S+: (pass|FAIL)} $line -> verdict]} {
            incr listed
            if {$verdict eq "FAIL"} { incr failed }
        } elseif {[regexp {^(ERROR|FATAL)} $line]} {
            error "simulator error: $line"
        } elseif {[regexp {^(cases|failures|unknown outputs): *(.*)$} $line -> name value]} {
            if {[dict exists $totals $name]} { error "$name printed twice" }
            if {![string is digit -strict $value]} { error "unread total: $line" }
            dict set totals $name [scan $value %d]
        }
    }
    foreach name {cases failures {unknown outputs}} {
        if {![dict exists $totals $name]} { error "no $name total" }
    }
    if {[dict get $totals cases] != $listed || [dict get $totals cases] == 0} {
        error "[dict get $totals cases] cases counted, $listed listed"
    }
    if {[dict get $totals failures] != $failed} {
        error "[dict get $totals failures] failures counted, $failed listed"
    }
    return [dict create cases $listed failures $failed unknown_outputs [dict get $totals {unknown outputs}]]
}
