# usage: tclsh scripts/model_sweep.tcl ?--out FILE? ?--work FOLDER? ?RUN_FOLDER?
# Sourcing the file defines the model_sweep procs alone.

source [file join [file dirname [file normalize [info script]]] .. model model.tcl]

namespace eval model_sweep {
    variable corners {tt ss_cold ss_hot ff_hot}

    # Tones and window as benches/two_tone.tcl bins them. The slopes that the bench printed are
    # compared with those of the tables, so a change there cannot pass unseen.
    variable f_lo 2.4e9
    variable f_1 2.42e9
    variable f_2 2.43e9
    variable t_from 30e-9
    variable t_to 130e-9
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

# figures that the two_tone bench printed into command.log, each name with its values in order
proc model_sweep::printed {folder} {
    set path [file join $folder command.log]
    if {![file isfile $path] || ![file readable $path]} {
        Fail "cannot read $path"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream
    set figures [dict create]
    set notes {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (.*)$} $line -> name value]} {
            dict lappend figures $name [Number $value "$name in $path"]
        } elseif {[regexp {^note: (.*)$} $line -> note]} {
            lappend notes $note
        }
    }

    foreach {name count} {p_low_dbm 1 p_high_dbm 1 im3_slope 2 fund_slope 2} {
        if {![dict exists $figures $name] || [llength [dict get $figures $name]] != $count} {
            Fail "$path holds [expr {[dict exists $figures $name] ? [llength [dict get $figures $name]] : 0}] values of $name, not $count"
        }
    }
    if {[dict get $figures p_high_dbm] <= [dict get $figures p_low_dbm]} {
        Fail "$path: p_high_dbm [dict get $figures p_high_dbm] is not above p_low_dbm [dict get $figures p_low_dbm]"
    }
    if {[dict exists $figures iip3_dbm]} {
        if {[llength [dict get $figures iip3_dbm]] != 1} {
            Fail "$path holds more than one iip3_dbm"
        }
    } elseif {![llength [lsearch -all -glob $notes "iip3 withheld, *"]]} {
        Fail "$path holds neither iip3_dbm nor a note that withholds it"
    }
    return $figures
}

# file names of a level, as the bench writes them: m15 for -15 dBm, m17p5 for -17.5 dBm
proc model_sweep::level_name {dbm} {
    string map {- m . p} [format %g [Number $dbm level]]
}

# the tables of the two levels that a two_tone run printed
proc model_sweep::tables {figures} {
    set names {}
    foreach level [list [dict get $figures p_low_dbm] [dict get $figures p_high_dbm]] {
        foreach sign {normal flipped} {
            lappend names two_tone_[level_name $level]_$sign.dat
        }
    }
    return $names
}

# the tables of a two_tone run folder that are not there
proc model_sweep::missing_tables {folder} {
    lmap name [tables [printed $folder]] {
        if {[file isfile [file join $folder $name]]} {
            continue
        }
        set name
    }
}

# Fundamental and IM3 of both sides at the two levels of a two_tone run, binned as the bench bins
# them. Both slopes of each side, and the intercept where one was printed, must match the bench's.
proc model_sweep::transistor_points {folder} {
    variable f_lo
    variable f_1
    variable f_2
    variable t_from
    variable t_to
    set figures [printed $folder]
    set sides [dict create \
        lower [list [expr {$f_1 - $f_lo}] [expr {2 * $f_1 - $f_2 - $f_lo}]] \
        upper [list [expr {$f_2 - $f_lo}] [expr {2 * $f_2 - $f_1 - $f_lo}]]]

    set rows {}
    foreach pin [list [dict get $figures p_low_dbm] [dict get $figures p_high_dbm]] {
        foreach sign {normal flipped} {
            set table [measure::read_table [file join $folder two_tone_[level_name $pin]_$sign.dat]]
            set data($sign) [list [measure::column $table time] [measure::column $table v_if]]
        }
        set row [dict create pin_dbm $pin]
        dict for {side freqs} $sides {
            foreach freq $freqs name {fund im3} {
                set normal [measure::bin {*}$data(normal) $freq $t_from $t_to]
                set flipped [measure::bin {*}$data(flipped) $freq $t_from $t_to]
                dict set row ${name}_dbv_$side \
                    [measure::db [measure::magnitude [measure::flip_combine $normal $flipped]]]
            }
        }
        lappend rows $row
    }

    # the bench prints six significant digits
    set intercepts {}
    foreach side {lower upper} index {0 1} {
        set binned [transistor_iip3 $rows $side]
        foreach name {im3_slope fund_slope} {
            set value [lindex [dict get $figures $name] $index]
            if {abs([dict get $binned $name] - $value) > 1e-4} {
                Fail "$folder: $side $name [format %.6g [dict get $binned $name]] from the tables against $value printed"
            }
        }
        if {[dict exists $binned iip3_dbm]} {
            lappend intercepts [dict get $binned iip3_dbm]
        }
    }
    if {[dict exists $figures iip3_dbm]} {
        set value [dict get $figures iip3_dbm]
        if {[llength $intercepts] != 2 || abs([measure::lowest $intercepts] - $value) > 1e-3} {
            Fail "$folder: iip3_dbm $value printed, the tables give [expr {[llength $intercepts] == 2 ? [format %.6g [measure::lowest $intercepts]] : "none on one side"}]"
        }
    }
    return $rows
}

