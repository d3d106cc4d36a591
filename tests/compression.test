package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts compression.tcl]

proc within {expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance}
}
customMatch within within

# flat at 10 dB up to -10 dBm, then falling 0.3 dB per dB, so 1 dB down at -6.667 dBm
proc bent {powers} {
    lmap power $powers {
        list $power [expr {$power <= -10 ? 10.0 : 10.0 - 0.3 * ($power + 10)}]
    }
}

proc grid {from to step} {
    set powers {}
    for {set power $from} {$power <= $to} {incr power $step} {
        lappend powers $power
    }
    return $powers
}

proc error_code {script} {
    catch {uplevel 1 $script} message options
    list [dict get $options -code] [dict get $options -errorcode]
}

# known curves

test compression-1.1 {a linear fall between grid points is found exactly} -body {
    compression_point [bent [grid -30 0 2]]
} -match within -result {-6.666667 1e-6}

test compression-1.2 {the points may come in descending order} -body {
    compression_point [lreverse [bent [grid -30 0 2]]]
} -match within -result {-6.666667 1e-6}

test compression-1.3 {the points may come shuffled, the lowest power still the reference} -body {
    set points [bent [grid -30 0 2]]
    compression_point [concat [lrange $points 8 end] [lrange $points 0 7]]
} -match within -result {-6.666667 1e-6}

test compression-1.4 {a soft curve, 10 log10 of 1 + (P/Psat)^2 with Psat at 0 dBm, on a 2 dB grid} -body {
    set points [lmap power [grid -30 4 2] {
        list $power [expr {12.0 - 10 * log10(1 + 10 ** ($power / 10.0))}]
    }]
    # 1 dB down where 10^(P/10) = 10^0.1 - 1, at -5.868 dBm; the chord over a 2 dB step misses by 0.05 dB
    compression_point $points
} -match within -result {-5.868 0.05}

test compression-1.5 {gain expansion first, the fall is still referred to the lowest power} -body {
    compression_point {{-30 10.0} {-20 10.5} {-10 10.2} {-6 9.5} {-4 8.5}}
} -match within -result {-5.0 1e-9}

test compression-1.6 {a point exactly 1 dB down is the compression point} -body {
    compression_point {{-30 10} {-20 10} {-10 9}}
} -match within -result {-10.0 1e-9}

test compression-1.7 {another drop can be asked for} -body {
    compression_point [bent [grid -30 0 2]] 3
} -match within -result {0.0 1e-9}

# curves that never compress by 1 dB

test compression-2.1 {a flat curve is not reached, and no number comes back} -body {
    compression_point [lmap power [grid -30 0 2] {list $power 10.0}]
} -returnCodes error -result {compression: 1 dB compression not reached from -30.0 to 0.0 dBm}

test compression-2.2 {a fall of 0.99 dB is not reached} -body {
    error_code {compression_point {{-30 10} {-10 9.5} {0 9.01}}}
} -result {1 {COMPRESSION NOT_REACHED}}

test compression-2.3 {a rising curve is not reached} -body {
    error_code {compression_point {{-30 10} {-20 11} {-10 12}}}
} -result {1 {COMPRESSION NOT_REACHED}}

# input that must be refused

test compression-3.1 {no points} -body {
    error_code {compression_point {}}
} -result {1 {COMPRESSION INPUT}}

test compression-3.2 {one point alone} -body {
    compression_point {{-30 10}}
} -returnCodes error -result {compression: at least two {dbm gain_db} points are needed}

test compression-3.3 {a gain that is not a number} -body {
    compression_point {{-30 10} {-20 abc} {-10 8}}
} -returnCodes error -result {compression: "abc" in "-20 abc" is not a finite number}

test compression-3.4 {a point with three fields} -body {
    error_code {compression_point {{-30 10} {-20 9.5 1} {-10 8}}}
} -result {1 {COMPRESSION INPUT}}

test compression-3.5 {a point with its gain missing} -body {
    error_code {compression_point {{-30 10} {-20} {-10 8}}}
} -result {1 {COMPRESSION INPUT}}

test compression-3.6 {an empty gain} -body {
    error_code {compression_point {{-30 10} {-20 {}} {-10 8}}}
} -result {1 {COMPRESSION INPUT}}

test compression-3.7 {an unbalanced list} -body {
    compression_point "\{-30 10\} \{-20 9"
} -returnCodes error -match glob -result {compression: the points are not a list: *}

test compression-3.8 {a power given twice} -body {
    compression_point {{-30 10} {-20 9.5} {-20 8}}
} -returnCodes error -result {compression: input power -20.0 dBm is given twice}

test compression-3.9 {an infinite gain} -body {
    error_code {compression_point {{-30 10} {-20 Inf} {-10 8}}}
} -result {1 {COMPRESSION INPUT}}

test compression-3.10 {NaN as a gain} -body {
    error_code {compression_point {{-30 10} {-20 NaN} {-10 8}}}
} -result {1 {COMPRESSION INPUT}}

test compression-3.11 {a drop that is not positive} -body {
    error_code {compression_point [bent [grid -30 0 2]] 0}
} -result {1 {COMPRESSION INPUT}}

cleanupTests
