# usage: tclsh scripts/model_sweep.tcl ?--out FILE? ?--work FOLDER? ?RUN_FOLDER?
# Sourcing the file defines the model_sweep procs alone.

source [file join [file dirname [file normalize [info script]]] .. model model.tcl]

namespace eval model_sweep {
    variable corners {tt ss_cold ss_hot ff_hot}
    variable tables {two_tone_stimulus two_tone_low_normal two_tone_low_flipped
        two_tone_high_normal two_tone_high_flipped}
}

proc model_sweep::Fail {message} {
    return -code error -errorcode MODEL_SWEEP "model_sweep: $message"
}

proc model_sweep::Number {value what} {
    if {![string is double -strict $value] || [catch {expr {double($value)}} number]
            || !(abs($number) <= $measure::largest)} {
        Fail "$what is not a finite number: \"$value\""
    }
    return $number
}

proc model_sweep::Field {row key what} {
    if {[catch {dict size $row}]} {
        Fail "$what is not a dict: \"$row\""
    }
    if {![dict exists $row $key]} {
        Fail "$what has no $key"
    }
    return [Number [dict get $row $key] "$key of $what"]
}

proc model_sweep::Side {side} {
    if {$side ni {lower upper}} {
        Fail "side must be lower or upper, got \"$side\""
    }
}

# The lines of slope 1 and 3 through the mean of the points at or below ceiling dBm meet at the
# intercept. The slopes fitted to the same points must hold 1 +/- 0.1 and 3 +/- 0.3, the limits of
# measure::iip3_checked, or the points are not small-signal and no intercept is returned.
proc model_sweep::intercept {rows side {ceiling -30}} {
    Side $side
    set ceiling [Number $ceiling ceiling]
    if {[catch {llength $rows} count] || !$count} {
        Fail "rows is not a non-empty list"
    }
    set points {}
    set index 0
    foreach row $rows {
        set pin [Field $row pin_dbm "row $index"]
        set fund [Field $row fund_dbv_$side "row $index"]
        set im3 [Field $row im3_dbv_$side "row $index"]
        if {$pin <= $ceiling} {
            lappend points [list $pin $fund $im3]
        }
        incr index
    }
    set count [llength $points]
    if {$count < 2} {
        Fail "$count points at or below $ceiling dBm, at least two needed"
    }

    # means
    set sum_pin 0.0
    set sum_fund 0.0
    set sum_im3 0.0
    foreach point $points {
        lassign $point pin fund im3
        set sum_pin [expr {$sum_pin + $pin}]
        set sum_fund [expr {$sum_fund + $fund}]
        set sum_im3 [expr {$sum_im3 + $im3}]
    }
    set mean_pin [expr {$sum_pin / $count}]
    set mean_fund [expr {$sum_fund / $count}]
    set mean_im3 [expr {$sum_im3 / $count}]

    # fitted slopes
    set spread 0.0
    set fund_moment 0.0
    set im3_moment 0.0
    foreach point $points {
        lassign $point pin fund im3
        set step [expr {$pin - $mean_pin}]
        set spread [expr {$spread + $step * $step}]
        set fund_moment [expr {$fund_moment + $step * ($fund - $mean_fund)}]
        set im3_moment [expr {$im3_moment + $step * ($im3 - $mean_im3)}]
    }
    if {$spread == 0} {
        Fail "the points at or below $ceiling dBm share one input power"
    }
    set fund_slope [expr {$fund_moment / $spread}]
    set im3_slope [expr {$im3_moment / $spread}]
    set missed {}
    if {abs($fund_slope - 1.0) > 0.1} {
        lappend missed "fund slope [format %.4g $fund_slope] is outside 1 +/- 0.1"
    }
    if {abs($im3_slope - 3.0) > 0.3} {
        lappend missed "im3 slope [format %.4g $im3_slope] is outside 3 +/- 0.3"
    }
    if {[llength $missed]} {
        Fail "$side side: [join $missed {, }]"
    }

    set gain [expr {$mean_fund - $mean_pin}]
    set offset [expr {$mean_im3 - 3.0 * $mean_pin}]
    set iip3 [expr {($gain - $offset) / 2.0}]
    return [dict create iip3_dbm $iip3 oip3_dbv [expr {$iip3 + $gain}] \
        fund_slope $fund_slope im3_slope $im3_slope points $count]
}

# the tables of a two_tone run folder that are not there
proc model_sweep::missing_tables {folder} {
    variable tables
    lmap name $tables {
        if {[file isfile [file join $folder $name.dat]]} {
            continue
        }
        string cat $name .dat
    }
}

