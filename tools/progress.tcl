# SPICE NUMBERS
# A scale suffix may be followed by a unit (70us), and a bare unit letter scales nothing (10s).
proc spice_value {text} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> mantissa suffix]} {
        error "not a number: '$text'"
    }
    set suffix [string tolower $suffix]
    set scales {t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set scale 1
    if {[string match meg* $suffix]} {
        set scale 1e6
    } elseif {[dict exists $scales [string index $suffix 0]]} {
        set scale [dict get $scales [string index $suffix 0]]
    }
    return [expr {$mantissa * $scale}]
}

# RUN END
# The latest stop time of every tran command in the deck, in seconds.
proc deck_end {deck} {
    set ends {}
    foreach line [split $deck \n] {
        if {[regexp -nocase {^\s*\.?tran\s+(\S+)\s+(\S+)} $line -> step stop]} {
            lappend ends [spice_value $stop]
        }
    }
    if {[llength $ends] == 0} { error "no tran command in the deck" }
    return [tcl::mathfunc::max {*}$ends]
}

# SIMULATED TIME
# The last "progress: TIME s" line of a run log, in seconds, or "" before the first one.
# The last line counts, not the largest, because a deck that runs again with another step
# starts again from zero.
proc log_progress {log} {
    set reached ""
    foreach {line value} [regexp -all -inline -line {^progress: (\S+) s$} $log] {
        set reached [spice_value $value]
    }
    return $reached
}

# LOG FOLLOWING
# Reads what a log gained past offset, up to its last full line, and returns the new offset
# and the latest simulated time in it ("" if none). Only new text is read, because a deck that
# fails at every step can write hundreds of megabytes.
proc follow_log {path offset} {
    if {![file exists $path]} { return [list $offset ""] }
    set handle [open $path]
    fconfigure $handle -translation binary
    seek $handle $offset
    set chunk [read $handle]
    close $handle
    set cut [string last \n $chunk]
    if {$cut < 0} { return [list $offset ""] }
    set lines [string range $chunk 0 $cut]
    return [list [expr {$offset + [string length $lines]}] [log_progress $lines]]
}
