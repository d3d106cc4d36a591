package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure measure.tcl]
set cases [file join $root tests cases]
set pi [expr {acos(-1.0)}]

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

# uniformly sampled record, with t bound in the expression
proc record {count step expression} {
    global pi
    set times {}
    set values {}
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {$k * $step}]
        lappend times $t
        lappend values [expr $expression]
    }
    return [list $times $values]
}

proc case {name} {
    global cases
    return [file join $cases $name]
}

# two-pole loop gain A0 / ((1 + jf/p1) (1 + jf/p2)) on a log grid, as {freqs re im}
proc two_pole {gain pole1 pole2 sign} {
    set freqs {}
    set re {}
    set im {}
    for {set k 0} {$k <= 675} {incr k} {
        set f [expr {1.3e3 * 10 ** ($k / 100.0)}]
        set x1 [expr {$f / $pole1}]
        set x2 [expr {$f / $pole2}]
        set denominator_re [expr {1.0 - $x1 * $x2}]
        set denominator_im [expr {$x1 + $x2}]
        set norm [expr {$denominator_re ** 2 + $denominator_im ** 2}]
        lappend freqs $f
        lappend re [expr {$gain * $denominator_re / $norm}]
        lappend im [expr {-$sign * $gain * $denominator_im / $norm}]
    }
    return [list $freqs $re $im]
}

# polar points for hand-made loops
proc polar {magnitudes degrees} {
    global pi
    set re [lmap m $magnitudes d $degrees {expr {$m * cos($d * $pi / 180.0)}}]
    set im [lmap m $magnitudes d $degrees {expr {$m * sin($d * $pi / 180.0)}}]
    return [list $re $im]
}

# reading wrdata files

test read-1.1 {ngspice transient file gives its vectors under their names} -body {
    set table [measure::read_table [case rc_tran.txt]]
    list [dict keys $table] [llength [measure::column $table time]] \
        [lindex [measure::column $table time] 1] [lindex [measure::column $table v(a)] 1]
} -result {{time v(a) v(b)} 201 5.00000000e-10 4.99013341e-01}

test read-1.2 {ngspice AC file splits complex vectors, names with spaces kept} -body {
    set table [measure::read_table [case rc_ac.txt]]
    list [dict keys $table] [lindex [measure::column $table imag(v(b))] 0] \
        [lindex [measure::column $table "real(v(a) - v(b))"] 0]
} -result {{frequency real(v(b)) imag(v(b)) {real(v(a) - v(b))} {imag(v(a) - v(b))}} -6.28293727e-03 3.94768591e-05}

test read-1.3 {AC file holds the RC response 1/(1+jwRC)} -match within -body {
    set table [measure::read_table [case rc_ac.txt]]
    set errors {}
    foreach f [measure::column $table frequency] re [measure::column $table real(v(b))] \
            im [measure::column $table imag(v(b))] {
        set x [expr {2 * $pi * $f * 1e-9}]
        lappend errors [expr {hypot($re - 1 / (1 + $x * $x), $im + $x / (1 + $x * $x))}]
    }
    tcl::mathfunc::max {*}$errors
} -result {0 1e-7}

test read-1.4 {name longer than the column width} -body {
    dict keys [measure::read_table [case rc_long_name.txt]]
} -result {time v(b) capacitor_current_ua}

test read-1.5 {hand-written file read exactly} -body {
    measure::column [measure::read_table [case small_good.txt]] i(vdd)
} -result {-1.20000000e-03 -1.20000000e-03 -1.30000000e-03}

test read-2.1 {missing file} -body {
    measure::read_table [case no_such_file.txt]
} -returnCodes error -match glob -result {measure::read_table: cannot read *no_such_file.txt}

test read-2.2 {empty file} -body {
    measure::read_table [case empty.txt]
} -returnCodes error -match glob -result {*empty.txt is empty}

test read-2.3 {header with no data} -body {
    measure::read_table [case header_only.txt]
} -returnCodes error -match glob -result {*has a header and no data}

test read-2.4 {row with a field missing} -body {
    measure::read_table [case short_row.txt]
} -returnCodes error -match glob -result {*line 3 has 2 fields, the first row 3}

test read-2.5 {letter inside a number} -body {
    measure::read_table [case letter_in_number.txt]
} -returnCodes error -match glob -result {*line 3 holds a non-numeric field*}

test read-2.6 {nan field} -body {
    measure::read_table [case nan_field.txt]
} -returnCodes error -match glob -result {*line 3 holds a non-numeric field*}

test read-2.7 {overflowing field} -body {
    measure::read_table [case overflow_field.txt]
} -returnCodes error -match glob -result {*not finite}

test read-2.8 {bare integer with a leading zero is refused, not read as octal} -body {
    measure::read_table [case leading_zero.txt]
} -returnCodes error -match glob -result {*line 3 holds a non-numeric field*}

test read-2.9 {file written without wr_vecnames} -body {
    measure::read_table [case rc_no_names.txt]
} -returnCodes error -match glob -result {*no vector names*}

test read-2.10 {file written without wr_singlescale} -body {
    measure::read_table [case rc_no_singlescale.txt]
} -returnCodes error -match glob -result {*names frequency twice*}

test read-2.11 {header whose names do not line up with the columns} -body {
    measure::read_table [case unaligned_names.txt]
} -returnCodes error -match glob -result {*header does not split into 2 columns}

test column-1.1 {absent column names the ones present} -body {
    measure::column [measure::read_table [case small_good.txt]] v(in)
} -returnCodes error -result {measure::column: no column "v(in)" (columns: time, v(out), i(vdd))}

test column-1.2 {not a table} -body {
    measure::column {a b c} a
} -returnCodes error -result {measure::column: not a table}

# spectral bin

test bin-1.1 {cosine of known amplitude and phase} -match within -body {
    lassign [record 1501 1e-10 {0.3 * cos(2 * $pi * 20e6 * $t + 40 * $pi / 180)}] times values
    set z [measure::bin $times $values 20e6 50e-9 150e-9]
    list [measure::magnitude $z] [measure::phase_deg $z]
} -result {{0.3 40} 1e-9}

test bin-1.2 {sine reads -90 degrees} -match within -body {
    lassign [record 1501 1e-10 {0.7 * sin(2 * $pi * 20e6 * $t)}] times values
    measure::bin $times $values 20e6 50e-9 150e-9
} -result {{0 -0.7} 1e-9}

test bin-1.3 {tone off the bin reads near zero} -match within -body {
    lassign [record 1501 1e-10 {cos(2 * $pi * 30e6 * $t + 1.0)}] times values
    measure::bin $times $values 20e6 50e-9 150e-9
} -result {{0 0} 1e-12}

test bin-1.4 {offset and end samples stay out of the bin} -match within -body {
    lassign [record 1501 1e-10 {1.0 + 0.25 * cos(2 * $pi * 40e6 * $t)}] times values
    lset values 499 1e3
    lset values 1000 1e3
    measure::bin $times $values 40e6 50e-9 100e-9
} -result {{0.25 0} 1e-9}