# fundamental and IM3 of both sides at the two levels of a two_tone run, as its post script bins them
proc model_sweep::transistor_points {folder} {
    set stimulus [measure::read_table [file join $folder two_tone_stimulus.dat]]
    foreach name {f_lo_hz f_1_hz f_2_hz p_low p_high t_from_s t_to_s} {
        set $name [Number [lindex [measure::column $stimulus $name] 0] "$name of two_tone_stimulus.dat"]
    }
    if {$p_high <= $p_low} {
        Fail "$folder: p_high $p_high is not above p_low $p_low"
    }
    set sides [dict create \
        lower [list [expr {$f_1_hz - $f_lo_hz}] [expr {2 * $f_1_hz - $f_2_hz - $f_lo_hz}]] \
        upper [list [expr {$f_2_hz - $f_lo_hz}] [expr {2 * $f_2_hz - $f_1_hz - $f_lo_hz}]]]

    set rows {}
    foreach level {low high} pin [list $p_low $p_high] {
        foreach sign {normal flipped} {
            set table [measure::read_table [file join $folder two_tone_${level}_$sign.dat]]
            set data($sign) [list [measure::column $table time] [measure::column $table v_if]]
        }
        set row [dict create pin_dbm $pin]
        dict for {side freqs} $sides {
            foreach freq $freqs name {fund im3} {
                set normal [measure::bin {*}$data(normal) $freq $t_from_s $t_to_s]
                set flipped [measure::bin {*}$data(flipped) $freq $t_from_s $t_to_s]
                dict set row ${name}_dbv_$side \
                    [measure::db [measure::magnitude [measure::flip_combine $normal $flipped]]]
            }
        }
        lappend rows $row
    }
    return $rows
}

# IIP3 and slopes of one side from the two transistor points, the IIP3 withheld on the slope
# limits as the two_tone post script withholds it
proc model_sweep::transistor_iip3 {rows side} {
    Side $side
    if {[catch {llength $rows} count] || $count != 2} {
        Fail "two transistor points needed, got \"$rows\""
    }
    set arguments {}
    set index 0
    foreach row $rows {
        lappend arguments [Field $row pin_dbm "point $index"]
        foreach name {fund im3} {
            lappend arguments [expr {10.0 ** ([Field $row ${name}_dbv_$side "point $index"] / 20.0)}]
        }
        incr index
    }
    set figures [measure::iip3 {*}$arguments]
    if {[catch {measure::iip3_checked {*}$arguments} message]} {
        dict unset figures iip3_dbm
        dict set figures withheld [regsub {^measure::\w+: } $message ""]
    }
    return $figures
}

if {![info exists argv0] || [file normalize $argv0] ne [file normalize [info script]]} {
    return
}

set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} {
    puts stderr "model_sweep: $message"
    exit 1
}

