# Drawn cells extracted for simulation

crashbackups stop
if {[catch {
    drc off
    cd build/layout

    # extract each drawn cell flat, wiring capacitance only
    foreach cell {trimdac preamp} {
        gds read $cell.gds
        load $cell
        select top cell
        expand
        extract do local
        extract no resistance
        extract do aliases
        extract all
        ext2spice lvs
        ext2spice hierarchy off
        ext2spice subcircuit top on
        ext2spice cthresh 0
        ext2spice -o $cell.flat.spice
        puts "extract: wrote build/layout/$cell.flat.spice"
    }
} msg]} {
    puts "extract: error: $msg"
    exit 1
}
quit -noprompt