test bin-1.5 {phase is referred to t = 0, not to the window start} -match within -body {
    lassign [record 1501 1e-10 {cos(2 * $pi * 10e6 * $t)}] times values
    concat [measure::bin $times $values 10e6 25e-9 125e-9] [measure::bin $times $values 10e6 0 100e-9]
} -result {{1 0 1 0} 1e-9}

test bin-1.6 {times rounded to eight digits as wrdata prints them} -match within -body {
    lassign [record 1501 1e-10 {0.3 * cos(2 * $pi * 20e6 * $t)}] times values
    set times [lmap time $times {format %.8e $time}]
    measure::bin $times $values 20e6 50e-9 150e-9
} -result {{0.3 0} 1e-9}

test bin-1.7 {RC response from an ngspice transient} -match within -body {
    set table [measure::read_table [case rc_tran.txt]]
    set z [measure::bin [measure::column $table time] [measure::column $table v(b)] 20e6 50e-9 100e-9]
    set x [expr {2 * $pi * 20e6 * 1e-9}]
    list [expr {[measure::magnitude $z] / (0.5 / hypot(1, $x))}] [expr {[measure::phase_deg $z] + atan($x) * 180 / $pi}]
} -result {{1 0} 1e-6}

test bin-1.8 {eight samples per period are enough} -match within -body {
    lassign [record 161 0.625e-9 {0.2 * sin(2 * $pi * 200e6 * $t)}] times values
    measure::bin $times $values 200e6 0 100e-9
} -result {{0 -0.2} 1e-9}

test bin-2.1 {window of 1.5 periods} -body {
    lassign [record 1501 1e-10 {cos(2 * $pi * 20e6 * $t)}] times values
    measure::bin $times $values 20e6 50e-9 125e-9
} -returnCodes error -match glob -result {*holds 1.5 periods*}

test bin-2.2 {window short of whole periods by 1e-4 of a period} -body {
    lassign [record 1501 1e-10 {cos(2 * $pi * 20e6 * $t)}] times values
    measure::bin $times $values 20.002e6 50e-9 100e-9
} -returnCodes error -match glob -result {*not a whole number}

test bin-2.3 {window end between samples} -body {
    lassign [record 1501 1e-10 {cos(2 * $pi * 20e6 * $t)}] times values
    measure::bin $times $values 20e6 50.05e-9 100.05e-9
} -returnCodes error -match glob -result {*does not start and end on samples*}

test bin-2.4 {one sample displaced by a tenth of the step} -body {
    lassign [record 1501 1e-10 {cos(2 * $pi * 20e6 * $t)}] times values
    lset times 700 [expr {[lindex $times 700] + 1e-11}]
    measure::bin $times $values 20e6 50e-9 150e-9
} -returnCodes error -match glob -result {*not uniformly spaced*}

test bin-2.5 {fewer than 8 samples per period} -body {
    lassign [record 101 1e-9 {cos(2 * $pi * 200e6 * $t)}] times values
    measure::bin $times $values 200e6 0 100e-9
} -returnCodes error -match glob -result {*5 samples per period*}

test bin-2.6 {window beyond the record} -body {
    lassign [record 1001 1e-10 {cos(2 * $pi * 20e6 * $t)}] times values
    measure::bin $times $values 20e6 50e-9 150e-9
} -returnCodes error -match glob -result {*does not start and end on samples*}

test bin-2.7 {times and values of unequal length} -body {
    lassign [record 1501 1e-10 {cos(2 * $pi * 20e6 * $t)}] times values
    measure::bin $times [lrange $values 1 end] 20e6 50e-9 150e-9
} -returnCodes error -result {measure::bin: 1501 times against 1500 values}

test bin-2.8 {non-numeric sample in the window} -body {
    lassign [record 1501 1e-10 {cos(2 * $pi * 20e6 * $t)}] times values
    lset values 800 1.0x
    measure::bin $times $values 20e6 50e-9 150e-9
} -returnCodes error -match glob -result {*non-numeric sample*}

test bin-2.9 {NaN sample in the window} -body {
    lassign [record 1501 1e-10 {cos(2 * $pi * 20e6 * $t)}] times values
    lset values 800 NaN
    measure::bin $times $values 20e6 50e-9 150e-9
} -returnCodes error -match glob -result {*non-numeric sample*}

test bin-2.10 {infinite sample in the window} -body {
    lassign [record 1501 1e-10 {cos(2 * $pi * 20e6 * $t)}] times values
    lset values 800 Inf
    measure::bin $times $values 20e6 50e-9 150e-9
} -returnCodes error -match glob -result {*not finite}

test bin-2.11 {zero frequency} -body {
    lassign [record 1501 1e-10 {cos(2 * $pi * 20e6 * $t)}] times values
    measure::bin $times $values 0 50e-9 150e-9
} -returnCodes error -result {measure::bin: freq must be positive, got 0}

test bin-2.12 {empty record} -body {
    measure::bin {} {} 20e6 50e-9 150e-9
} -returnCodes error -result {measure::bin: fewer than two samples}

# complex arithmetic

test complex-1.1 {magnitude} -body {
    measure::magnitude {3 -4}
} -result 5.0

test complex-1.2 {phase of the four axes} -match within -body {
    lmap z {{1 0} {0 1} {-1 0} {0 -1}} {measure::phase_deg $z}
} -result {{0 90 180 -90} 1e-12}

test complex-1.3 {phase of zero} -body {
    measure::phase_deg {0 0}
} -returnCodes error -result {measure::phase_deg: phase of zero is undefined}

test complex-1.4 {sub keeps its order} -body {
    list [measure::sub {1 2} {0.5 -1}] [measure::sub {0.5 -1} {1 2}]
} -result {{0.5 3.0} {-0.5 -3.0}}

test complex-1.5 {scale} -body {
    measure::scale {1 -2} 3
} -result {3.0 -6.0}

test complex-1.6 {not a pair} -body {
    measure::magnitude {1 2 3}
} -returnCodes error -match glob -result {*not a complex pair*}

test complex-1.7 {non-numeric part} -body {
    measure::magnitude {1 nan}
} -returnCodes error -match glob -result {*imaginary part of z is not a finite number*}

test flip-1.1 {even-order part cancels, odd-order part kept} -body {
    list [measure::flip_combine {1.5 0.5} {-0.5 0.5}] [measure::flip_combine {-0.5 0.5} {1.5 0.5}]
} -result {{1.0 0.0} {-1.0 0.0}}

# levels

test db-1.1 {decibels of a magnitude} -match within -body {
    list [measure::db 10] [measure::db 0.5]
} -result {{20 -6.020599913279624} 1e-12}

test db-1.2 {zero magnitude} -body {
    measure::db 0
} -returnCodes error -result {measure::db: x must be positive, got 0}

test dbm-1.1 {sine power into a resistor} -match within -body {
    list [measure::dbm 1 50] [measure::dbm [expr {sqrt(0.1)}] 50] [measure::dbm 1 100]
} -result {{10 0 6.989700043360188} 1e-9}

