package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts model_sweep.tcl]
source $script
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] aalder-model-sweep-[pid]]
file delete -force $scratch
file mkdir $scratch

# numbers within a tolerance, expected as {values tolerance}
proc within {expected actual} {
    lassign $expected values tolerance
    if {[llength $values] != [llength $actual]} {
        return 0
    }
    foreach value $values number $actual {
        if {[catch {expr {abs($number - $value) <= $tolerance}} ok] || !$ok} {
            return 0
        }
    }
    return 1
}
customMatch within within

# sweep rows from -50 to 0 dBm, each level a line in pin given as {slope offset}
proc rows {lower_fund lower_im3 upper_fund upper_im3} {
    set rows {}
    for {set pin -50} {$pin <= 0} {incr pin} {
        set row [dict create pin_dbm $pin]
        foreach key {fund_dbv_lower im3_dbv_lower fund_dbv_upper im3_dbv_upper} \
                line [list $lower_fund $lower_im3 $upper_fund $upper_im3] {
            lassign $line slope offset
            dict set row $key [expr {$slope * $pin + $offset}]
        }
        lappend rows $row
    }
    return $rows
}

proc straight {} {
    rows {1 10} {3 -20} {1 4} {3 -40}
}

# intercept

test intercept-1.1 {slopes 1 and 3 meet at half the offsets' difference, each side on its own} -match within -body {
    list [dict get [model_sweep::intercept [straight] lower] iip3_dbm] \
        [dict get [model_sweep::intercept [straight] upper] iip3_dbm]
} -result {{15 22} 1e-9}

test intercept-1.2 {output intercept on the fundamental's line} -match within -body {
    dict get [model_sweep::intercept [straight] lower] oip3_dbv
} -result {25 1e-9}

test intercept-1.3 {points above the ceiling are left out} -match within -body {
    set rows [lmap row [straight] {
        if {[dict get $row pin_dbm] > -30} {
            dict set row fund_dbv_lower -20.0
            dict set row im3_dbv_lower -30.0
        }
        set row
    }]
    set result [model_sweep::intercept $rows lower]
    list [dict get $result iip3_dbm] [dict get $result points]
} -result {{15 21} 1e-9}

test intercept-1.4 {a lower ceiling takes fewer points} -body {
    dict get [model_sweep::intercept [straight] lower -40] points
} -result 11

test intercept-1.5 {slopes within the limits are fitted, the intercept drawn with 1 and 3} -match within -body {
    set result [model_sweep::intercept [rows {1.05 10} {2.9 -20} {1 0} {3 0}] lower]
    list [dict get $result fund_slope] [dict get $result im3_slope] [dict get $result iip3_dbm]
} -result {{1.05 2.9 12} 1e-9}

test intercept-1.6 {row order does not matter} -match within -body {
    dict get [model_sweep::intercept [lreverse [straight]] upper] iip3_dbm
} -result {22 1e-9}

test intercept-2.1 {an IM3 slope of 2 is refused} -body {
    model_sweep::intercept [rows {1 10} {2 -20} {1 0} {3 0}] lower
} -returnCodes error -match glob -result {*lower side: im3 slope 2 is outside 3 +/- 0.3}

test intercept-2.2 {a compressed fundamental is refused} -body {
    model_sweep::intercept [rows {1 0} {3 0} {0.8 10} {3 -20}] upper
} -returnCodes error -match glob -result {*upper side: fund slope 0.8 is outside 1 +/- 0.1}

test intercept-2.3 {one point at or below the ceiling is too few} -body {
    model_sweep::intercept [straight] lower -50
} -returnCodes error -match glob -result {*1 points at or below -50.0 dBm, at least two needed}

test intercept-2.4 {a row without the side's IM3} -body {
    set rows [straight]
    lset rows 3 [dict remove [lindex $rows 3] im3_dbv_upper]
    model_sweep::intercept $rows upper
} -returnCodes error -match glob -result {*row 3 has no im3_dbv_upper}

