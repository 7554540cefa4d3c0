# Wiring capacitance of one flat cell in Magic

# take the layout, its cell and the netlist to write from the caller
proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc capacitance {} {
    set gds [setting KUIO_EXTRACT_GDS]
    set cell [setting KUIO_EXTRACT_CELL]
    set spice [setting KUIO_EXTRACT_SPICE]

    # read the labelled copy
    crashbackups stop
    drc off
    gds read $gds
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        error "$gds holds no cell $cell"
    }
    load $cell
    select top cell
    expand

    # extract capacitance to substrate and between nets, and no resistance
    extract style ngspice()
    extract do local
    extract do capacitance
    extract do coupling
    extract do aliases
    extract no resistance
    extract no length
    extract all

    # write every capacitor, however small, under the label names
    ext2spice format ngspice
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o $spice
    puts "kuio_capacitance: wrote $spice"
}

if {[catch capacitance problem]} {
    puts "kuio_capacitance: failed: $problem"
}
quit -noprompt