test dbm-1.2 {zero resistance} -body {
    measure::dbm 1 0
} -returnCodes error -result {measure::dbm: ohms must be positive, got 0}

test cg-1.1 {conversion gain against the source EMF} -match within -body {
    list [measure::cg_db 1 2] [measure::cg_db 2.5 1] [measure::cg_db 1 2.5]
} -result {{0 13.979400086720377 -1.9382002601611279} 1e-9}

test cg-1.2 {zero IF amplitude} -body {
    measure::cg_db 0 1
} -returnCodes error -match glob -result {*zero amplitude*}

# two-tone intercept

# output levels in dB for an intercept and a gain, with slopes 1 and 3 unless given
proc two_tone {iip3 gain pin {fund_slope 1} {im3_slope 3}} {
    set fund_db [expr {$gain + -30 + $fund_slope * ($pin + 30)}]
    set im3_db [expr {$gain + 3 * -30 - 2 * $iip3 + $im3_slope * ($pin + 30)}]
    return [list [expr {10 ** ($fund_db / 20.0)}] [expr {10 ** ($im3_db / 20.0)}]]
}

test iip3-1.1 {known intercept with slopes 1 and 3} -match within -body {
    lassign [two_tone 6 10 -30] fund_low im3_low
    lassign [two_tone 6 10 -20] fund_high im3_high
    set result [measure::iip3 -30 $fund_low $im3_low -20 $fund_high $im3_high]
    list [dict get $result iip3_dbm] [dict get $result im3_slope] [dict get $result fund_slope]
} -result {{6 3 1} 1e-9}

test iip3-1.2 {intercept taken at the lower level} -match within -body {
    lassign [two_tone -4 3 -30 1 3.2] fund_low im3_low
    lassign [two_tone -4 3 -20 1 3.2] fund_high im3_high
    dict get [measure::iip3 -30 $fund_low $im3_low -20 $fund_high $im3_high] iip3_dbm
} -result {-4 1e-9}

test iip3-1.3 {checked intercept passes with slopes 1 and 3} -match within -body {
    lassign [two_tone 6 10 -30] fund_low im3_low
    lassign [two_tone 6 10 -20] fund_high im3_high
    dict get [measure::iip3_checked -30 $fund_low $im3_low -20 $fund_high $im3_high] iip3_dbm
} -result {6 1e-9}

test iip3-1.4 {IM3 slope of 2 fails} -body {
    lassign [two_tone 6 10 -30 1 2] fund_low im3_low
    lassign [two_tone 6 10 -20 1 2] fund_high im3_high
    measure::iip3_checked -30 $fund_low $im3_low -20 $fund_high $im3_high
} -returnCodes error -result {measure::iip3_checked: im3_slope 2 is outside 3 +/- 0.3}

test iip3-1.5 {compressed fundamental fails} -body {
    lassign [two_tone 6 10 -30 0.85 3] fund_low im3_low
    lassign [two_tone 6 10 -20 0.85 3] fund_high im3_high
    measure::iip3_checked -30 $fund_low $im3_low -20 $fund_high $im3_high
} -returnCodes error -result {measure::iip3_checked: fund_slope 0.85 is outside 1 +/- 0.1}

test iip3-1.6 {slope limits are inclusive of 3.25 and exclusive of 3.35} -body {
    set outcome {}
    foreach slope {3.25 3.35 2.75 2.65} {
        lassign [two_tone 6 10 -30 1 $slope] fund_low im3_low
        lassign [two_tone 6 10 -20 1 $slope] fund_high im3_high
        lappend outcome [catch {measure::iip3_checked -30 $fund_low $im3_low -20 $fund_high $im3_high}]
    }
    set outcome
} -result {0 1 0 1}

test iip3-1.7 {levels given high first} -body {
    measure::iip3 -20 1 0.01 -30 0.3 0.0003
} -returnCodes error -result {measure::iip3: pin_high -30.0 is not above pin_low -20.0}

test iip3-1.8 {zero IM3 magnitude} -body {
    measure::iip3 -30 1 0 -20 3 0.03
} -returnCodes error -result {measure::iip3: im3_low must be positive, got 0}

test lowest-1.1 {smallest in either order} -body {
    list [measure::lowest {4.5 6.25}] [measure::lowest {6.25 4.5}] [measure::lowest {3 -1 2}]
} -result {4.5 4.5 -1.0}

test lowest-1.2 {empty list} -body {
    measure::lowest {}
} -returnCodes error -match glob -result {*not a non-empty list}

test lowest-1.3 {non-numeric entry} -body {
    measure::lowest {1.0 NaN}
} -returnCodes error -match glob -result {*element 1 is not a finite number*}

# bandwidth

proc single_pole {pole freqs} {
    lmap f $freqs {expr {-10 * log10(1 + (double($f) / $pole) ** 2)}}
}

test bandwidth-1.1 {60 MHz pole read at five tones} -body {
    set result [measure::bandwidth {5 20 40 60 80} [single_pole 60 {5 20 40 60 80}]]
    list [format %.6f [dict get $result bw_mhz]] [dict get $result bound]
} -result {60.276940 interpolated}

test bandwidth-1.2 {60 MHz pole lands near the exact -3 dB point} -match within -body {
    dict get [measure::bandwidth {5 20 40 60 80} [single_pole 60 {5 20 40 60 80}]] bw_mhz
} -result {60.273 0.01}

test bandwidth-1.3 {300 MHz pole gives 80 as a lower bound} -body {
    measure::bandwidth {5 20 40 60 80} [single_pole 300 {5 20 40 60 80}]
} -result {bw_mhz 80.0 bound lower}

test bandwidth-1.4 {peaking and recovery use the first crossing} -match within -body {
    dict get [measure::bandwidth {5 20 40 60 80} {0 2 -4 1 -5}] bw_mhz
} -result {36.666666666666667 1e-9}

test bandwidth-1.5 {missing tone} -body {
    measure::bandwidth {5 20 40 60} [single_pole 60 {5 20 40 60 80}]
} -returnCodes error -result {measure::bandwidth: 4 tones against 5 gains}

test bandwidth-1.6 {tones out of order} -body {
    measure::bandwidth {5 40 20 60 80} [single_pole 60 {5 40 20 60 80}]
} -returnCodes error -result {measure::bandwidth: freqs not strictly ascending (40.0 then 20.0)}

test bandwidth-1.7 {one tone} -body {
    measure::bandwidth {5} {0}
} -returnCodes error -result {measure::bandwidth: fewer than two tones}

test bandwidth-1.8 {non-numeric gain} -body {
    measure::bandwidth {5 20} {0 -inf}
} -returnCodes error -match glob -result {*gains_db element 1 is not a finite number*}

# loop gain

test loop-1.1 {two-pole loop crossing at its second pole} -match within -body {
    lassign [two_pole [expr {sqrt(2) * hypot(1, 100)}] 1e6 100e6 1] freqs re im
    list [measure::phase_margin $freqs $re $im] [expr {[measure::crossover_hz $freqs $re $im] / 100e6}]
} -result {{45.57293869768348 1} 2e-3}

