# CONSTANTS
namespace eval model_fit {
    variable half_period 250e-9   ;# s, half of the 2 MHz characterisation clock
    variable stages 6
    variable unit_ramp 1e6        ;# V/s on the MIM unit

    # Node capacitance in MIM units at tt: two flying branches of two units each, their met4
    # top plates (about 4.6% in the extraction), and the stage's bulk capacitor, two units in
    # series. vout carries one flying branch, stage 6's bulk capacitor and the divider's
    # compensation stack as seen from vout.
    variable node_units 4.68
    variable out_units 2.79
}

proc model_fit::number {text what} {
    if {![string is double -strict $text] || [string match -nocase *nan* $text] || [string match -nocase *inf* $text]} {
        error "$what is not a number: '$text'"
    }
    return $text
}

# LOG READING
# Each record is a keyword followed by name and value pairs on one line. The decks print each
# record once, so a repeated one means a garbled log.
proc model_fit::records {text keyword} {
    set found {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne $keyword} { continue }
        if {[llength $words] % 2 != 0} { error "garbled $keyword line: '$line'" }
        set record {}
        foreach {name value} $words {
            dict set record $name [number $value "$name in '$line'"]
        }
        set key [dict get $record $keyword]
        if {[dict exists $found $key]} { error "$keyword $key appears twice" }
        dict set found $key $record
    }
    return $found
}

proc model_fit::figure {text name} {
    set value ""
    foreach line [split $text \n] {
        if {[regexp "^\\s*$name = (\\S+)\\s*$" $line -> value]} {}
    }
    if {$value eq ""} { error "no $name in the log" }
    return [number $value $name]
}

proc model_fit::slurp {path} {
    if {![file readable $path]} { error "no log at $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# PUMP FIT
# Two held outputs on the linear slope, each with the current into the hold and the divider's
# draw, give the pump's output resistance and open-circuit voltage, shared equally by the stages.
proc model_fit::stages {vdd v_a i_a v_b i_b} {
    variable stages
    foreach value [list $vdd $v_a $i_a $v_b $i_b] { number $value "pump point" }
    if {$v_a == $v_b} { error "both held outputs are at $v_a V" }
    set slope [expr {double($i_a - $i_b) / ($v_a - $v_b)}]
    if {$slope >= 0} { error "pump current does not fall with the held output ($i_a A at $v_a V, $i_b A at $v_b V)" }
    set out_res [expr {-1.0 / $slope}]
    set open_v [expr {$v_a + $i_a * $out_res}]
    set gain [expr {($open_v - $vdd) / ($stages * $vdd)}]
    if {$gain <= 0 || $gain > 1.5} { error "open-circuit gain of a stage is $gain" }
    return [list [expr {$out_res / $stages}] $gain $open_v]
}

# A stage's packet limit, in C: the mean of the settled chain's packet behind a low output and the
# packet that stage 1 draws into an empty chain. The transistor start-up moves the first while its
# nodes are low and falls towards the second as they rise.
proc model_fit::packet {settled_a fill_a} {
    variable half_period
    foreach value [list $settled_a $fill_a] {
        number $value "low-output current"
        if {$value <= 0} { error "low-output current is $value A" }
    }
    expr {($settled_a + $fill_a) / 2.0 * $half_period}
}

# Capacitance of the MIM unit on its ramp. The source current is negative while it charges.
proc model_fit::unit_cap {unit_a} {
    variable unit_ramp
    number $unit_a "MIM unit current"
    if {$unit_a >= 0} { error "MIM unit current is $unit_a A, not charging" }
    set cap [expr {-$unit_a / $unit_ramp}]
    if {$cap < 0.5e-12 || $cap > 1.5e-12} { error "MIM unit is $cap F" }
    return $cap
}

proc model_fit::error_pct {model transistor} {
    number $model "model start-up"
    number $transistor "transistor start-up"
    if {$transistor <= 0 || $model <= 0} { error "start-up times must be positive ($model, $transistor)" }
    expr {100.0 * abs($model - $transistor) / $transistor}
}

# PARAMETERS
# Everything the model takes from the pump and trip logs, as a dict of plusarg names.
proc model_fit::parameters {vdd pump_log trip_log} {
    variable node_units
    variable out_units
    set held [records $pump_log held_v]
    if {[dict size $held] != 2} { error "expected two held outputs, found [dict size $held]" }
    lassign [lsort -real -decreasing [dict keys $held]] high low
    foreach level [list $high $low] {
        set point [dict get $held $level]
        foreach name {out_a divider_a tap_v unit_a} {
            if {![dict exists $point $name]} { error "no $name at $level V" }
        }
        set total($level) [expr {[dict get $point out_a] + [dict get $point divider_a]}]
    }
    lassign [stages $vdd $high $total($high) $low $total($low)] stage_res gain

    set settled [records $pump_log settled_v]
    set fill [records $pump_log fill_v]
    if {[dict size $settled] != 1 || [dict size $fill] != 1} { error "no low-output runs in the pump log" }
    set settled [lindex [dict values $settled] 0]
    set fill [lindex [dict values $fill] 0]
    foreach {record name} [list $settled out_a $settled divider_a $fill stage1_a] {
        if {![dict exists $record $name]} { error "no $name in the low-output runs" }
    }
    set packet [packet [expr {[dict get $settled out_a] + [dict get $settled divider_a]}] [dict get $fill stage1_a]]

    set point [dict get $held $low]
    set divider_a [dict get $point divider_a]
    if {$divider_a <= 0} { error "divider draws $divider_a A" }
    set unit [unit_cap [dict get $point unit_a]]
    set threshold [figure $trip_log threshold_v]
    if {$threshold < 5 || $threshold > 10} { error "trip point of $threshold V" }

    dict create \
        stage_res $stage_res \
        stage_gain $gain \
        packet_max $packet \
        node_cap [expr {$node_units * $unit}] \
        out_cap [expr {$out_units * $unit}] \
        threshold $threshold \
        divider_res [expr {$low / $divider_a}] \
        divider_ratio [expr {[dict get $point tap_v] / $low}]
}
