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

# amplitudes maps the file name of each level to its lower fundamental (20 MHz), lower IM3 (10 MHz),
# upper fundamental (30 MHz) and upper IM3 (40 MHz); printed holds the lines of command.log
proc two_tone_folder {name amplitudes printed} {
    global scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder
    set pi [expr {acos(-1.0)}]

    # The even part sits on the lower fundamental and cancels only if the runs are differenced.
    dict for {level_name levels} $amplitudes {
        foreach sign {normal flipped} factor {1 -1} {
            set stream [open [file join $folder two_tone_${level_name}_$sign.dat] w]
            puts $stream " time v_if"
            for {set k 0} {$k <= 150} {incr k} {
                set time [expr {$k * 1e-9}]
                set value [expr {0.3 * cos(2 * $pi * 20e6 * $time + 1.0) + 0.01}]
                foreach freq {20e6 10e6 30e6 40e6} amplitude $levels phase {0.2 0.7 -1.1 2.5} {
                    set value [expr {$value + $factor * $amplitude * cos(2 * $pi * $freq * $time + $phase)}]
                }
                puts $stream [format " %.12e %.12e" $time $value]
            }
            close $stream
        }
    }
    set stream [open [file join $folder command.log] w]
    puts $stream [join $printed \n]
    close $stream
    return $folder
}

# 5 dB up on the fundamentals and 15 dB on IM3 from the low level to the high
proc stepped {amplitudes} {
    lmap amplitude $amplitudes step {5 15 5 15} {expr {$amplitude * 10 ** ($step / 20.0)}}
}

# At -15 dBm the lower side reads -20 and -60 dBV, an intercept of +5 dBm, and the upper side
# -26.02 and -53.98 dBV, -1.02 dBm. The swapped set makes the lower side the worse one.
set low {0.1 0.001 0.05 0.002}
set swapped {0.05 0.002 0.1 0.001}
set known [dict create m15 $low m10 [stepped $low]]
set known_swapped [dict create m15 $swapped m10 [stepped $swapped]]
set printed_known {
    "p_low_dbm = -15" "p_high_dbm = -10" "estimate_dbm = -1.0206"
    "im3_slope = 3" "fund_slope = 1" "im3_slope = 3" "fund_slope = 1" "iip3_dbm = -1.0206"
}

test transistor-1.1 {odd-order levels of both sides at the printed powers} -match within -body {
    set points [model_sweep::transistor_points [two_tone_folder known $known $printed_known]]
    concat {*}[lmap row $points {
        list [dict get $row pin_dbm] [dict get $row fund_dbv_lower] [dict get $row im3_dbv_lower] \
            [dict get $row fund_dbv_upper] [dict get $row im3_dbv_upper]
    }]
} -result {{-15 -20 -60 -26.0206 -53.9794 -10 -15 -45 -21.0206 -38.9794} 1e-4}

test transistor-1.2 {IIP3 of each side, upper side lower} -match within -body {
    set points [model_sweep::transistor_points [two_tone_folder known $known $printed_known]]
    list [dict get [model_sweep::transistor_iip3 $points lower] iip3_dbm] \
        [dict get [model_sweep::transistor_iip3 $points upper] iip3_dbm]
} -result {{5 -1.0206} 1e-4}

test transistor-1.3 {IIP3 of each side, lower side lower} -match within -body {
    set points [model_sweep::transistor_points [two_tone_folder swapped $known_swapped $printed_known]]
    list [dict get [model_sweep::transistor_iip3 $points lower] iip3_dbm] \
        [dict get [model_sweep::transistor_iip3 $points upper] iip3_dbm]
} -result {{-1.0206 5} 1e-4}