test loop-1.2 {two-pole loop with its phase sign flipped} -match within -body {
    lassign [two_pole [expr {sqrt(2) * hypot(1, 100)}] 1e6 100e6 -1] freqs re im
    measure::phase_margin $freqs $re $im
} -result {314.42706130231653 2e-3}

test loop-1.3 {crossover interpolated in log frequency} -match within -body {
    lassign [polar {10 0.1} {-90 -150}] re im
    list [measure::crossover_hz {1e6 1e8} $re $im] [measure::phase_margin {1e6 1e8} $re $im]
} -result {{1e7 60} 1e-6}

test loop-1.4 {phase unwrapped through -180 degrees} -match within -body {
    lassign [polar {10 5 2 0.5} {-10 -120 -170 -200}] re im
    measure::phase_margin {1e6 1e7 1e8 1e9} $re $im
} -result {-5 1e-9}

test loop-1.5 {first of two crossings} -match within -body {
    lassign [polar {10 0.5 2 0.1} {-90 -90 -90 -90}] re im
    measure::crossover_hz {1e6 1e7 1e8 1e9} $re $im
} -result {5869779.495764818 1e-3}

test loop-1.6 {loop that is negative at low frequency} -body {
    lassign [two_pole [expr {-sqrt(2) * hypot(1, 100)}] 1e6 100e6 1] freqs re im
    measure::phase_margin $freqs $re $im
} -returnCodes error -match glob -result {*not positive at the lowest frequency*}

test loop-1.7 {loop that starts below one} -body {
    lassign [polar {0.9 0.1} {0 -90}] re im
    measure::phase_margin {1e6 1e8} $re $im
} -returnCodes error -result {measure::phase_margin: |L| starts at or below 1}

test loop-1.8 {loop that never crosses one} -body {
    lassign [polar {100 10 2} {0 -90 -120}] re im
    measure::crossover_hz {1e6 1e7 1e8} $re $im
} -returnCodes error -result {measure::crossover_hz: |L| never falls through 1}

test loop-1.9 {missing imaginary part} -body {
    measure::phase_margin {1e6 1e7 1e8} {100 10 0.1} {0 -10}
} -returnCodes error -match glob -result {*3 frequencies against 3 real and 2 imaginary parts}

# isolation and match

test isolation-1.1 {resistive path of 20 dB} -match within -body {
    # 0 dBm available from 50 ohm, 900 ohm in series, 50 ohm load
    set emf [expr {sqrt(8 * 50 * 1e-3)}]
    measure::isolation_db [expr {$emf * 50 / (50 + 900 + 50)}] 50 0
} -result {20 1e-9}

test isolation-1.2 {resistive path read through a bin} -match within -body {
    set emf [expr {sqrt(8 * 50 * 1e-3)}]
    lassign [record 1501 1e-11 "$emf * 50 / 1000.0 * cos(2 * \$pi * 2.4e9 * \$t + 0.3)"] times values
    set z [measure::bin $times $values 2.4e9 5e-9 15e-9]
    measure::isolation_db [measure::magnitude $z] 50 0
} -result {20 1e-9}

test isolation-1.3 {zero leakage} -body {
    measure::isolation_db 0 50 0
} -returnCodes error -result {measure::isolation_db: amplitude must be positive, got 0}

test isolation-2.1 {a leak above the floor reads as measured, not as a bound} -body {
    set result [measure::isolation_bound 1e-4 50 0]
    list [format %.6f [dict get $result isolation_db]] [dict get $result bound] [format %.6f [dict get $result leak_dbm]]
} -result {70.000000 0 -70.000000}

test isolation-2.2 {a leak under the 1 uV floor reads 110 dB at 0 dBm, as a bound} -body {
    set result [measure::isolation_bound 2.7e-11 50 0]
    list [format %.6f [dict get $result isolation_db]] [dict get $result bound] [format %g [dict get $result floor_v]]
} -result {110.000000 1 1e-06}

test isolation-2.3 {zero leakage is a bound at the floor} -body {
    set result [measure::isolation_bound 0 50 3]
    list [format %.6f [dict get $result isolation_db]] [dict get $result bound]
} -result {113.000000 1}

test isolation-2.4 {a floor given in the call, on both sides of it} -body {
    list [dict get [measure::isolation_bound 1e-5 50 0 1e-4] bound] [dict get [measure::isolation_bound 1e-3 50 0 1e-4] bound] \
        [format %.6f [dict get [measure::isolation_bound 1e-5 50 0 1e-4] isolation_db]]
} -result {1 0 70.000000}

test isolation-2.5 {a negative amplitude} -body {
    measure::isolation_bound -1e-6 50 0
} -returnCodes error -result {measure::isolation_bound: amplitude must not be negative, got -1e-6}

test isolation-2.6 {a garbled amplitude} -body {
    measure::isolation_bound 1e-6x 50 0
} -returnCodes error -result {measure::isolation_bound: amplitude is not a finite number: "1e-6x"}

test isolation-2.7 {a floor of zero} -body {
    measure::isolation_bound 1e-6 50 0 0
} -returnCodes error -result {measure::isolation_bound: floor_v must be positive, got 0}

test s11-1.1 {25 ohm load} -match within -body {
    measure::s11_db {0.5 0.25} {0.02 0.01} 50
} -result {-9.54242509439325 1e-9}

test s11-1.2 {25 ohm load with the current sign reversed} -match within -body {
    measure::s11_db {0.5 0.25} {-0.02 -0.01} 50
} -result {9.54242509439325 1e-9}

test s11-1.3 {50 plus j50 ohm load} -match within -body {
    measure::s11_db {1 0} {0.01 -0.01} 50
} -result {-6.989700043360188 1e-9}

test s11-1.4 {50 ohm load read through bins} -body {
    lassign [record 1501 1e-11 {0.1 * cos(2 * $pi * 2.4e9 * $t + 0.7)}] times voltage
    set current [lmap value $voltage {expr {$value / 50.0}}]
    set v [measure::bin $times $voltage 2.4e9 5e-9 15e-9]
    set i [measure::bin $times $current 2.4e9 5e-9 15e-9]
    expr {[measure::s11_db $v $i 50] < -200}
} -result 1

test s11-1.5 {51 ohm load} -match within -body {
    measure::s11_db {51 0} {1 0} 50
} -result {-40.08642747565285 1e-9}

test s11-1.6 {exactly matched port} -body {
    measure::s11_db {1 0.5} {0.02 0.01} 50
} -returnCodes error -match glob -result {*matched exactly*}

test s11-1.7 {no current} -body {
    measure::s11_db {1 0} {0 0} 50
} -returnCodes error -result {measure::s11_db: no current into the port}

# report

test report-1.1 {six significant digits} -body {
    measure::report cg_db 14.123456789
    measure::report supply_mw 2.2e-5
} -output "cg_db = 14.1235\nsupply_mw = 2.2e-05\n"

