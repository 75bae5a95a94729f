#!/usr/bin/env tclsh

# RATINGS
# Limits from the kit's device documentation. An nfet's source is its lower terminal and a
# pfet's its higher one, at every instant, and gate to drain is judged by the drain rating.
set ratings {
    nfet_g5v0d10v5  {kind nmos gs 5.5 ds 10.5 bs 5.5 junction 10.5}
    pfet_g5v0d10v5  {kind pmos gs 5.5 ds 10.5 bs 5.5 junction 10.5}
    nfet_05v0_nvt   {kind native pair 5.5}
    nfet_01v8       {kind native pair 1.95}
    nfet_01v8_lvt   {kind native pair 1.95}
    pfet_01v8       {kind native pair 1.95}
    pfet_01v8_lvt   {kind native pair 1.95}
    pfet_01v8_hvt   {kind native pair 1.95}
    cap_mim_m3_1    {kind capacitor plates 5.0}
    cap_mim_m3_2    {kind capacitor plates 5.0}
}
set junction_rating 10.5

# ISOLATED WELLS
# Which p-well sits in which deep n-well can't be read from device terminals, so every subcircuit
# that holds isolated p-wells lists them here by local net name, each p-well before its deep
# n-well. The pMOS n-well and the deep n-well of a pump stage are one node.
set isolated_wells {
    pump {vdd well1 v1 well2 v2 well3 v3 well4 v4 well5 v5 well6}
}

# LOWEST NODE
# Every net of these blocks is watched for the lowest voltage of the run, because a pump or
# discharge node below ground injects into the substrate.
set watched_blocks {pump discharge}

set term_names {
    ds {drain to source} gs {gate to source} bs {bulk to source} junction {junction reverse}
    pair {terminal pair} plates {across the plates} reverse {reverse}
    drain_forward {drain junction forward} source_forward {source junction forward}
    dnwell {deep n-well to substrate reverse} dnwell_forward {substrate over deep n-well}
    nwell {n-well to substrate reverse} nwell_forward {substrate over n-well}
    pwell {p-well <pwell> to deep n-well reverse} pwell_forward {p-well <pwell> over deep n-well}
}
set forward_terms {drain_forward source_forward dnwell_forward nwell_forward pwell_forward}

proc fail {message} {
    puts stderr "stress: $message"
    exit 1
}

# NETLIST READING
proc read_lines {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lines {}
    foreach raw [split [string tolower $text] \n] {
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} { continue }
        set cut [string first ";" $line]
        if {$cut >= 0} { set line [string trim [string range $line 0 [expr {$cut - 1}]]] }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} { fail "continuation with nothing before it in $path" }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc resolve {name from_dir} {
    set name [string trim $name "\"'"]
    if {[file pathtype $name] eq "absolute"} { return $name }
    foreach dir [list $from_dir [pwd]] {
        set candidate [file join $dir $name]
        if {[file exists $candidate]} { return $candidate }
    }
    fail "included file $name not found"
}

# Collects .subckt bodies and the top-level element lines, following .include.
proc load_netlist {path} {
    global subckts top_lines env
    set pdk [expr {[info exists env(PDK_ROOT)] ? [file normalize $env(PDK_ROOT)] : ""}]
    set current ""
    set in_control 0
    foreach line [read_lines $path] {
        set words [regexp -all -inline {\S+} $line]
        set first [lindex $words 0]
        if {$first eq ".control"} { set in_control 1; continue }
        if {$first eq ".endc"} { set in_control 0; continue }
        if {$in_control} { continue }
        switch -- $first {
            .include - .inc {
                set target [resolve [lindex $words 1] [file dirname $path]]
                if {$pdk ne "" && [string first $pdk [file normalize $target]] == 0} { continue }
                load_netlist $target
            }
            .subckt {
                set current [lindex $words 1]
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {[string first "=" $word] >= 0} { break }
                    lappend ports $word
                }
                dict set subckts $current ports $ports
                dict set subckts $current lines {}
            }
            .ends { set current "" }
            default {
                if {[string index $first 0] ne "x"} { continue }
                if {$current eq ""} {
                    lappend top_lines $words
                } else {
                    dict with subckts $current { lappend lines $words }
                }
            }
        }
    }
}

