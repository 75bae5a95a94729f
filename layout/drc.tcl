# Magic's full DRC of the written GDS. Prints every violation and exits 1 if there is one.

if {[catch {
    gds read build/layout/pump.gds
    load pump
    select top cell
    expand
    drc euclidean on
    drc style drc(full)
    box grow c 10um
    drc check
    drc catchup
    set count 0
    foreach {why boxes} [drc listall why] {
        puts "magic drc: $why at [lindex $boxes 0] ([llength $boxes] in all)"
        incr count [llength $boxes]
    }
} message]} {
    puts "magic drc: could not run: $message"
    exit 2
}
puts "magic drc: $count violations"
exit [expr {$count > 0}]