test report-1.2 {NaN value} -body {
    measure::report cg_db NaN
} -returnCodes error -match glob -result {*cg_db is not a finite number*}

test report-1.3 {infinite value} -body {
    measure::report cg_db -Inf
} -returnCodes error -match glob -result {*cg_db is not a finite number*}

test report-1.4 {empty value} -body {
    measure::report cg_db {}
} -returnCodes error -match glob -result {*cg_db is not a finite number*}

test report-1.5 {names that are not plain identifiers} -body {
    lmap name {{cg db} 9cg cg-db {} cg_db=1} {catch {measure::report $name 1.0}}
} -result {1 1 1 1 1}


# sample lists and steering share

test combine-sum {sum of two lists} -body {
    measure::combine {1 2 3} {0.5 0.25 0} 1
} -match within -result {{1.5 2.25 3} 1e-12}

test combine-difference {difference keeps the order of its operands} -body {
    measure::combine {1 2 3} {0.5 0.25 0} -1
} -match within -result {{0.5 1.75 3} 1e-12}

test combine-unequal {lists of unequal length fail} -body {
    measure::combine {1 2 3} {1 2} 1
} -returnCodes error -match glob -result {*3 samples against 2*}

test combine-bad-sign {a sign other than 1 or -1 fails} -body {
    measure::combine {1} {1} 2
} -returnCodes error -match glob -result {*sign*}

test min-share-known {fully steered pair reads zero, a half-steered one a quarter} -body {
    set times {0 1 2 3 4}
    list [measure::min_share $times {1 2 3 4 1} {3 2 1 0 3} 0 4] \
        [measure::min_share $times {1 2 3 2 1} {3 2 1 2 3} 0 4]
} -match within -result {{0 0.25} 1e-12}

test min-share-both-orders {the smaller side is found whichever list holds it} -body {
    set times {0 1 2}
    list [measure::min_share $times {0.1 0.5 0.5} {0.9 0.5 0.5} 0 2] \
        [measure::min_share $times {0.9 0.5 0.5} {0.1 0.5 0.5} 0 2]
} -match within -result {{0.1 0.1} 1e-12}

test min-share-window {samples outside the window are left out} -body {
    measure::min_share {0 1 2 3} {0 1 1 1} {1 1 1 0} 1 2
} -match within -result {{0.5} 1e-12}

test min-share-empty-window {a window with no samples fails} -body {
    measure::min_share {0 1 2} {1 1 1} {1 1 1} 5 6
} -returnCodes error -match glob -result {*no samples*}

test min-share-garbled {a non-numeric sample fails} -body {
    measure::min_share {0 1 2} {1 x 1} {1 1 1} 0 2
} -returnCodes error -match glob -result {*not a finite number*}

# window mean and minimum

test window-mean-known {mean of a whole period of a sine about an offset, the end sample left out} -body {
    lassign [record 101 0.01 {0.3 + sin(2 * $pi * $t)}] times values
    measure::window_mean $times $values 0 1
} -match within -result {{0.3} 1e-12}

test window-mean-bounds {samples before t0 and from t1 on are left out} -body {
    measure::window_mean {0 1 2 3 4} {100 1 2 3 -100} 1 4
} -match within -result {{2} 1e-12}

test window-min-known {lowest sample inside the window, negative values kept} -body {
    list [measure::window_min {0 1 2 3 4} {-9 0.5 -0.25 0.75 -9} 1 4] \
        [measure::window_min {0 1 2 3 4} {-9 -0.25 0.5 0.75 -9} 1 4]
} -match within -result {{-0.25 -0.25} 1e-12}

test window-empty {a window with no samples fails} -body {
    measure::window_mean {0 1 2} {1 1 1} 5 6
} -returnCodes error -result {measure::window_mean: no samples between 5.0 and 6.0}

test window-reversed {a window that ends before it starts fails} -body {
    measure::window_min {0 1 2} {1 1 1} 2 1
} -returnCodes error -match glob -result {measure::window_min: window end * is not after its start *}

test window-unequal {times and values of unequal length fail} -body {
    measure::window_mean {0 1 2} {1 1} 0 2
} -returnCodes error -match glob -result {*3 times against 2 values*}

test window-garbled {a non-numeric sample fails} -body {
    measure::window_min {0 1 2} {1 1.5O 1} 0 2
} -returnCodes error -match glob -result {*not a finite number*}

# two-tone bins of y = gain (x + c3 x^3) through a path of phase delay, as {fund_a fund_b im3}
proc cubic_bins {gain c3 x phase_a phase_b} {
    set a [expr {$gain * $x}]
    set m [expr {0.75 * $c3 * $gain * $x ** 3}]
    set phase_m [expr {2 * $phase_a - $phase_b}]
    list [list [expr {$a * cos($phase_a)}] [expr {$a * sin($phase_a)}]] \
        [list [expr {$a * cos($phase_b)}] [expr {$a * sin($phase_b)}]] \
        [list [expr {$m * cos($phase_m)}] [expr {$m * sin($phase_m)}]]
}

proc signed {result} {
    expr {[dict get $result sign] * [dict get $result c3_size]}
}

test cubic-1.1 {known gain and compressive cubic through a delay} -match within -body {
    set result [measure::cubic 0.01 {*}[cubic_bins 0.02 -0.5 0.01 0.7 -2.1]]
    list [dict get $result gain] [signed $result]
} -result {{0.02 -0.5} 1e-9}

test cubic-1.2 {expansive cubic keeps its sign} -match within -body {
    signed [measure::cubic 0.01 {*}[cubic_bins 0.02 0.5 0.01 -1.3 2.9]]
} -result {0.5 1e-9}

test cubic-1.3 {an inverting path does not flip the sign of c3} -match within -body {
    signed [measure::cubic 0.01 {*}[cubic_bins -0.02 -0.5 0.01 0.2 0.4]]
} -result {-0.5 1e-9}

test cubic-1.4 {twice the amplitude for the same bins halves the gain} -match within -body {
    set bins [cubic_bins 0.02 -0.5 0.01 0.3 0.1]
    set result [measure::cubic 0.02 {*}$bins]
    list [dict get $result gain] [expr {[signed $result] / -0.5}]
} -result {{0.01 0.25} 1e-9}

test cubic-1.5 {IM3 in quadrature keeps its size and leaves the sign undecided} -body {
    lassign [cubic_bins 0.02 -0.5 0.01 0.0 0.0] fund_a fund_b im3
    set result [measure::cubic 0.01 $fund_a $fund_b [list 0.0 [lindex $im3 0]]]
    list [dict get $result sign] [format %.6f [dict get $result c3_size]] [format %.1f [dict get $result phase_deg]]
} -result {0 0.500000 -90.0}

test cubic-1.6 {a zero fundamental fails} -body {
    measure::cubic 0.01 {0 0} {1e-4 0} {1e-9 0}
} -returnCodes error -match glob -result {*fundamental bin is zero}