# FLATTENING
proc instance_parts {words} {
    set plain {}
    foreach word [lrange $words 1 end] {
        if {[string first "=" $word] >= 0} { break }
        lappend plain $word
    }
    if {[llength $plain] < 2} { fail "instance [lindex $words 0] has no nodes" }
    return [list [lindex $plain end] [lrange $plain 0 end-1]]
}

proc map_node {node prefix node_map} {
    if {[dict exists $node_map $node]} { return [dict get $node_map $node] }
    if {$node in {0 gnd}} { return 0 }
    return $prefix$node
}

proc list_wells {model prefix inner} {
    global subckts isolated_wells wells
    set nets [dict get $subckts $model ports]
    foreach line [dict get $subckts $model lines] {
        lappend nets {*}[lindex [instance_parts $line] 1]
    }
    foreach {pwell dnwell} [dict get $isolated_wells $model] {
        foreach net [list $pwell $dnwell] {
            if {$net ni $nets} { fail "the isolated well table names $net, which $model does not contain" }
        }
        lappend wells [list [map_node $pwell $prefix $inner] [map_node $dnwell $prefix $inner]]
    }
}

proc expand {words prefix node_map} {
    global subckts devices ratings unrated isolated_wells watched_blocks watching watched
    lassign [instance_parts $words] model nodes
    set name $prefix[lindex $words 0]
    set mapped {}
    foreach node $nodes {
        lappend mapped [map_node $node $prefix $node_map]
    }
    if {[dict exists $subckts $model]} {
        set ports [dict get $subckts $model ports]
        if {[llength $ports] != [llength $mapped]} {
            fail "$name gives [llength $mapped] nodes to $model, which has [llength $ports]"
        }
        set inner {}
        foreach port $ports node $mapped { dict set inner $port $node }
        if {[dict exists $isolated_wells $model]} { list_wells $model $name. $inner }
        set watch [expr {$model in $watched_blocks}]
        incr watching $watch
        foreach line [dict get $subckts $model lines] {
            expand $line $name. $inner
        }
        incr watching -$watch
        return
    }
    if {$watching > 0} {
        foreach node $mapped {
            if {$node ne "0"} { dict set watched $node 1 }
        }
    }
    if {![string match sky130_fd_pr__* $model]} { fail "$name uses $model, which is neither defined nor a kit device" }
    set base [string range $model 14 end]
    if {[string match res_* $base]} { incr unrated; return }
    if {[string match diode_* $base] || [string match *__diode_* $model]} {
        lappend devices [list $name diode [lrange $mapped 0 1]]
        return
    }
    if {![dict exists $ratings $base]} { fail "$name is a $base, which has no rating here" }
    lappend devices [list $name $base $mapped]
}

# WELLS
# Every nMOS must sit in the substrate or in a listed p-well, so that a new isolated well can't go
# unjudged. A pMOS bulk that is a listed deep n-well is judged with it, any other is an n-well.
proc add_wells {} {
    global devices wells
    set pwells {}
    set dnwells {}
    foreach pair $wells {
        lassign $pair pwell dnwell
        dict set pwells $pwell 1
        if {$dnwell ni $dnwells} { lappend dnwells $dnwell }
    }
    set nwells {}
    foreach device $devices {
        lassign $device name base nodes
        if {![string match ?fet_* $base]} { continue }
        set bulk [lindex $nodes 3]
        if {[string index $base 0] eq "n"} {
            if {$bulk ne "0" && ![dict exists $pwells $bulk]} {
                fail "$name is an nMOS with its bulk on $bulk, which is neither the substrate nor an isolated p-well in the table"
            }
        } elseif {$bulk ne "0" && $bulk ni $dnwells && $bulk ni $nwells} {
            lappend nwells $bulk
        }
    }
    foreach dnwell $dnwells { lappend devices [list $dnwell dnwell [list $dnwell]] }
    foreach nwell $nwells { lappend devices [list $nwell nwell [list $nwell]] }
    foreach pair $wells { lappend devices [list [lindex $pair 1] pwell $pair] }
}

# WAVEFORM SCRIPT
proc probe {node} {
    if {$node eq "0"} { return "0*time" }
    return "v($node)"
}

# An n+ diffusion forward-biases when its bulk is above it, a p+ one when it is above its bulk.
proc forward_lines {out base} {
    if {[string index $base 0] eq "n"} {
        puts $out "let fd = vecmax(vb - vd)\nlet fs = vecmax(vb - vs)"
    } else {
        puts $out "let fd = vecmax(vd - vb)\nlet fs = vecmax(vs - vb)"
    }
}

