# drawing helpers shared by the cells' layout scripts, in um

proc at {value} { expr {round($value * 200)} }

proc rect {layer x1 y1 x2 y2} {
    box values [at [expr {min($x1, $x2)}]] [at [expr {min($y1, $y2)}]] \
        [at [expr {max($x1, $x2)}]] [at [expr {max($y1, $y2)}]]
    paint $layer
}

proc pin {net layer x y} {
    box values [at [expr {$x - 0.2}]] [at [expr {$y - 0.2}]] [at [expr {$x + 0.2}]] [at [expr {$y + 0.2}]]
    label $net c $layer
    port make
}

proc middle {rect} { expr {([lindex $rect 1] + [lindex $rect 3]) / 2.0} }

proc box_of {part} { dict get $part [expr {[dict exists $part ring] ? "ring" : "box"}] }

# kit devices

# Each generated cell is drawn once and placed by its origin, which the kit puts at the device centre.
proc gen {type params} {
    global cells
    set key [list $type $params]
    if {![dict exists $cells $key]} {
        box values 0 0 0 0
        magic::gencell sky130::$type probe {*}$params
        select cell probe
        lassign [box values] x1 y1 x2 y2
        dict set cells $key [list [instance list celldef probe] \
            [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
        delete
    }
    dict get $cells $key
}

proc place {name type params x y {orient 0}} {
    lassign [gen $type $params] def width height
    getcell $def $orient child 0 0 parent [at $x]i [at $y]i
    identify $name
}

# guard ring of taps through the contact centre lines, drawn by the kit, with metal1 over it: p+ on
# the substrate (vss), or n+ in an n-well (vdd)
proc guard_ring {kind x1 y1 x2 y2} {
    box values [at $x1] [at $y1] [at $x2] [at $y2]
    if {$kind eq "p"} {
        sky130::subconn_guard_draw
    } else {
        suspendall
        tech unlock *
        sky130::guard_ring_draw nsc nsd
        tech revert
        resumeall
    }
    foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2  $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        rect m1 [expr {$a - 0.145}] [expr {$b - 0.145}] [expr {$c + 0.145}] [expr {$d + 0.145}]
    }
    rect mcon [expr {$x1 - 0.085}] [expr {$y1 + 0.3}] [expr {$x1 + 0.085}] [expr {$y2 - 0.3}]
    rect mcon [expr {$x2 - 0.085}] [expr {$y1 + 0.3}] [expr {$x2 + 0.085}] [expr {$y2 - 0.3}]
    rect mcon [expr {$x1 + 0.3}] [expr {$y1 - 0.085}] [expr {$x2 - 0.3}] [expr {$y1 + 0.085}]
    rect mcon [expr {$x1 + 0.3}] [expr {$y2 - 0.085}] [expr {$x2 - 0.3}] [expr {$y2 + 0.085}]
}