test cubic-1.7 {a garbled bin fails} -body {
    measure::cubic 0.01 {1e-4 0} {1e-4} {1e-9 0}
} -returnCodes error -match glob -result {*not a complex pair*}

test largest-1.1 {largest magnitude in either order, sign kept} -body {
    list [measure::largest_magnitude {-0.3 0.2}] [measure::largest_magnitude {0.2 -0.3}] \
        [measure::largest_magnitude {0.4 -0.3}] [measure::largest_magnitude {-0.3 0.4}]
} -result {-0.3 -0.3 0.4 0.4}

test largest-1.2 {a missing value fails} -body {
    measure::largest_magnitude {}
} -returnCodes error -match glob -result {*not a non-empty list*}

# one pole z0 / (1 + j f / fp) on a log grid, 20 points a decade from 1 MHz to 1 GHz, as {freqs re im}
proc one_pole {z0 fp} {
    set freqs {}
    set re {}
    set im {}
    for {set k 0} {$k <= 60} {incr k} {
        set f [expr {1e6 * 10 ** ($k / 20.0)}]
        set x [expr {$f / $fp}]
        lappend freqs $f
        lappend re [expr {$z0 / (1 + $x * $x)}]
        lappend im [expr {-$z0 * $x / (1 + $x * $x)}]
    }
    list $freqs $re $im
}

test pole-1.1 {known 60 MHz pole under 1.7 kohm} -match within -body {
    set result [measure::pole {*}[one_pole 1700 60e6]]
    list [expr {[dict get $result z_t] / 1700}] [expr {[dict get $result f_p] / 60e6}]
} -result {{1 1} 0.01}

test pole-1.2 {known 250 MHz pole under 850 ohm} -match within -body {
    set result [measure::pole {*}[one_pole 850 250e6]]
    list [expr {[dict get $result z_t] / 850}] [expr {[dict get $result f_p] / 250e6}]
} -result {{1 1} 0.01}

test pole-1.3 {no -3 dB point inside the sweep fails} -body {
    measure::pole {*}[one_pole 1700 5e9]
} -returnCodes error -match glob -result {*no -3 dB point*}

test pole-1.4 {a short column fails} -body {
    lassign [one_pole 1700 60e6] freqs re im
    measure::pole $freqs [lrange $re 1 end] $im
} -returnCodes error -match glob -result {*frequencies against*}

test pole-1.5 {a garbled value fails} -body {
    lassign [one_pole 1700 60e6] freqs re im
    measure::pole $freqs [lreplace $re 3 3 1.2.3] $im
} -returnCodes error -match glob -result {*not a finite number*}

# levels that follow the intercept

test tone_levels-1.1 {levels against the intercept, the top pair capped} -body {
    lmap iip3 {15 8 7.9 5 3 2.9 -5} {measure::tone_levels $iip3 -15 -10 -45}
} -result {{-15.0 -10.0} {-15.0 -10.0} {-20.0 -15.0} {-20.0 -15.0} {-20.0 -15.0} {-25.0 -20.0} {-30.0 -25.0}}

test tone_levels-1.2 {an intercept too low for the bottom level fails} -body {
    measure::tone_levels -23 -15 -10 -45
} -returnCodes error -match glob -result {*needs a lower level of -50.0 dBm, under -45.0 dBm}

test tone_levels-1.3 {a top off the grid fails} -body {
    measure::tone_levels 8 -15 -12 -45
} -returnCodes error -match glob -result {*not on the 5.0 dB grid*}

test tone_levels-1.4 {a garbled intercept fails} -body {
    measure::tone_levels 8dB -15 -10 -45
} -returnCodes error -match glob -result {*iip3_dbm is not a finite number*}

test levels_hold-1.1 {a pair holds inside its window and at the top} -body {
    lmap case {{3 -20 -15} {7.9 -20 -15} {2.6 -20 -15} {2.4 -20 -15} {8.6 -20 -15} {20 -15 -10}} {
        measure::levels_hold {*}$case -10
    }
} -result {1 1 1 0 0 1}

# odd-order bins of y = gain (x + c3 x^3 + c5 x^5) for two equal tones at the incident-wave
# amplitude of dbm, with c3 set by the intercept; floor_dbc adds a part linear in the drive to
# each IM3 bin, in phase with it, and each side's IM3 is scaled by its factor
proc synthetic {iip3 c5_ratio floor_dbc factors dbm} {
    global pi
    set c3 [expr {-4.0 / (3.0 * 0.1 * 10 ** ($iip3 / 10.0))}]
    set c5 [expr {$c5_ratio * $c3 * $c3}]
    set x [expr {sqrt(0.1 * 10 ** ($dbm / 10.0))}]
    set gain 0.02
    set fund [expr {$gain * ($x + 9.0 / 4 * $c3 * $x ** 3 + 25.0 / 4 * $c5 * $x ** 5)}]
    set im3 [expr {$gain * (3.0 / 4 * $c3 * $x ** 3 + 25.0 / 8 * $c5 * $x ** 5)}]
    set floor [expr {-$gain * $x * 10 ** ($floor_dbc / 20.0)}]
    lassign $factors lower upper
    return [dict create \
        lower [list [list $fund 0.0] [list [expr {$lower * ($im3 + $floor)}] 0.0]] \
        upper [list [list $fund 0.0] [list [expr {$upper * ($im3 + $floor)}] 0.0]]]
}

proc level_fit {args} {
    set result [measure::two_tone_levels [list synthetic {*}$args] -15 -10 -45]
    list [dict get $result levels] [dict get $result runs] [format %.2f [dict get $result iip3_dbm]] \
        [lmap side {lower upper} {dict get $result sides $side check}]
}

test two_tone_levels-1.1 {intercept of +15 dBm over a -90 dBc floor, at the top pair} -body {
    lassign [level_fit 15 1.2 -90 {1 1}] levels runs iip3 checks
    list $levels $runs [expr {abs($iip3 - 15) <= 0.2}] $checks
} -result {{-15.0 -10.0} {-15.0 -10.0} 1 {{} {}}}

test two_tone_levels-1.2 {intercept of -5 dBm, tanh-like, levels moved down from the estimate} -body {
    lassign [level_fit -5 1.2 -90 {1 1}] levels runs iip3 checks
    list $levels [lindex $runs 0] [expr {abs($iip3 + 5) <= 0.2}] $checks
} -result {{-30.0 -25.0} -15.0 1 {{} {}}}

test two_tone_levels-1.3 {a healthy +5 dBm intercept costs two levels} -body {
    lassign [level_fit 5 1.2 -90 {1 1}] levels runs iip3 checks
    list $levels $runs [expr {abs($iip3 - 5) <= 0.2}] $checks
} -result {{-20.0 -15.0} {-15.0 -20.0} 1 {{} {}}}

test two_tone_levels-1.4 {the side of larger IM3 sets the figure, lower side worse} -body {
    lassign [level_fit 6 1.2 -90 {1 0.5}] levels runs iip3 checks
    list $levels [expr {abs($iip3 - 6) <= 0.2}]
} -result {{-20.0 -15.0} 1}

