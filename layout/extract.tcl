# Flat extraction of the written GDS: a netlist for LVS and one with capacitance only.

if {[catch {
    cd build/layout
    gds read pump.gds
    load pump
    flatten pump_flat
    load pump_flat
    select top cell
    extract no all
    extract do local
    extract all
    ext2spice lvs
    ext2spice -o pump_lvs.spice

    extract do all
    extract all
    ext2spice default
    ext2spice cthresh 0
    ext2spice -o pump_pex.spice
} message]} {
    puts "extract: $message"
    exit 2
}
exit 0
