# Flat capacitance extraction
crashbackups stop
drc off

# Flatten the cell before extracting, so that every finger carries its own junction areas
# instead of a node's whole area landing on the first device that Magic writes.
if {[catch {
    gds read $env(EXTRACT_GDS)
    if {[cellname list exists $env(EXTRACT_CELL)] eq 0} {
        error "cell $env(EXTRACT_CELL) is not in $env(EXTRACT_GDS)"
    }
    load $env(EXTRACT_CELL)
    flatten flat
    load flat
    select top cell

    extract do local
    extract no resistance
    extract do aliases
    extract all

    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o flat.spice
    feedback save feedback.txt
} problem]} {
    puts "extract: error: $problem"
} else {
    puts "extract: finished"
}
quit -noprompt
