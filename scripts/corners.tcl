# the supply of every corner, from the locked limits
proc corner_supplies {path} {
    set stream [open $path]
    set text [read $stream]
    close $stream
    set supplies {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp {^\s*\[\[(\w+)\]\]} $line -> section]} {
            set inside [expr {$section eq "corner"}]
            set name ""
        } elseif {$inside && [regexp {^\s*name\s*=\s*"(\w+)"} $line -> name]} {
        } elseif {$inside && $name ne "" && [regexp {^\s*vdd\s*=\s*([0-9.]+)} $line -> vdd]} {
            dict set supplies $name $vdd
        }
    }
    return $supplies
}
