# usage: tclsh scripts/compression.tcl
# Conversion gain of the chain bench against RF input power on the extracted core, at every corner on
# its own supply with ib_sel = 10 and the LO at 0 dBm, with the input-referred 1 dB compression point,
# written to runs/compression.txt. Sourcing the file defines compression_point alone.

# Input power at which the gain has fallen by drop dB below the gain at the lowest input power,
# interpolated linearly between the two points that bracket it. points is a list of {dbm gain_db}
# pairs in any order. An error with the code {COMPRESSION NOT_REACHED} means no point fell that far.
proc compression_point {points {drop 1.0}} {
    if {[catch {llength $points} count]} {
        return -code error -errorcode {COMPRESSION INPUT} "compression: the points are not a list: $count"
    }
    if {$count < 2} {
        return -code error -errorcode {COMPRESSION INPUT} "compression: at least two {dbm gain_db} points are needed"
    }
    if {![string is double -strict $drop] || $drop <= 0} {
        return -code error -errorcode {COMPRESSION INPUT} "compression: the drop must be a positive number, got \"$drop\""
    }
    set checked {}
    foreach point $points {
        if {[catch {llength $point} size] || $size != 2} {
            return -code error -errorcode {COMPRESSION INPUT} "compression: \"$point\" is not a {dbm gain_db} pair"
        }
        foreach value $point {
            if {![string is double -strict $value] || [catch {expr {abs($value) < 1e300}} finite] || !$finite} {
                return -code error -errorcode {COMPRESSION INPUT} "compression: \"$value\" in \"$point\" is not a finite number"
            }
        }
        lappend checked [lmap value $point {expr {double($value)}}]
    }
    set sorted [lsort -real -index 0 $checked]
    for {set k 1} {$k < [llength $sorted]} {incr k} {
        if {[lindex $sorted $k 0] == [lindex $sorted $k-1 0]} {
            return -code error -errorcode {COMPRESSION INPUT} "compression: input power [lindex $sorted $k 0] dBm is given twice"
        }
    }

    lassign [lindex $sorted 0] power_low gain_small
    set target [expr {$gain_small - $drop}]
    lassign [lindex $sorted 0] power_before gain_before
    foreach point [lrange $sorted 1 end] {
        lassign $point power gain
        if {$gain <= $target} {
            return [expr {$power_before + ($target - $gain_before) * ($power - $power_before) / ($gain - $gain_before)}]
        }
        set power_before $power
        set gain_before $gain
    }
    return -code error -errorcode {COMPRESSION NOT_REACHED} \
        "compression: [format %g $drop] dB compression not reached from $power_low to $power_before dBm"
}

if {![info exists argv0] || [file normalize $argv0] ne [file normalize [info script]]} {
    return
}

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set config signoff/mixer.toml
set corners {tt ss_cold ss_hot ff_hot}
set folder build/records/compression
set lo_amplitude 0.447

# -30 to 0 dBm first, then up to +10 dBm at the corners that have not compressed
set first {}
for {set power -30} {$power <= 0} {incr power 2} {
    lappend first $power
}
set extension {2 4 6 8 10}

proc signed {dbm} {
    if {$dbm == 0} {
        return 0
    }
    format %+g $dbm
}

