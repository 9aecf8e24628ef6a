namespace eval skarv {}

proc skarv::port_names {} {
    set names {}
    set index [port first]
    while {$index ne "" && $index >= 0} {
        lappend names [port $index name]
        set index [port $index next]
    }
    return [lsort -unique $names]
}

# Write the abstract of one cell from its GDS. ports holds {name class use} in the schematic's
# order, which becomes the order of the LEF pins.
proc skarv::abstract {cell gds path macro_class site symmetry ports} {
    drc off
    gds read $gds
    if {[cellname list exists $cell] eq 0} {
        error "$gds holds no cell $cell"
    }
    load $cell
    select top cell
    if {[property FIXED_BBOX] eq ""} {
        error "$cell has no prBoundary, so its size is unknown"
    }

    # ports in schematic order
    set wanted [lmap {name class use} $ports {set name}]
    set found [skarv::port_names]
    foreach name $found {
        if {[lsearch -exact $wanted $name] < 0} {
            error "$cell has a port label $name that the schematic lacks"
        }
    }
    foreach name $wanted {
        if {[lsearch -exact $found $name] < 0} {
            error "$cell has no port label $name"
        }
    }
    # Every index is moved out of the way first, so that no two ports share one while they are
    # renumbered.
    set spare 1000
    foreach name $wanted {
        port $name index [incr spare]
    }
    set index 0
    foreach {name class use} $ports {
        port $name index [incr index]
        if {$class ne ""} {
            port $name class $class
        }
        port $name use $use
        if {$use eq "power" || $use eq "ground"} {
            port $name shape abutment
        }
    }

    property LEFclass $macro_class
    property LEFsite $site
    property LEFsymmetry $symmetry

    # Without -pinonly a PORT takes all of its net, GatPoly included, not only the labelled pin shape.
    lef write $path -pinonly
}