test intercept-2.5 {a non-numeric level} -body {
    set rows [straight]
    lset rows 0 [dict replace [lindex $rows 0] fund_dbv_lower abc]
    model_sweep::intercept $rows lower
} -returnCodes error -match glob -result {*fund_dbv_lower of row 0 is not a finite number: "abc"}

test intercept-2.6 {an infinite level, as the dB of a zero bin would be} -body {
    set rows [straight]
    lset rows 5 [dict replace [lindex $rows 5] im3_dbv_lower -Inf]
    model_sweep::intercept $rows lower
} -returnCodes error -match glob -result {*im3_dbv_lower of row 5 is not a finite number: "-Inf"}

test intercept-2.7 {no rows} -body {
    model_sweep::intercept {} lower
} -returnCodes error -match glob -result {*rows is not a non-empty list}

test intercept-2.8 {a row that is not a dict} -body {
    model_sweep::intercept {{pin_dbm -50 fund_dbv_lower}} lower
} -returnCodes error -match glob -result {*row 0 is not a dict*}

test intercept-2.9 {every point at one power} -body {
    set row [lindex [straight] 0]
    model_sweep::intercept [list $row $row $row] lower
} -returnCodes error -match glob -result {*share one input power}

test intercept-2.10 {an unknown side} -body {
    model_sweep::intercept [straight] middle
} -returnCodes error -match glob -result {*side must be lower or upper, got "middle"}

# transistor points

# IF bins: lower fundamental 20 MHz with IM3 at 10 MHz, upper 30 MHz with IM3 at 40 MHz
proc two_tone_folder {name levels {stimulus_names {}}} {
    global scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    set pi [expr {acos(-1.0)}]
    set names {f_lo_hz f_1_hz f_2_hz p_low p_high t_from_s t_to_s}
    set values {2.4e9 2.42e9 2.43e9 -30 -25 50e-9 150e-9}
    if {[llength $stimulus_names]} {
        set names $stimulus_names
    }
    set stream [open [file join $folder two_tone_stimulus.dat] w]
    puts $stream " [join $names { }]"
    puts $stream " [join [lmap value [lrange $values 0 [llength $names]-1] {format %.12e $value}] { }]"
    close $stream

    # The even part sits on the lower fundamental and cancels only if the runs are differenced.
    foreach level {low high} amplitudes $levels {
        foreach sign {normal flipped} factor {1 -1} {
            set stream [open [file join $folder two_tone_${level}_$sign.dat] w]
            puts $stream " time v_if"
            for {set k 0} {$k <= 150} {incr k} {
                set time [expr {$k * 1e-9}]
                set value [expr {0.3 * cos(2 * $pi * 20e6 * $time + 1.0) + 0.01}]
                foreach freq {20e6 10e6 30e6 40e6} amplitude $amplitudes phase {0.2 0.7 -1.1 2.5} {
                    set value [expr {$value + $factor * $amplitude * cos(2 * $pi * $freq * $time + $phase)}]
                }
                puts $stream [format " %.12e %.12e" $time $value]
            }
            close $stream
        }
    }
    return $folder
}

# lower fundamental, lower IM3, upper fundamental, upper IM3; 5 dB up on the fundamentals and
# 15 dB on IM3 from the low level to the high
set low {0.1 0.001 0.05 0.002}
set high [lmap amplitude $low step {5 15 5 15} {expr {$amplitude * 10 ** ($step / 20.0)}}]

test transistor-1.1 {odd-order levels of both sides at both powers} -match within -body {
    set points [model_sweep::transistor_points [two_tone_folder known [list $low $high]]]
    concat {*}[lmap row $points {
        list [dict get $row pin_dbm] [dict get $row fund_dbv_lower] [dict get $row im3_dbv_lower] \
            [dict get $row fund_dbv_upper] [dict get $row im3_dbv_upper]
    }]
} -result {{-30 -20 -60 -26.0206 -53.9794 -25 -15 -45 -21.0206 -38.9794} 1e-4}