test transistor-1.4 {an IM3 slope of 2 withholds the IIP3 and keeps the slopes} -body {
    set amplitudes [dict create m15 $low m10 [lreplace [stepped $low] 1 1 [expr {0.001 * 10 ** (10 / 20.0)}]]]
    set printed {"p_low_dbm = -15" "p_high_dbm = -10" "estimate_dbm = -1.0206" "im3_slope = 2" "fund_slope = 1"
        "im3_slope = 3" "fund_slope = 1" "note: iip3 withheld, lower side: im3_slope 2 is outside 3 +/- 0.3"}
    set figures [model_sweep::transistor_iip3 [model_sweep::transistor_points [two_tone_folder slope $amplitudes $printed]] lower]
    list [dict exists $figures iip3_dbm] [format %.3f [dict get $figures im3_slope]] [dict get $figures withheld]
} -result {0 2.000 {im3_slope 2 is outside 3 +/- 0.3}}

test transistor-1.5 {the printed powers pick the tables, fractional ones included} -match within -body {
    set amplitudes [dict create m17p5 $low m12p5 [stepped $low] m15 {1 1 1 1} m10 {1 1 1 1}]
    set printed [string map {-15 -17.5 -10 -12.5 -1.0206 -3.5206} $printed_known]
    set points [model_sweep::transistor_points [two_tone_folder fractional $amplitudes $printed]]
    list {*}[lmap row $points {dict get $row pin_dbm}] [dict get [model_sweep::transistor_iip3 $points upper] iip3_dbm]
} -result {{-17.5 -12.5 -3.5206} 1e-4}

test transistor-1.6 {no missing tables in a full folder} -body {
    model_sweep::missing_tables [two_tone_folder known $known $printed_known]
} -result {}

test transistor-2.1 {a missing table is named} -body {
    set folder [two_tone_folder partial $known $printed_known]
    file delete [file join $folder two_tone_m10_flipped.dat]
    model_sweep::missing_tables $folder
} -result two_tone_m10_flipped.dat

test transistor-2.2 {a missing table fails} -body {
    set folder [two_tone_folder partial $known $printed_known]
    file delete [file join $folder two_tone_m15_normal.dat]
    model_sweep::transistor_points $folder
} -returnCodes error -match glob -result {*cannot read *two_tone_m15_normal.dat}

test transistor-2.3 {a command.log without p_high_dbm fails} -body {
    model_sweep::transistor_points [two_tone_folder short $known [lreplace $printed_known 1 1]]
} -returnCodes error -match glob -result {*command.log holds 0 values of p_high_dbm, not 1}

test transistor-2.4 {a garbled printed power fails} -body {
    model_sweep::transistor_points [two_tone_folder garbled_power $known [lreplace $printed_known 0 0 "p_low_dbm = -1O"]]
} -returnCodes error -match glob -result {*p_low_dbm in *command.log is not a finite number: "-1O"}

test transistor-2.5 {no command.log fails} -body {
    set folder [two_tone_folder no_log $known $printed_known]
    file delete [file join $folder command.log]
    model_sweep::missing_tables $folder
} -returnCodes error -match glob -result {*cannot read *command.log}

test transistor-2.6 {one slope printed on a side fails} -body {
    model_sweep::transistor_points [two_tone_folder one_slope $known [lreplace $printed_known 5 6]]
} -returnCodes error -match glob -result {*command.log holds 1 values of im3_slope, not 2}

test transistor-2.7 {neither an intercept nor a withheld note fails} -body {
    model_sweep::transistor_points [two_tone_folder no_iip3 $known [lreplace $printed_known end end]]
} -returnCodes error -match glob -result {*holds neither iip3_dbm nor a note that withholds it}

test transistor-2.8 {a printed slope unlike that of the tables fails} -body {
    model_sweep::transistor_points [two_tone_folder other_slope $known [lreplace $printed_known 5 5 "im3_slope = 2.9"]]
} -returnCodes error -match glob -result {*: upper im3_slope 3 from the tables against 2.9 printed}

test transistor-2.9 {an intercept printed from the higher side fails} -body {
    model_sweep::transistor_points [two_tone_folder other_side $known [lreplace $printed_known end end "iip3_dbm = 5"]]
} -returnCodes error -match glob -result {*: iip3_dbm 5.0 printed, the tables give -1.0206}