proc shown {path} {
    global root
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

# arguments
set out runs/model_sweep.txt
set work build/records/model_sweep
set run build/signoff/mixer
set given {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set argument [lindex $argv $index]
    if {$argument in {--out --work} && $index + 1 < [llength $argv]} {
        set [string range $argument 2 end] [lindex $argv [incr index]]
    } elseif {[string match -* $argument] || [llength $given]} {
        fail "usage: tclsh scripts/model_sweep.tcl ?--out FILE? ?--work FOLDER? ?RUN_FOLDER?"
    } else {
        lappend given $argument
    }
}
if {[llength $given]} {
    set run [lindex $given 0]
}

# Paths given on the command line are taken from the caller's folder, before the move to the root.
foreach name {out work run} {
    set $name [file normalize [set $name]]
}
cd $root
if {![file isdirectory $run]} {
    fail "no run folder [shown $run]"
}

set powers {}
for {set dbm -50} {$dbm <= 0} {incr dbm} {
    lappend powers $dbm
}
set ceiling -30

proc signed {dbm} {
    if {$dbm == 0} {
        return 0
    }
    format %+g $dbm
}

proc pairs {values} {
    join [lmap {name value} $values {format %s=%.5g $name $value}] {, }
}

proc table_row {source row} {
    format "%-11s %-8s %-15.3f %-14.3f %-15.3f %.3f" $source [format %g [dict get $row pin_dbm]] \
        [dict get $row fund_dbv_lower] [dict get $row im3_dbv_lower] \
        [dict get $row fund_dbv_upper] [dict get $row im3_dbv_upper]
}

set lines [list "# generated by scripts/model_sweep.tcl (make model_sweep) from [shown $run]: model parameters of spec/model/CORNER/model.params and transistor two-tone tables of spec/two_tone/CORNER, at [join $model_sweep::corners {, }]"]
lappend lines "" [join [list \
    "The model runs under vvp with two tones at [format %g [expr {$model::f_1 / 1e9}]] and [format %g [expr {$model::f_2 / 1e9}]] GHz and the LO at [format %g [expr {$model::f_lo / 1e9}]] GHz, from [lindex $powers 0] to [signed [lindex $powers end]] dBm a tone in 1 dB steps." \
    "Levels are the odd-order parts of the IF bins in dB against 1 V peak of v_if (dBV)." \
    "The lower side is the fundamental at f1 with IM3 at 2 f1 - f2, and the upper side f2 with 2 f2 - f1." \
    "model.cg_db and model.iip3_dbm are those of model::measure, as the model bench prints them." \
    "The extrapolated IIP3 of a side is where the lines of slope 1 and 3 through the model's points at or below $ceiling dBm meet, and the slopes given are fitted to the same points." \
    "The transistor points are binned from the two_tone tables of the same run folder, and the IIP3 of each side is taken from them as the two_tone post script takes it, withheld when a slope misses its limit."]]

set failures {}
foreach corner $model_sweep::corners {
    lappend lines "" "## $corner" ""
    set params_path [file join $run spec model $corner model.params]
    set folder [file join $work $corner]

    # model
    set rows {}
    if {![file isfile $params_path]} {
        lappend failures "$corner: no parameter file [shown $params_path]"
        lappend lines "No parameter file [shown $params_path], so the model was not run at $corner."
    } elseif {[catch {model::read_params $params_path} params]} {
        lappend failures "$corner: $params"
        lappend lines "The parameter file could not be read: $params"
    } else {
        lappend lines "parameters ([shown $params_path]): [join [lmap {name value} $params {string cat $name = $value}] {, }]"
        puts "model_sweep: $corner"
        file mkdir $folder
        if {[catch {model::measure $params_path $folder} measured]} {
            lappend failures "$corner: $measured"
            lappend lines "model: failed, $measured"
        } else {
            lappend lines "model: [pairs [list cg_db [dict get $measured cg_db] iip3_dbm [dict get $measured iip3_dbm]]]"
        }

        # The sample files of a sweep take about 100 MB a corner, so they are removed once read.
        set status [catch {model::sweep $params_path $folder $powers} result]
        file delete {*}[glob -nocomplain -directory $folder sweep_*.txt]
        if {$status} {
            lappend failures "$corner: $result"
            lappend lines "sweep: failed, $result"
        } else {
            set rows $result
            foreach side {lower upper} {
                if {[catch {model_sweep::intercept $rows $side $ceiling} line]} {
                    lappend failures "$corner: $line"
                    lappend lines "extrapolated $side: failed, $line"
                } else {
                    lappend lines "extrapolated $side: [pairs [dict remove $line points]]"
                }
            }
        }
    }

    # transistor
    set points {}
    set two_tone [file join $run spec two_tone $corner]
    set absent [model_sweep::missing_tables $two_tone]
    if {[llength $absent] == [llength $model_sweep::tables]} {
        lappend lines "transistor: no points, as [shown $two_tone] holds no two_tone tables"
    } elseif {[llength $absent]} {
        lappend lines "transistor: no points, as [shown $two_tone] lacks [join $absent {, }]"
    } elseif {[catch {model_sweep::transistor_points $two_tone} result]} {
        lappend failures "$corner: [shown $two_tone]: $result"
        lappend lines "transistor: failed, $result"
    } else {
        set points $result
        foreach side {lower upper} {
            if {[catch {model_sweep::transistor_iip3 $points $side} figures]} {
                lappend failures "$corner: [shown $two_tone]: $figures"
                lappend lines "transistor $side: failed, $figures"
            } elseif {[dict exists $figures withheld]} {
                lappend lines "transistor $side: iip3 withheld ([dict get $figures withheld]), [pairs [dict remove $figures withheld]]"
            } else {
                lappend lines "transistor $side: [pairs $figures]"
            }
        }
    }

    # table
    if {[llength $rows] || [llength $points]} {
        lappend lines "" [format "%-11s %-8s %-15s %-14s %-15s %s" source pin_dbm fund_dbv_lower im3_dbv_lower fund_dbv_upper im3_dbv_upper]
        foreach row $rows {
            lappend lines [table_row model $row]
        }
        foreach row $points {
            lappend lines [table_row transistor $row]
        }
    }
}

if {[llength $failures]} {
    lappend lines "" "## Failures" "" {*}$failures
}

file mkdir [file dirname $out]
set stream [open $out w]
puts $stream [join $lines \n]
close $stream
puts "model_sweep: wrote [shown $out]"
if {[llength $failures]} {
    fail "[llength $failures] failed, [join $failures {; }]"
}