# IIP3 and slopes of one side from the two transistor points, the IIP3 withheld on the slope
# limits as the two_tone bench withholds it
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

# paths inside the run folder are shown from it, others from the project's root
proc shown {path} {
    global root run
    foreach base [list $run $root] {
        if {[string first $base/ $path] == 0} {
            return [string range $path [string length $base/] end]
        }
    }
    return $path
}

# The record names the run by its place in its checkout and the checkout's commit, never by the
# folder that the checkout lies in on one machine.
proc run_words {run} {
    set kind [expr {[file exists [file join $run report.json]] ? "sign-off run" : "run"}]
    if {[catch {exec git -C $run rev-parse --show-toplevel} top] || [catch {exec git -C $run rev-parse --short HEAD} commit]} {
        return "the $kind folder [file tail $run], outside any checkout, at no known commit"
    }
    set top [file normalize $top]
    set place [expr {[string first $top/ $run] == 0 ? [string range $run [string length $top/] end] : [file tail $run]}]
    set words "the $kind $place of a checkout at commit $commit"
    if {![catch {exec git -C $top status --porcelain --untracked-files=no} changes] && $changes ne ""} {
        append words " with uncommitted changes"
    }
    return $words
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

set lines [list "# generated by scripts/model_sweep.tcl (make model_sweep) from [run_words $run]: model parameters of spec/model/CORNER/model.params and transistor two-tone tables of spec/two_tone/CORNER, at [join $model_sweep::corners {, }]"]
lappend lines "" [join [list \
    "The model runs under vvp with two tones at [format %g [expr {$model::f_1 / 1e9}]] and [format %g [expr {$model::f_2 / 1e9}]] GHz and the LO at [format %g [expr {$model::f_lo / 1e9}]] GHz, from [lindex $powers 0] to [signed [lindex $powers end]] dBm a tone in 1 dB steps." \
    "Levels are the odd-order parts of the IF bins in dB against 1 V peak of v_if (dBV)." \
    "The lower side is the fundamental at f1 with IM3 at 2 f1 - f2, and the upper side f2 with 2 f2 - f1." \
    "model.cg_db and model.iip3_dbm are those of model::measure, as the model bench prints them." \
    "The extrapolated IIP3 of a side is where the lines of slope 1 and 3 through the model's points at or below $ceiling dBm meet, and the slopes given are fitted to the same points." \
    "The transistor points are binned from the two_tone tables of the same run folder at the two tone powers that the bench chose from its own intercept and printed in its command.log (p_low_dbm and p_high_dbm)." \
    "The IIP3 of each side is taken from them as the bench takes it, at the lower power and withheld when a slope misses its limit, and the slopes must match those that the bench printed."]]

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
    if {![file exists [file join $two_tone command.log]]} {
        lappend lines "transistor: no points, as [shown $two_tone] holds no command.log of a two_tone run"
    } elseif {[catch {model_sweep::missing_tables $two_tone} absent]} {
        lappend failures "$corner: $absent"
        lappend lines "transistor: failed, $absent"
    } elseif {[llength $absent] == 4} {
        lappend lines "transistor: no points, as [shown $two_tone] holds none of [join $absent {, }]"
    } elseif {[llength $absent]} {
        lappend failures "$corner: [shown $two_tone] lacks [join $absent {, }]"
        lappend lines "transistor: failed, as [shown $two_tone] lacks [join $absent {, }]"
    } elseif {[catch {model_sweep::transistor_points $two_tone} result]} {
        lappend failures "$corner: [shown $two_tone]: $result"
        lappend lines "transistor: failed, $result"
    } else {
        set points $result
        lappend lines "transistor levels: [pairs [list p_low_dbm [dict get [lindex $points 0] pin_dbm] p_high_dbm [dict get [lindex $points 1] pin_dbm]]]"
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