proc slurp {path} {
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

proc fail {message} {
    puts stderr "compression: $message"
    exit 1
}

source [file join [file dirname [info script]] corners.tcl]

set supplies [corner_supplies signoff/mixer.limits.toml]
foreach corner $corners {
    if {![dict exists $supplies $corner]} {
        fail "signoff/mixer.limits.toml gives no vdd for $corner"
    }
}

# Every row's own point of v_lo, vdd or code0 would add a run of every power, so all three are set
# here. The figures land in results as corner -> power -> {cg_db .. supply_mw ..} or {failed text}.
set results {}
set failures {}
proc sweep {members powers label} {
    global config folder supplies lo_amplitude results failures
    set vdd [dict get $supplies [lindex $members 0]]
    set out $folder/${label}_[join $members _]
    set command [list signoff sim $config chain --corner [join $members ,] \
        --at p_rf_dbm=[join $powers ,] --at v_lo=$lo_amplitude --at vdd=$vdd --at code0=0 -j 3 --out $out]
    puts "running: $command"

    # a missed row also ends signoff sim non-zero, so the printed lines decide
    set status [catch {exec {*}$command 2>@1} output]
    set found {}
    foreach line [split $output \n] {
        if {![regexp {^chain (\w+) ([^:]*): (.*)$} $line -> corner where body]
                || ![regexp {p_rf_dbm=(\S+)} $where -> printed] || ![string is double -strict $printed]} {
            continue
        }
        set power ""
        foreach swept $powers {
            if {abs($swept - $printed) < 1e-6} {
                set power $swept
            }
        }
        if {$power eq "" || $corner ni $members} {
            continue
        }

        # a failed run prints its fault where the figures would be
        set figures {}
        foreach pair [split $body ,] {
            if {![regexp {^\s*(\w+)=(\S+)\s*$} $pair -> key value]} {
                set figures [dict create failed [string trim $body]]
                break
            }
            dict set figures $key $value
        }
        dict set results $corner $power $figures
        lappend found $corner/$power
    }
    set last [lindex [split [string trim $output] \n] end]
    foreach corner $members {
        foreach power $powers {
            if {"$corner/$power" ni $found} {
                dict set results $corner $power [dict create failed \
                    "printed no figures (signoff sim exit [expr {$status ? "non-zero" : 0}]: $last)"]
            }
        }
    }
}

proc gain_points {corner} {
    global results
    set points {}
    dict for {power figures} [dict get $results $corner] {
        if {[dict exists $figures cg_db]} {
            lappend points [list $power [dict get $figures cg_db]]
        }
    }
    return $points
}

# the small-signal gain is read at the first power, so a corner without it has no compression point
proc compression {corner} {
    global results first
    set lowest [lindex $first 0]
    if {![dict exists $results $corner $lowest cg_db]} {
        return -code error "no gain at $lowest dBm to refer to"
    }
    compression_point [gain_points $corner]
}

# corners that share a supply share a run
proc groups {corners} {
    global supplies
    set groups {}
    foreach corner $corners {
        dict lappend groups [dict get $supplies $corner] $corner
    }
    return [dict values $groups]
}

set started [clock seconds]
foreach members [groups $corners] {
    sweep $members $first first
}
set open {}
foreach corner $corners {
    if {[catch {compression $corner} message options] && [dict get $options -errorcode] eq {COMPRESSION NOT_REACHED}} {
        lappend open $corner
    }
}
foreach members [groups $open] {
    sweep $members $extension extended
}
set minutes [expr {([clock seconds] - $started) / 60.0}]

# tables
set lines [list "# generated by scripts/compression.tcl (make compression): the netlists of signoff/mixer.toml, extracted with the parallel fingers merged where it lists a layout, chain at RF input powers from [lindex $first 0] dBm in 2 dB steps, every corner at its own supply with ib_sel = 10 and the LO at 0 dBm, one run each"]
lappend lines "" "The RF power is the available power of the 50 ohm source at 2.42 GHz, and the gain is cg_db of the chain bench at the 20 MHz IF. The chain's post script prints no output level, so v_if is worked out from cg_db and the source EMF as v_if = v_rf * 10^(cg_db/20) / 2, with v_rf = sqrt(8 * 50 ohm * P). It is the peak differential IF fundamental across the 10 kohm load. The change is against the gain at [lindex $first 0] dBm, and P1dB is interpolated linearly in dB between the two points that bracket a 1 dB fall."
set summary {}
foreach corner $corners {
    lappend lines "" "## $corner, vdd = [dict get $supplies $corner] V" ""
    lappend lines [format "%-8s %-8s %-10s %-9s %s" "P_in dBm" "cg_db" "change dB" "v_if mV" "supply_mw"]
    set small ""
    if {[dict exists $results $corner [lindex $first 0] cg_db]} {
        set small [dict get $results $corner [lindex $first 0] cg_db]
    }
    set failed {}
    foreach power [lsort -real [dict keys [dict get $results $corner]]] {
        set figures [dict get $results $corner $power]
        if {[dict exists $figures failed] || ![dict exists $figures cg_db]} {
            set why [expr {[dict exists $figures failed] ? [dict get $figures failed] : "no cg_db printed"}]
            lappend failed "[signed $power] dBm: $why"
            lappend lines [format "%-8s %s" [signed $power] "failed"]
            continue
        }
        set gain [dict get $figures cg_db]
        set emf [expr {sqrt(8 * 50 * 1e-3 * 10 ** ($power / 10.0))}]
        set output [expr {1e3 * $emf * 10 ** ($gain / 20.0) / 2}]
        set change none
        if {$small ne ""} {
            set change [format %+.3f [expr {$gain - $small}]]
        }
        set supply none
        if {[dict exists $figures supply_mw]} {
            set supply [dict get $figures supply_mw]
        }
        lappend lines [format "%-8s %-8s %-10s %-9.4g %s" [signed $power] $gain $change $output $supply]
    }
    foreach message $failed {
        lappend lines "failed at $message"
    }
    if {[catch {compression $corner} point]} {
        set point [regsub {^compression: } $point ""]
        lappend lines "" "P1dB: $point"
        lappend summary [format "%-8s %-20s %s" $corner "none" $point]
    } else {
        set below ""
        set above ""
        foreach pair [lsort -real -index 0 [gain_points $corner]] {
            set power [lindex $pair 0]
            if {$power <= $point} {
                set below $power
            } elseif {$above eq ""} {
                set above $power
            }
        }
        lappend lines "" "P1dB: [format %+.2f $point] dBm input, between the points at [signed $below] and [signed $above] dBm, against [format %.2f $small] dB at [lindex $first 0] dBm"
        lappend summary [format "%-8s %-20s %s" $corner [format %+.2f $point] [format %.2f $small]]
    }
}
lappend lines "" "## Input-referred 1 dB compression" ""
lappend lines [format "%-8s %-20s %s" "Corner" "P1dB dBm" "gain at [lindex $first 0] dBm, dB"]
lappend lines {*}$summary
if {[llength $open]} {
    lappend lines "" "Not compressed by 1 dB at [lindex $first end] dBm, so run on to +[lindex $extension end] dBm: [join $open {, }]."
}
lappend lines "" "The runs took [format %.0f $minutes] minutes with signoff sim -j 3."

file mkdir runs
set stream [open runs/compression.txt w]
puts $stream [join $lines \n]
close $stream
puts [join $lines \n]