test two_tone_levels-1.5 {the side of larger IM3 sets the figure, upper side worse} -body {
    lassign [level_fit 6 1.2 -90 {0.5 1}] levels runs iip3 checks
    list $levels [expr {abs($iip3 - 6) <= 0.2}]
} -result {{-20.0 -15.0} 1}

test two_tone_levels-1.6 {a side in a cancellation notch does not move the levels} -body {
    set result [measure::two_tone_levels [list synthetic 4 1.2 -90 {0.05 1}] -15 -10 -45]
    list [dict get $result levels] [format %.1f [dict get $result sides lower iip3_dbm]] \
        [expr {abs([dict get $result iip3_dbm] - 4) <= 0.2}]
} -result {{-20.0 -15.0} 17.0 1}

test two_tone_levels-1.7 {a floor of -60 dBc bends the slope and the check says so} -body {
    lassign [level_fit 15 0 -60 {1 1}] levels runs iip3 checks
    list $levels [string match {im3_slope * is outside 3 +/- 0.3} [lindex $checks 0]]
} -result {{-15.0 -10.0} 1}

test two_tone_levels-1.8 {an intercept at fixed -20 and -15 dBm would compress: +0 dBm moves down} -body {
    lassign [level_fit 0 1.2 -90 {1 1}] levels runs iip3 checks
    list $levels [expr {abs($iip3) <= 0.2}] $checks
} -result {{-25.0 -20.0} 1 {{} {}}}

test tone_levels-2.1 {a 2.5 dB grid moves the pair by half a step} -body {
    lmap iip3 {8 7.9 5.5 5.4 3} {measure::tone_levels $iip3 -15 -10 -45 2.5}
} -result {{-15.0 -10.0} {-17.5 -12.5} {-17.5 -12.5} {-20.0 -15.0} {-20.0 -15.0}}

test tone_levels-2.2 {a grid that does not divide 5 dB fails} -body {
    measure::tone_levels 8 -15 -10 -45 2
} -returnCodes error -match glob -result {*grid of 2.0 dB does not divide the 5 dB*}

test levels_hold-2.1 {on a 2.5 dB grid the next pair up holds 2.5 dB sooner} -body {
    lmap case {{5.9 -20 -15} {6.1 -20 -15} {7.9 -17.5 -12.5} {10.4 -17.5 -12.5}} {
        measure::levels_hold {*}$case -10 2.5
    }
} -result {1 0 1 0}

test two_tone_levels-3.1 {a 2.5 dB grid keeps the lower level within 25.5 dB of the intercept} -body {
    set result [measure::two_tone_levels [list synthetic 6.5 1.2 -80 {1 1}] -15 -10 -45 2.5]
    list [dict get $result levels] [dict get $result runs] [expr {abs([dict get $result iip3_dbm] - 6.5) <= 0.2}]
} -result {{-17.5 -12.5} {-15.0 -17.5 -12.5} 1}

proc garbled_run {dbm} {
    return {lower {{1 0} {1e-3}} upper {{1 0} {1e-3 0}}}
}

proc failing_run {dbm} {
    error "ngspice wrote no table"
}

test two_tone_levels-2.1 {a garbled bin fails} -body {
    measure::two_tone_levels garbled_run -15 -10 -45
} -returnCodes error -match glob -result {*lower IM3 bin at -15.0 dBm is not a complex pair*}

test two_tone_levels-2.2 {a missing side fails} -body {
    measure::two_tone_levels [list apply {{dbm} {return {lower {{1 0} {1e-3 0}} middle {}}}}] -15 -10 -45
} -returnCodes error -match glob -result {*gave no upper side*}

test two_tone_levels-2.3 {a run that fails is named with its level} -body {
    measure::two_tone_levels failing_run -15 -10 -45
} -returnCodes error -result {measure::two_tone_levels: run at -15.0 dBm failed: ngspice wrote no table}

test two_tone_levels-2.4 {a zero IM3 fails} -body {
    measure::two_tone_levels [list apply {{dbm} {return {lower {{1 0} {0 0}} upper {{1 0} {1e-3 0}}}}}] -15 -10 -45
} -returnCodes error -match glob -result {*im3 must be positive*}

# settling between two windows

proc two_sides {lower_fund lower_im3 upper_fund upper_im3} {
    dict create lower [list $lower_fund $lower_im3] upper [list $upper_fund $upper_im3]
}

test settling-1.1 {a change in a fundamental over the larger IM3 bin} -match within -body {
    set late [two_sides {1 0} {1e-3 0} {1 0} {5e-4 0}]
    set early [two_sides {1 1e-5} {1e-3 0} {1 0} {5e-4 0}]
    measure::settling $early $late
} -result {0.01 1e-12}

test settling-1.2 {the larger IM3 bin is found on either side} -match within -body {
    list [measure::settling [two_sides {1 0} {1e-4 0} {1 0} [list 4e-4 -2e-6]] [two_sides {1 0} {1e-4 0} {1 0} {4e-4 0}]] \
        [measure::settling [two_sides {1 0} [list 4e-4 -2e-6] {1 0} {1e-4 0}] [two_sides {1 0} {4e-4 0} {1 0} {1e-4 0}]]
} -result {{0.005 0.005} 1e-12}

test settling-1.3 {the largest of several changes, not their sum} -match within -body {
    set late [two_sides {1 0} {0 1e-3} {1 0} {0 1e-3}]
    set early [two_sides {1 3e-6} {0 0.99e-3} {1 0} {0 1.002e-3}]
    measure::settling $early $late
} -result {0.01 1e-9}

test settling-1.4 {identical windows do not change} -body {
    set bins [two_sides {1 0} {1e-3 0} {1 0} {5e-4 0}]
    measure::settling $bins $bins
} -result 0.0

test settling-2.1 {a missing side fails} -body {
    measure::settling [dict create lower {{1 0} {1e-3 0}}] [two_sides {1 0} {1e-3 0} {1 0} {5e-4 0}]
} -returnCodes error -match glob -result {*early bins have no upper side*}

test settling-2.2 {a garbled bin fails} -body {
    measure::settling [two_sides {1 0} {1e-3 0} {1 0} {5e-4}] [two_sides {1 0} {1e-3 0} {1 0} {5e-4 0}]
} -returnCodes error -match glob -result {*not a complex pair*}

test settling-2.3 {zero IM3 in the later window fails} -body {
    measure::settling [two_sides {1 0} {1e-3 0} {1 0} {5e-4 0}] [two_sides {1 0} {0 0} {1 0} {0 0}]
} -returnCodes error -match glob -result {*both IM3 bins of the later window are zero}

# conversion response and its poles

test band_response-1.1 {transimpedance times g_c over g_c at the reference tone} -match within -body {
    concat [measure::band_response {20e6 40e6} {1000 900} {2e-3 1e-3} 20e6] \
        [measure::band_response {20e6 40e6} {1000 900} {2e-3 1e-3} 40e6]
} -result {{1000 450 2000 900} 1e-9}