proc write_script {path raw} {
    global devices ratings watched
    set out [open $path w]
    # Batch ngspice refuses an empty netlist and an exit with no simulation, hence the idle
    # resistor here and the quit at the end.
    puts $out "stress measurement\nr_idle idle 0 1\n.control\nload $raw"
    set index 0
    foreach device $devices {
        lassign $device name base nodes
        set kind [expr {[dict exists $ratings $base] ? [dict get $ratings $base kind] : $base}]
        switch -- $kind {
            nmos - pmos {
                lassign $nodes d g s b
                puts $out "let vd = [probe $d]\nlet vg = [probe $g]\nlet vs = [probe $s]\nlet vb = [probe $b]"
                puts $out "let lo = (vd lt vs)*vd + (vd ge vs)*vs\nlet hi = vd + vs - lo"
                if {$kind eq "nmos"} {
                    puts $out "let ref = lo\nlet j1 = vecmax(vd - vb)\nlet j2 = vecmax(vs - vb)"
                } else {
                    puts $out "let ref = hi\nlet j1 = vecmax(vb - vd)\nlet j2 = vecmax(vb - vs)"
                }
                puts $out "let ds = vecmax(abs(vd - vs))\nlet gs = vecmax(abs(vg - ref))\nlet bs = vecmax(abs(vb - ref))"
                forward_lines $out $base
                puts $out "echo \"device $index ds \$&ds gs \$&gs bs \$&bs junction \$&j1 junction \$&j2\
                    drain_forward \$&fd source_forward \$&fs\""
            }
            native {
                set names {vd vg vs vb}
                foreach node $nodes vector $names { puts $out "let $vector = [probe $node]" }
                set pairs {}
                foreach {a b} {0 1 0 2 0 3 1 2 1 3 2 3} {
                    puts $out "let p$a$b = vecmax(abs([lindex $names $a] - [lindex $names $b]))"
                    lappend pairs "pair \$&p$a$b"
                }
                forward_lines $out $base
                puts $out "echo \"device $index [join $pairs] drain_forward \$&fd source_forward \$&fs\""
            }
            capacitor {
                lassign $nodes top bottom
                puts $out "let plates = vecmax(abs([probe $top] - [probe $bottom]))"
                puts $out "echo \"device $index plates \$&plates\""
            }
            diode {
                lassign $nodes anode cathode
                puts $out "let reverse = vecmax([probe $cathode] - [probe $anode])"
                puts $out "echo \"device $index reverse \$&reverse\""
            }
            dnwell - nwell {
                set well [probe [lindex $nodes 0]]
                puts $out "let up = vecmax($well)\nlet down = vecmax(0 - $well)"
                puts $out "echo \"device $index $kind \$&up ${kind}_forward \$&down\""
            }
            pwell {
                lassign $nodes pwell dnwell
                puts $out "let under = vecmax([probe $dnwell] - [probe $pwell])"
                puts $out "let over = vecmax([probe $pwell] - [probe $dnwell])"
                puts $out "echo \"device $index pwell \$&under pwell_forward \$&over\""
            }
        }
        incr index
    }
    foreach node [dict keys $watched] {
        puts $out "let low = vecmin(v($node))\necho \"lowest $node \$&low\""
    }
    puts $out "echo stress done\nquit 0\n.endc\n.end"
    close $out
}

# JUDGING
proc limit_of {base term} {
    global ratings junction_rating
    if {$term in {junction reverse dnwell nwell pwell}} { return $junction_rating }
    return [dict get $ratings $base $term]
}

proc describe {device term} {
    global term_names
    lassign $device name base nodes
    return [string map [list <pwell> [lindex $nodes 0]] [dict get $term_names $term]]
}