test transistor-2.10 {powers in the wrong order fail} -body {
    model_sweep::transistor_points [two_tone_folder order $known [lreplace $printed_known 0 1 "p_low_dbm = -10" "p_high_dbm = -15"]]
} -returnCodes error -match glob -result {*p_high_dbm -15.0 is not above p_low_dbm -10.0}

test transistor-2.11 {a garbled sample fails} -body {
    set folder [two_tone_folder garbled $known $printed_known]
    set stream [open [file join $folder two_tone_m15_normal.dat] a]
    puts $stream " 1.510000000000e-07 x"
    close $stream
    model_sweep::transistor_points $folder
} -returnCodes error -match glob -result {*non-numeric field*}

test transistor-2.12 {one point is too few} -body {
    set points [model_sweep::transistor_points [two_tone_folder known $known $printed_known]]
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
    list $status [regexp -all -line {^(tt|ss_cold|ss_hot|ff_hot): no parameter file spec/model/\1/model.params$} $text] \
        [string match "# generated by scripts/model_sweep.tcl (make model_sweep) from the run folder empty_run, outside any checkout, at no known commit: *" $text] \
        [string first $scratch $text]
} -result {1 4 1 -1}

test script-1.6 {a run inside a checkout is named by its place there and the commit, never by its folder} -body {
    set tree [file join $scratch tree]
    file mkdir [file join $tree build run spec]
    exec git -C $tree init -q
    exec git -C $tree -c user.name=test -c user.email=test@example.com commit -q --allow-empty -m start
    set commit [exec git -C $tree rev-parse --short HEAD]
    set record [file join $scratch tree.txt]
    lassign [run_script --out $record --work [file join $scratch work] [file join $tree build run]] status output
    set stream [open $record]
    set text [read $stream]
    close $stream
    list $status [string match "# generated by * from the run build/run of a checkout at commit $commit: *" $text] \
        [string first $scratch $text]
} -result {1 1 -1}

test script-1.2 {a missing run folder fails without a record} -body {
    set record [file join $scratch none.txt]
    lassign [run_script --out $record [file join $scratch no_run]] status output
    list $status [file exists $record] [string match "*no run folder*" $output]
} -result {1 0 1}

test script-1.3 {a second run folder is refused} -body {
    lindex [run_script a b] 0
} -result 1

test script-1.4 {transistor points and levels of a two_tone run are recorded beside a missing model} -body {
    set run [file join $scratch two_tone_run]
    file mkdir [file join $run spec two_tone]
    file rename [two_tone_folder tt $known $printed_known] [file join $run spec two_tone tt]
    set record [file join $scratch two_tone_run.txt]
    lassign [run_script --out $record --work [file join $scratch work] $run] status output
    set stream [open $record]
    set text [read $stream]
    close $stream
    list $status [regexp -all -line {^transistor levels: p_low_dbm=-15, p_high_dbm=-10$} $text] \
        [regexp -all -line {^transistor upper: iip3_dbm=-1.0206, im3_slope=3, fund_slope=1$} $text] \
        [regexp -all -line {^transistor\s+-10\s+-15.000\s+-45.000\s+-21.021\s+-38.979$} $text] \
        [regexp -all -line {^transistor: no points, as spec/two_tone/(ss_cold|ss_hot|ff_hot) holds no command.log of a two_tone run$} $text]
} -result {1 1 1 1 3}

test script-1.5 {a two_tone run without one of its tables fails and is named} -body {
    set run [file join $scratch partial_run]
    file mkdir [file join $run spec two_tone]
    set folder [two_tone_folder tt $known $printed_known]
    file delete [file join $folder two_tone_m10_normal.dat]
    file rename $folder [file join $run spec two_tone tt]
    set record [file join $scratch partial_run.txt]
    lassign [run_script --out $record --work [file join $scratch work] $run] status output
    set stream [open $record]
    set text [read $stream]
    close $stream
    list $status [regexp -all -line {^tt: spec/two_tone/tt lacks two_tone_m10_normal.dat$} $text]
} -result {1 1}

file delete -force $scratch
cleanupTests
