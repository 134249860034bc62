# Magic extraction of a routed reference, capacitance only, with the options that signoff extract uses for
# our cells. Run in the output folder with REFERENCE_GDS and REFERENCE_TOP set:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc extract.tcl
# It writes TOP.spice there, one flat subcircuit named TOP.
crashbackups stop
if {[catch {
    set top $::env(REFERENCE_TOP)
    drc off
    gds read $::env(REFERENCE_GDS)
    if {[cellname list exists $top] eq 0} { error "the GDS has no cell $top" }

    # The block's pin labels become its ports, because the flow writes them without port marks. The
    # netlist is written flat, and extraction counts the coupling between the kit's cells and the routing.
    load $top
    select top cell
    expand
    port makeall

    extract do local
    extract no resistance
    extract do aliases
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o $top.spice
} problem]} {
    puts "Error: $problem"
    quit -noprompt
}
puts "EXTRACTION FINISHED"
quit -noprompt