proc judge {lines} {
    global devices forward_terms watched
    set worst -1.0
    set forward ""
    set well_forward ""
    set lowest ""
    set lowest_node ""
    set seen 0
    set lows 0
    set done 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "stress" && [lindex $words 1] eq "done"} { set done 1; continue }
        if {[lindex $words 0] eq "lowest"} {
            lassign $words - node value
            if {![dict exists $watched $node] || ![string is double -strict $value]} {
                fail "unreadable line from ngspice: $line"
            }
            if {$lowest eq "" || $value < $lowest} {
                set lowest $value
                set lowest_node $node
            }
            incr lows
            continue
        }
        if {[lindex $words 0] ne "device"} { continue }
        set index [lindex $words 1]
        if {![string is integer -strict $index] || $index < 0 || $index >= [llength $devices]} {
            fail "unreadable line from ngspice: $line"
        }
        set device [lindex $devices $index]
        lassign $device name base
        foreach {term value} [lrange $words 2 end] {
            if {![string is double -strict $value]} { fail "no value for $name $term: $line" }
            if {$term in $forward_terms} {
                if {$forward eq "" || $value > $forward} {
                    set forward $value
                    set forward_text "$name ([describe $device $term], [format %.3f $value] V)"
                }
                if {$term eq "pwell_forward" && ($well_forward eq "" || $value > $well_forward)} {
                    set well_forward $value
                }
                continue
            }
            set ratio [expr {$value / [limit_of $base $term]}]
            if {$ratio > $worst} {
                set worst $ratio
                set worst_text "$name ([describe $device $term], [format %.2f $value] V against [limit_of $base $term] V)"
            }
        }
        incr seen
    }
    if {!$done || $seen != [llength $devices] || $lows != [dict size $watched]} {
        fail "ngspice reported $seen of [llength $devices] devices and wells and $lows of [dict size $watched] watched nodes"
    }
    if {$forward eq ""} { fail "no junction was judged for forward bias" }
    return [list $worst $worst_text $forward $forward_text $well_forward $lowest $lowest_node]
}

# MAIN
if {[lindex $argv 0] ne "report"} {
    puts stderr "usage: stress.tcl report ?RAW ...? (reads run.sp and stress.raw or the named raw files in \$SIGNOFF_DIR)"
    exit 2
}
set raw_names [lrange $argv 1 end]
if {[llength $raw_names] == 0} { set raw_names stress.raw }
if {![info exists env(SIGNOFF_DIR)]} { fail "SIGNOFF_DIR is not set" }
set dir $env(SIGNOFF_DIR)

set subckts {}
set top_lines {}
set devices {}
set wells {}
set watched {}
set watching 0
set unrated 0
load_netlist [file join $dir run.sp]
foreach line $top_lines { expand $line "" {} }
if {[llength $devices] == 0} { fail "no rated device in the netlist" }
set rated [llength $devices]
add_wells

# RUNS
# Every raw file is one run of the same netlist, and each figure is the worst over the runs.
set worst ""
set forward ""
set well_forward ""
set lowest ""
foreach raw_name $raw_names {
    set raw [file join $dir $raw_name]
    if {![file readable $raw]} { fail "no waveforms at $raw" }
    set script [file join $dir stress_[file rootname $raw_name].cir]
    write_script $script $raw
    if {[catch {exec ngspice -b $script 2>@1} output]} { fail "ngspice failed on $raw_name: [string range $output end-400 end]" }
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error} $line]} { fail "ngspice on $raw_name: $line" }
    }
    lassign [judge [split $output \n]] run_worst run_worst_text run_forward run_forward_text run_well run_lowest run_lowest_node
    if {$worst eq "" || $run_worst > $worst} {
        set worst $run_worst
        set worst_text "$run_worst_text in $raw_name"
    }
    if {$forward eq "" || $run_forward > $forward} {
        set forward $run_forward
        set forward_text "$run_forward_text in $raw_name"
    }
    if {$run_well ne "" && ($well_forward eq "" || $run_well > $well_forward)} { set well_forward $run_well }
    if {$run_lowest ne "" && ($lowest eq "" || $run_lowest < $lowest)} {
        set lowest $run_lowest
        set lowest_text "$run_lowest_node in $raw_name"
    }
}

# A forward figure below zero means every such junction stayed reverse-biased, which reads as no
# forward bias at all.
puts "stress: $rated devices and [expr {[llength $devices] - $rated}] well junctions rated, $unrated resistors carry no rating"
puts "stress: highest is $worst_text"
puts "stress_pct = [format %.1f [expr {100.0 * $worst}]]"
puts "stress: largest forward bias is $forward_text"
puts "junction_forward_v = [format %.3f [expr {max(0.0, $forward)}]]"
if {[llength $wells] > 0} { puts "well_forward_v = [format %.3f [expr {max(0.0, $well_forward)}]]" }
if {[dict size $watched] > 0} {
    puts "stress: lowest node is $lowest_text"
    puts "lowest_node_v = [format %.3f $lowest]"
}