test band_response-2.1 {no tone at the reference fails} -body {
    measure::band_response {20e6 40e6} {1000 900} {2e-3 1e-3} 30e6
} -returnCodes error -match glob -result {*no tone at the reference*}

test band_response-2.2 {lists of unequal length fail} -body {
    measure::band_response {20e6 40e6} {1000} {2e-3 1e-3} 20e6
} -returnCodes error -match glob -result {*2 tones against 1 transimpedances*}

test band_response-2.3 {a zero transconductance fails} -body {
    measure::band_response {20e6 40e6} {1000 900} {2e-3 0} 20e6
} -returnCodes error -match glob -result {*must be positive}

test band_response-2.4 {a garbled value fails} -body {
    measure::band_response {20e6 40e6} {1000 9x0} {2e-3 1e-3} 20e6
} -returnCodes error -match glob -result {*not a finite number*}

# magnitudes of z_t over the product of (1 + j f/p) of each pole, at the tones
proc poles_at {freqs z_t poles} {
    lmap freq $freqs {
        set value $z_t
        foreach pole $poles {
            set value [expr {$value / hypot(1.0, $freq / $pole)}]
        }
        set value
    }
}

# second-order section z_t / (1 + j f/(q f0) - (f/f0)^2)
proc section_at {freqs z_t f0 q} {
    lmap freq $freqs {
        set x [expr {$freq / $f0}]
        expr {$z_t / hypot(1.0 - $x * $x, $x / $q)}
    }
}

set band_tones {20e6 40e6 60e6 80e6}

test pole_fit-1.1 {one pole at 94 MHz under 3.4 kohm} -match within -body {
    set result [measure::pole_fit $band_tones [poles_at $band_tones 3400 94e6]]
    list [expr {[dict get $result z_t] / 3400}] [expr {[dict get $result f_p] / 94e6}] [dict get $result error_db]
} -result {{1 1 0} 1e-6}

test pole_fit-1.2 {one pole at 16 MHz, below the first tone} -match within -body {
    set result [measure::pole_fit $band_tones [poles_at $band_tones 27000 16e6]]
    list [expr {[dict get $result z_t] / 27000}] [expr {[dict get $result f_p] / 16e6}]
} -result {{1 1} 1e-6}

test pole_fit-1.3 {two poles leave a misfit that error_db reports} -body {
    set freqs $band_tones
    set magnitudes [poles_at $freqs 3400 {60e6 60e6}]
    set result [measure::pole_fit $freqs $magnitudes]
    set worst 0.0
    foreach freq $freqs magnitude $magnitudes {
        set model [expr {[dict get $result z_t] / hypot(1.0, $freq / [dict get $result f_p])}]
        set worst [expr {max($worst, abs(20 * log10($magnitude / $model)))}]
    }
    list [expr {abs([dict get $result error_db] - $worst) < 1e-9}] [expr {$worst > 0.2}]
} -result {1 1}

test pole_fit-2.1 {a response that rises across the tones fails} -body {
    measure::pole_fit $band_tones {1000 1100 1200 1300}
} -returnCodes error -match glob -result {*does not fall across the tones}

test pole_fit-2.2 {tones out of order fail} -body {
    measure::pole_fit {40e6 20e6 60e6} {900 1000 800}
} -returnCodes error -match glob -result {*not strictly ascending*}

test pole_fit-2.3 {a single tone fails} -body {
    measure::pole_fit {20e6} {1000}
} -returnCodes error -match glob -result {*1 tones, at least 2 needed}

test pole_fit-2.4 {a garbled magnitude fails} -body {
    measure::pole_fit $band_tones {1000 9x0 800 700}
} -returnCodes error -match glob -result {*not a finite number*}

test pole_fit-2.5 {a zero magnitude fails} -body {
    measure::pole_fit $band_tones {1000 0 800 700}
} -returnCodes error -match glob -result {*must be positive}

test pole_pair_fit-1.1 {two real poles at 17 and 110 MHz, given in either order} -match within -body {
    set result [measure::pole_pair_fit $band_tones [poles_at $band_tones 27000 {110e6 17e6}]]
    list [expr {[dict get $result z_t] / 27000}] [expr {[dict get $result f_p] / 17e6}] \
        [expr {[dict get $result f_p2] / 110e6}] [dict get $result error_db]
} -result {{1 1 1 0} 1e-6}

test pole_pair_fit-1.2 {a double pole at 140 MHz} -match within -body {
    set result [measure::pole_pair_fit $band_tones [poles_at $band_tones 3400 {140e6 140e6}]]
    list [expr {[dict get $result z_t] / 3400}] [expr {[dict get $result f_p] / 140e6}] \
        [expr {[dict get $result f_p2] / 140e6}]
} -result {{1 1 1} 1e-4}

# The nearest real pair to a flat section is a double pole, at the least weighted cost, which
# a plain scan of the pole over 0.1 % steps finds too.
test pole_pair_fit-1.3 {a flat section at 130 MHz takes the best double pole} -body {
    set magnitudes [section_at $band_tones 3400 130e6 0.7071]
    set result [measure::pole_pair_fit $band_tones $magnitudes]
    set best ""
    for {set k 0} {$k <= 3000} {incr k} {
        set p [expr {50e6 * 1.001 ** $k}]
        set q [lmap freq $band_tones magnitude $magnitudes {expr {$magnitude ** 2 * (1 + ($freq / $p) ** 2) ** 2}}]
        set a [expr {[tcl::mathop::+ {*}$q] / [tcl::mathop::+ {*}[lmap v $q {expr {$v * $v}}]]}]
        set cost 0.0
        foreach v $q {
            set cost [expr {$cost + ($a * $v - 1) ** 2}]
        }
        if {$best eq "" || $cost < [lindex $best 0]} {
            set best [list $cost $p]
        }
    }
    list [expr {[dict get $result f_p] == [dict get $result f_p2]}] \
        [expr {abs([dict get $result f_p] / [lindex $best 1] - 1) < 2e-3}] \
        [expr {[dict get $result error_db] < [dict get [measure::pole_fit $band_tones $magnitudes] error_db]}]
} -result {1 1 1}

test pole_pair_fit-2.1 {a pole with a zero above it falls too slowly for a second pole} -body {
    measure::pole_pair_fit $band_tones [lmap freq $band_tones {expr {3400 * hypot(1, $freq / 200e6) / hypot(1, $freq / 60e6)}}]
} -returnCodes error -match glob -result {*falls no faster than one pole*}

test pole_pair_fit-2.2 {two tones fail} -body {
    measure::pole_pair_fit {20e6 40e6} {1000 900}
} -returnCodes error -match glob -result {*2 tones, at least 3 needed}

test pole_pair_fit-2.3 {unequal lists fail} -body {
    measure::pole_pair_fit $band_tones {1000 900 800}
} -returnCodes error -match glob -result {*4 tones against 3 magnitudes}

cleanupTests