test transistor-1.2 {IIP3 of each side from the two points} -match within -body {
    set points [model_sweep::transistor_points [two_tone_folder known [list $low $high]]]
    list [dict get [model_sweep::transistor_iip3 $points lower] iip3_dbm] \
        [dict get [model_sweep::transistor_iip3 $points upper] iip3_dbm]
} -result {{-10 -16.0206} 1e-4}

test transistor-1.3 {an IM3 slope of 2 withholds the IIP3 and keeps the slopes} -body {
    set levels [list $low [lreplace $high 1 1 [expr {0.001 * 10 ** (10 / 20.0)}]]]
    set figures [model_sweep::transistor_iip3 [model_sweep::transistor_points [two_tone_folder slope $levels]] lower]
    list [dict exists $figures iip3_dbm] [format %.3f [dict get $figures im3_slope]] [dict get $figures withheld]
} -result {0 2.000 {im3_slope 2 is outside 3 +/- 0.3}}

test transistor-1.4 {no missing tables in a full folder} -body {
    model_sweep::missing_tables [two_tone_folder known [list $low $high]]
} -result {}

test transistor-2.1 {a missing table is named} -body {
    set folder [two_tone_folder partial [list $low $high]]
    file delete [file join $folder two_tone_high_flipped.dat]
    model_sweep::missing_tables $folder
} -result two_tone_high_flipped.dat

test transistor-2.2 {a missing table fails} -body {
    set folder [two_tone_folder partial [list $low $high]]
    file delete [file join $folder two_tone_high_flipped.dat]
    model_sweep::transistor_points $folder
} -returnCodes error -match glob -result {*cannot read *two_tone_high_flipped.dat}

test transistor-2.3 {a stimulus without p_high fails} -body {
    model_sweep::transistor_points [two_tone_folder short [list $low $high] {f_lo_hz f_1_hz f_2_hz p_low}]
} -returnCodes error -match glob -result {*no column "p_high"*}

test transistor-2.4 {a garbled sample fails} -body {
    set folder [two_tone_folder garbled [list $low $high]]
    set stream [open [file join $folder two_tone_low_normal.dat] a]
    puts $stream " 1.510000000000e-07 x"
    close $stream
    model_sweep::transistor_points $folder
} -returnCodes error -match glob -result {*non-numeric field*}

test transistor-2.5 {one point is too few} -body {
    set points [model_sweep::transistor_points [two_tone_folder known [list $low $high]]]
    model_sweep::transistor_iip3 [lrange $points 0 0] lower
} -returnCodes error -match glob -result {*two transistor points needed*}

# script

proc run_script {args} {
    global script
    list [catch {exec [info nameofexecutable] $script {*}$args 2>@1} output] $output
}

test script-1.1 {missing parameter files fail and are named in the record} -body {
    set run [file join $scratch empty_run]
    file mkdir [file join $run spec]
    set record [file join $scratch empty.txt]
    lassign [run_script --out $record --work [file join $scratch work] $run] status output
    set stream [open $record]
    set text [read $stream]
    close $stream
    list $status [regexp -all -line {^(tt|ss_cold|ss_hot|ff_hot): no parameter file \S+/spec/model/\1/model.params$} $text] \
        [string match "# generated by scripts/model_sweep.tcl (make model_sweep) from *empty_run: *" $text]
} -result {1 4 1}

test script-1.2 {a missing run folder fails without a record} -body {
    set record [file join $scratch none.txt]
    lassign [run_script --out $record [file join $scratch no_run]] status output
    list $status [file exists $record] [string match "*no run folder*" $output]
} -result {1 0 1}

test script-1.3 {a second run folder is refused} -body {
    lindex [run_script a b] 0
} -result 1

file delete -force $scratch
cleanupTests
