# Pump array of spice/pump.spice, drawn in Magic from the kit's device generators.

set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir
cd $out_dir

# STAGE DEVICES
# One line a device. A pair is drawn in both branches, mirrored about the stage axis; a single
# device sits in the upper row only. Nets: fly is the branch's own flying node, cross the other
# branch's, in and out the stage input and output, well the stage's n-well and deep n-well.
# The nMOS devices come first, because they share the p-well at the left of the stage.
set devices {
    {n nfet 2   fly  cross in   in   pair}
    {v pfet 4   well out   in   well single}
    {v pfet 4   well out   in   well single}
    {p pfet 2.5 fly  cross out  well pair}
    {p pfet 2.5 fly  cross out  well pair}
    {w pfet 1   fly  cross well well pair}
}

# Flying capacitor of each stage: MIM units a stack, stacks from the phase line inwards
set stacks {{2} {2} {4 4} {4 4} {4 4} {4 4}}
set ports {vdd v1 v2 v3 v4 v5 vout}

# PLAN (um)
set mim_size 22.2
set mim_gap 1.2                 ;# generator's own array spacing between units
set row_pitch 25.0              ;# leaves room for a met4 collector between rows
set stage_gap 3.0
set grid 0.005

# HELPERS
proc um {value} {
    global grid
    return [format "%.3fum" [expr {round($value / $grid) * $grid}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc place {cell x y {orientation ""}} {
    box values [um $x] [um $y] [um $x] [um $y]
    if {$orientation eq ""} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orientation child 0 0
    }
    select clear
}

# Bounding box of a cell in um
proc extent {cell} {
    load $cell -silent
    box values 1um 0 1um 0
    set scale [expr {1.0 / [lindex [box values] 0]}]
    select top cell
    set values {}
    foreach value [box values] { lappend values [expr {$value * $scale}] }
    return $values
}

# GENERATED CELLS
proc generate {cell device parameters} {
    load $cell -silent
    box values 0 0 0 0
    set generator sky130::sky130_fd_pr__$device
    ${generator}_draw [dict merge [${generator}_defaults] $parameters]
    return [extent $cell]
}

# Gate contact on the upper end only and met1 on the left guard ring side, so that source,
# drain and body leave downwards and the gate upwards.
foreach device $devices {
    lassign $device name kind width
    set cell pump_${kind}_[string map {. p} $width]
    if {![info exists size($cell)]} {
        set size($cell) [generate $cell ${kind}_g5v0d10v5 [list w $width l 0.5 botc 0 viagl 100]]
    }
}
set mim_box [generate pump_mim cap_mim_m3_1 [list w $mim_size l $mim_size]]
set mim_pitch [expr {[lindex $mim_box 2] - [lindex $mim_box 0] + $mim_gap}]

# Unit as the generator draws it, about its met3 centre: top plate met4 (left, right, half
# height), the met4 strip over the bottom plate contact at the right, and the stub that leaves
# the top plate, 2 um wide on the centre of the capacitor.
set plate {-11.635 10.175 10.905}
set strip {11.53 12.01 11.24}
set stub {-1.73 0.27}
set mim_half [lindex $mim_box 3]
set rows_per_branch [tcl::mathfunc::max {*}[lmap stack $stacks {llength $stack}]]

# STAGE BLOCK
# Devices in two mirrored rows about the axis. Source, drain and body drop on met1 legs to
# met2 tracks between the rows, gates rise to tracks outside the rows, and met3 links join the
# tracks of one net. in and out share the track on the axis line, split between the nMOS and
# pMOS devices, so that straight met2 runs from stage to stage.
set central {fly_t 1.2 io 0.4 well -0.4 fly_b -1.2}
set row_base 2.0
set track_width 0.4
set leg_width 0.26
# met1 of the generated devices: source and drain strips either side of the gate, left guard
# ring side, and the gate contact just past the end of the channel
set legs {source -0.395 drain 0.395 body -1.065}
set gate_reach 0.05

proc net_of {role half} {
    switch -- $role {
        fly   { return [expr {$half > 0 ? "fly_t" : "fly_b"}] }
        cross { return [expr {$half > 0 ? "fly_b" : "fly_t"}] }
        default { return $role }
    }
}

proc track_of {net} {
    return [expr {$net in {in out} ? "io" : $net}]
}

# Records a via at x onto the track of a net at y (via1 from a met1 leg, via2 from a met3 link)
proc reach {net x y {via via1}} {
    global reach
    lappend reach($net,$y) [list $x $via]
}

proc draw_block {x0} {
    global devices size central row_base track_width leg_width legs gate_reach reach
    array unset reach

    # columns, with the p-well hole around the nMOS devices
    set margin 0.4
    set columns {}
    set previous ""
    foreach device $devices {
        lassign $device name kind width
        set cell pump_${kind}_[string map {. p} $width]
        lassign $size($cell) left bottom right top
        if {$previous eq ""} {
            set x $x0
            set hole_left [expr {$x + $left - $margin}]
        } elseif {$kind ne [lindex $previous 0]} {
            set hole_right [expr {[lindex $previous 1] + $margin}]
            set x [expr {$hole_right - $left}]
        } else {
            set x [expr {[lindex $previous 1] + $margin - $left}]
        }
        lappend columns [list $device $cell $x $top]
        set previous [list $kind [expr {$x + $right}]]
    }
    set block_right [lindex $previous 1]
    set x_last [lindex $columns end 2]

    # device rows and legs
    set device_top 0
    set hole_top 0
    set gate_nets(1) {}
    set gate_nets(-1) {}
    foreach column $columns {
        lassign $column device cell x half_height
        lassign $device name kind width drain gate source body rows
        set y [expr {$row_base + $half_height}]
        set device_top [expr {max($device_top, $y + $half_height)}]
        if {$kind eq "nfet"} { set hole_top [expr {max($hole_top, $y + $half_height + $margin)}] }
        foreach half {1 -1} {
            if {$half < 0 && $rows ne "pair"} continue
            set yc [expr {$half * $y}]
            place $cell $x $yc [expr {$half > 0 ? "" : "v"}]
            foreach {terminal dx} $legs {
                set net [net_of [set $terminal] $half]
                set ty [dict get $central [track_of $net]]
                set xl [expr {$x + $dx}]
                rect metal1 [expr {$xl - $leg_width / 2}] $yc [expr {$xl + $leg_width / 2}] \
                    [expr {$ty - $half * $track_width / 2}]
                reach $net $xl $ty
            }
            set net [net_of $gate $half]
            if {$net ni $gate_nets($half)} { lappend gate_nets($half) $net }
            lappend gate_legs($half) [list $net $x [expr {$yc + $half * ($width / 2.0 + $gate_reach)}]]
        }
    }

    # gate tracks outside the rows
    foreach half {1 -1} {
        set index 0
        foreach net $gate_nets($half) {
            set outer($half,$net) [expr {$half * ($device_top + 0.3 + 0.8 * $index)}]
            incr index
        }
        foreach leg $gate_legs($half) {
            lassign $leg net x y
            set ty $outer($half,$net)
            rect metal1 [expr {$x - $leg_width / 2}] $y [expr {$x + $leg_width / 2}] \
                [expr {$ty + $half * $track_width / 2}]
            reach $net $x $ty
        }
    }

    # wells: deep n-well with its n-well ring, p-well hole for the nMOS devices
    set dnwell_left [expr {$hole_left - 1.1}]
    set dnwell_right [expr {$block_right + 0.5}]
    set dnwell_top [expr {$device_top + 0.5}]
    rect dnwell $dnwell_left [expr {-$dnwell_top}] $dnwell_right $dnwell_top
    set nwell_left [expr {$dnwell_left - 0.4}]
    set nwell_right [expr {$dnwell_right + 0.4}]
    set nwell_top [expr {$dnwell_top + 0.4}]
    rect nwell $nwell_left [expr {-$nwell_top}] $hole_left $nwell_top
    rect nwell $hole_right [expr {-$nwell_top}] $nwell_right $nwell_top
    rect nwell $hole_left $hole_top $hole_right $nwell_top
    rect nwell $hole_left [expr {-$hole_top}] $hole_right [expr {-$nwell_top}]
    rect pwell $hole_left [expr {-$hole_top}] $hole_right $hole_top

    # links: fly nets at the left, out at the right
    set links [list fly_t [expr {$hole_left - 0.4}] fly_b [expr {$hole_left - 1.2}] \
        out [expr {$block_right + 0.3}]]
    set via3_y [expr {$dnwell_top + 2.4}]
    foreach {net xl} $links {
        set ys [list [dict get $central [track_of $net]]]
        foreach half {1 -1} {
            if {[info exists outer($half,$net)]} { lappend ys $outer($half,$net) }
        }
        foreach y $ys { reach $net $xl $y via2 }
        set low [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
        if {$net eq "fly_t"} { set high $via3_y }
        if {$net eq "fly_b"} { set low [expr {-$via3_y}] }
        rect metal3 [expr {$xl - 0.2}] [expr {$low - 0.2}] [expr {$xl + 0.2}] [expr {$high + 0.2}]
        if {$net in {fly_t fly_b}} {
            set y [expr {$net eq "fly_t" ? $via3_y : -$via3_y}]
            square metal3 $xl $y 0.6
            square via3 $xl $y 0.4
            square metal4 $xl $y 0.6
        }
    }

    # well exit towards the well capacitor
    set well_exit [expr {$block_right + 1.2}]
    set y [dict get $central well]
    reach well $well_exit $y via2
    square metal3 $well_exit $y 0.6
    square via3 $well_exit $y 0.4
    square metal4 $well_exit $y 0.6

    # tracks with their vias
    foreach key [array names reach] {
        lassign [split $key ,] net y
        set xs {}
        foreach point $reach($key) { lappend xs [lindex $point 0] }
        set xs [lsort -real $xs]
        rect metal2 [expr {[lindex $xs 0] - 0.2}] [expr {$y - $track_width / 2}] \
            [expr {[lindex $xs end] + 0.2}] [expr {$y + $track_width / 2}]
        foreach point $reach($key) {
            lassign $point x via
            square $via $x $y [expr {$via eq "via1" ? 0.26 : 0.28}]
        }
    }

    # substrate ring on vss around the n-well ring
    set ring_left [expr {$nwell_left - 1.5}]
    set ring_right [expr {$nwell_right + 1.5}]
    set ring_top [expr {$nwell_top + 1.5}]
    tap_ring $ring_left [expr {-$ring_top}] $ring_right $ring_top
    set vss_y [expr {-$ring_top + 0.25}]
    for {set x [expr {$ring_left + 1.0}]} {$x < $ring_right - 0.8} {set x [expr {$x + 2.0}]} {
        square via1 $x $vss_y 0.26
    }

    return [dict create left $ring_left right $ring_right top $ring_top vss_y $vss_y \
        io_left [expr {$x0 - 1.0}] io_right [expr {$block_right + 0.4}] \
        well_exit $well_exit via3_y $via3_y fly_t [dict get $links fly_t] fly_b [dict get $links fly_b]]
}

# Tap ring of 0.5 um with licon, li, mcon and met1 on every side
proc tap_ring {x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 [expr {$x1 + 0.5}] $y2  [expr {$x2 - 0.5}] $y1 $x2 $y2 \
            $x1 $y1 $x2 [expr {$y1 + 0.5}]  $x1 [expr {$y2 - 0.5}] $x2 $y2] {
        rect mvpsubdiff $a $b $c $d
        set vertical [expr {$c - $a < $d - $b}]
        foreach {layer width inset} {locali 0.33 0.085 metal1 0.37 0.065 mvpsubdiffcont 0.17 0.6 viali 0.17 0.6} {
            set half [expr {$width / 2.0}]
            if {$vertical} {
                set middle [expr {($a + $c) / 2.0}]
                rect $layer [expr {$middle - $half}] [expr {$b + $inset}] [expr {$middle + $half}] [expr {$d - $inset}]
            } else {
                set middle [expr {($b + $d) / 2.0}]
                rect $layer [expr {$a + $inset}] [expr {$middle - $half}] [expr {$c - $inset}] [expr {$middle + $half}]
            }
        }
    }
}

# STAGE CELL
# Rows of MIM units above and below the axis row, the first row of each branch on its phase
# line. Collectors on met4 run in the gaps between rows: top plates and the bottom plate strips
# of the next row meet there (midpoint), and the top plates of the row nearest the axis
# (flying node) drop onto the block's link. The axis row holds the block and the two bulk
# capacitor units, well to well_mid beside the block and well_mid to vss after it.
proc draw_stage {cell stack} {
    global mim_box mim_pitch mim_half plate strip stub row_pitch rows_per_branch stage_gap
    load $cell -silent
    set block [draw_block 4.8]
    set mim_left [expr {-[lindex $mim_box 0]}]
    lassign $stub stub_left stub_right

    # axis row
    set upper_x [expr {[dict get $block right] + 1.5 + $mim_left}]
    set lower_x [expr {$upper_x + $mim_pitch}]
    place pump_mim $upper_x 0
    place pump_mim $lower_x 0
    set well_exit [dict get $block well_exit]
    rect metal4 [expr {$well_exit - 0.3}] -0.7 [expr {$upper_x + [lindex $plate 0] + 0.5}] -0.1
    rect metal4 [expr {$upper_x + [lindex $strip 0]}] -3.0 [expr {$lower_x + [lindex $plate 0] + 0.6}] 3.0
    set vss_y [dict get $block vss_y]
    square via2 [expr {$lower_x + ([lindex $plate 1] + [lindex $strip 0]) / 2}] $vss_y 0.28

    set units [tcl::mathfunc::max {*}$stack]
    set width [expr {max($lower_x + $mim_left, ($units - 1) * $mim_pitch + 2 * $mim_left)}]
    set end [expr {$width + $stage_gap}]

    # straight lines from stage to stage
    set io_y 0.4
    rect metal2 0 [expr {$io_y - 0.2}] [dict get $block io_left] [expr {$io_y + 0.2}]
    rect metal2 [dict get $block io_right] [expr {$io_y - 0.2}] $end [expr {$io_y + 0.2}]
    rect metal2 0 [expr {$vss_y - 0.25}] $end [expr {$vss_y + 0.25}]
    set outer [expr {$rows_per_branch * $row_pitch + $mim_half}]
    foreach side {1 -1} {
        rect metal3 0 [expr {$side * ($outer - 0.3)}] $end [expr {$side * ($outer + 3.7)}]
    }

    # branch rows, mirrored about the axis
    foreach side {1 -1} {
        set centre [expr {$rows_per_branch * $row_pitch}]
        set rows {}
        foreach count $stack {
            set xs {}
            for {set i 0} {$i < $count} {incr i} {
                set x [expr {$mim_left + $i * $mim_pitch}]
                place pump_mim $x [expr {$side * $centre}]
                lappend xs $x
            }
            lappend rows [list $centre $xs]
            set centre [expr {$centre - $row_pitch}]
        }

        # midpoint collectors between rows
        for {set r 0} {$r < [llength $rows] - 1} {incr r} {
            lassign [lindex $rows $r] outer_centre outer_xs
            lassign [lindex $rows [expr {$r + 1}]] inner_centre inner_xs
            set low [expr {$inner_centre + 11.6}]
            set high [expr {$inner_centre + 12.6}]
            set xs {}
            foreach x $outer_xs {
                rect metal4 [expr {$x + $stub_left}] [expr {$side * $low}] [expr {$x + $stub_right}] \
                    [expr {$side * ($outer_centre - [lindex $plate 2] + 0.2)}]
                lappend xs [expr {$x + $stub_left}]
            }
            foreach x $inner_xs {
                rect metal4 [expr {$x + [lindex $strip 0]}] [expr {$side * ($inner_centre + [lindex $strip 2] - 0.2)}] \
                    [expr {$x + [lindex $strip 1]}] [expr {$side * $high}]
                lappend xs [expr {$x + [lindex $strip 1]}]
            }
            rect metal4 [tcl::mathfunc::min {*}$xs] [expr {$side * $low}] \
                [tcl::mathfunc::max {*}$xs] [expr {$side * $high}]
        }

        # flying node collector and drop onto the link
        lassign [lindex $rows end] inner_centre inner_xs
        set low [expr {$inner_centre - 12.6}]
        set high [expr {$inner_centre - 11.6}]
        set link [dict get $block [expr {$side > 0 ? "fly_t" : "fly_b"}]]
        set xs [list [expr {$link - 0.3}]]
        foreach x $inner_xs {
            rect metal4 [expr {$x + $stub_left}] [expr {$side * $low}] [expr {$x + $stub_right}] \
                [expr {$side * ($inner_centre - [lindex $plate 2] + 0.2)}]
            lappend xs [expr {$x + $stub_right}]
        }
        rect metal4 [tcl::mathfunc::min {*}$xs] [expr {$side * $low}] \
            [tcl::mathfunc::max {*}$xs] [expr {$side * $high}]
        rect metal4 [expr {$link - 0.3}] [expr {$side * ([dict get $block via3_y] - 0.3)}] \
            [expr {$link + 0.3}] [expr {$side * $high}]
    }
    return [list $width $io_y $vss_y $outer]
}

# ARRAY
# Ports go on the straight lines between stages: the stage input line at the left end, each
# stage output in the gap after its stage, vss and the phase lines at the left end.
load pump -silent
set x 0
set labels [list [lindex $ports 0] 0.5]
foreach stack $stacks port [lrange $ports 1 end] {
    set cell pump_stage_[join $stack _]
    if {![info exists stage($cell)]} {
        set stage($cell) [draw_stage $cell $stack]
    }
    lassign $stage($cell) width io_y vss_y outer
    load pump -silent
    place $cell $x 0
    set x [expr {$x + $width + $stage_gap}]
    lappend labels $port [expr {$x - $stage_gap / 2}]
}

load pump -silent
foreach {name x} $labels {
    lappend ports_at $name $x $io_y metal2
}
lappend ports_at vss 0.5 $vss_y metal2 phi1 0.5 [expr {$outer + 1.7}] metal3 \
    phi2 0.5 [expr {-$outer - 1.7}] metal3
foreach {name x y layer} $ports_at {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    paint $layer
    label $name c $layer
    port make
}

select top cell
gds write pump.gds
