namespace eval skarv {}

# The generator's check procedure may round or clamp a parameter. A changed parameter is an
# error, so that the table in skarv/magic.py always says what is drawn.
proc skarv::device {name generator parameters path} {
    if {[info commands ::sg13g2::${generator}_draw] eq ""} {
        error "the kit has no generator ::sg13g2::${generator}_draw"
    }
    if {[cellname list exists $name] ne 0} {
        error "the cell $name exists already"
    }
    cellname create $name
    load $name
    box values 0 0 0 0

    set wanted [dict merge [::sg13g2::${generator}_defaults] $parameters]
    set checked [::sg13g2::${generator}_check $wanted]
    dict for {key value} $parameters {
        set drawn [dict get $checked $key]
        if {[string is double -strict $value] && [string is double -strict $drawn]} {
            set changed [expr {$drawn != $value}]
        } else {
            set changed [expr {$drawn ne $value}]
        }
        if {$changed} {
            error "$name: the generator changed $key from $value to [dict get $checked $key]"
        }
    }
    ::sg13g2::${generator}_draw $checked

    select top cell
    gds write $path
    puts "DEVICE $name [box values]"
}

proc skarv::devices {folder table} {
    random seed 1
    gds datestamp 0
    drc off
    foreach {name generator parameters} $table {
        skarv::device $name $generator $parameters [file join $folder $name.gds]
    }
}
