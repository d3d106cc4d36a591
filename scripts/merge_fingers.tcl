# usage: tclsh scripts/merge_fingers.tcl IN OUT
# The chain simulates each extracted cell with the parallel fingers of a transistor as one device of
# the total width and finger count, as the schematic gives it, because hundreds of single fingers
# made its benches three times slower.

namespace eval fingers {}

proc fingers::fail {message} {
    error "merge_fingers: $message"
}

# a SPICE number with its scale suffix, such as 1.95106k
proc fingers::number {text} {
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(t|g|meg|k|mil|m|u|n|p|f)?$} $text -> mantissa suffix]} {
        return ""
    }
    set scale [dict get {"" 1 t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} [string tolower $suffix]]
    return [expr {$mantissa * $scale}]
}

# a line's name, nodes, model and parameters; continuation lines are joined first
proc fingers::device {line} {
    set words [regexp -all -inline {\S+} $line]
    set nodes {}
    set params [dict create]
    foreach word [lrange $words 1 end] {
        if {[regexp {^([A-Za-z_]\w*)=(.*)$} $word -> key value]} {
            set number [number $value]
            if {$number eq ""} {
                fail "$key=$value is not a number in: $line"
            }
            dict set params [string tolower $key] $number
        } elseif {[dict size $params]} {
            fail "a node after the parameters in: $line"
        } else {
            lappend nodes $word
        }
    }
    set model [lindex $nodes end]
    set nodes [lrange $nodes 0 end-1]
    return [list [lindex $words 0] $nodes $model $params]
}

proc fingers::is_mos {model} {
    regexp {^sky130_fd_pr__[np]fet_} $model
}

proc fingers::merge {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line]} {
            if {![llength $lines]} {
                fail "a continuation line with nothing before it"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    if {![llength [lsearch -all -regexp $lines {^\.subckt\s}]]} {
        fail "no .subckt in the netlist"
    }

    # group the fingers: same model, gate, bulk, w and l, and the same pair of diffusion nets
    set groups [dict create]
    set order {}
    foreach line $lines {
        if {![regexp -nocase {^x} $line]} {
            lappend order [list line $line]
            continue
        }
        lassign [device $line] name nodes model params
        if {![is_mos $model]} {
            lappend order [list line $line]
            continue
        }
        if {[llength $nodes] != 4} {
            fail "a transistor without four nodes in: $line"
        }
        foreach key {w l} {
            if {![dict exists $params $key]} {
                fail "no $key in: $line"
            }
        }
        if {[dict exists $params nf] && [dict get $params nf] != 1} {
            fail "a device of more than one finger in: $line"
        }
        lassign $nodes drain gate source bulk
        set pair [lsort [list $drain $source]]
        set key [list $model $gate $bulk {*}$pair [dict get $params w] [dict get $params l]]
        if {![dict exists $groups $key]} {
            lappend order [list group $key]
            dict set groups $key [list $name $drain {}]
        }
        # the first finger's drain keeps its side, so a turned finger adds its areas crosswise
        lassign [dict get $groups $key] first first_drain sums
        set turned [expr {$drain ne $first_drain}]
        foreach {drain_key source_key} {ad as pd ps} {
            foreach {target from} [list $drain_key [expr {$turned ? $source_key : $drain_key}] \
                    $source_key [expr {$turned ? $drain_key : $source_key}]] {
                set value [expr {[dict exists $params $from] ? [dict get $params $from] : 0.0}]
                set total [expr {[dict exists $sums $target] ? [dict get $sums $target] : 0.0}]
                dict set sums $target [expr {$total + $value}]
            }
        }
        dict incr sums nf
        dict set groups $key [list $first $first_drain $sums]
    }

    set out {}
    foreach item $order {
        lassign $item kind value
        if {$kind eq "line"} {
            lappend out $value
            continue
        }
        lassign $value model gate bulk first second w l
        lassign [dict get $groups $value] name drain sums
        set source [expr {$drain eq $first ? $second : $first}]
        set nf [dict get $sums nf]
        set fields [list $name $drain $gate $source $bulk $model]
        foreach key {ad pd as ps} {
            lappend fields $key=[format %.6g [dict get $sums $key]]
        }
        lappend fields w=[format %.6g [expr {$w * $nf}]] l=$l nf=$nf
        lappend out [join $fields " "]
    }
    return [join $out \n]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    lassign $argv source target
    if {$source eq "" || $target eq ""} {
        puts stderr "usage: merge_fingers.tcl IN OUT"
        exit 2
    }
    if {[catch {
        set stream [open $source]
        set text [read $stream]
        close $stream
        set merged [fingers::merge $text]
    } message]} {
        puts stderr $message
        exit 1
    }
    set stream [open $target w]
    puts $stream "* generated by scripts/merge_fingers.tcl from $source: parallel fingers merged"
    puts -nonewline $stream $merged
    close $stream
    puts "merge_fingers: $target"
}
