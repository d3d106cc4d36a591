namespace eval measure {
    variable pi [expr {acos(-1.0)}]
    variable largest 1.7976931348623157e308

    # ngspice's default vntol
    variable voltage_floor 1e-6

    # decimal only, because Tcl reads a bare integer with a leading zero as octal
    variable number {[+-]?(?:(?:[0-9]+\.[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?|(?:0|[1-9][0-9]*)(?:[eE][+-]?[0-9]+)?)}
}

# argument checks

# errors name the outermost measure command in the call
proc measure::Fail {message} {
    for {set level 1} {$level < [info level]} {incr level} {
        set name [namespace tail [lindex [info level $level] 0]]
        if {[string is lower -strict [string index $name 0]]
                && [namespace which -command ::measure::$name] ne ""} {
            return -code error -errorcode MEASURE "measure::$name: $message"
        }
    }
    return -code error -errorcode MEASURE "measure: $message"
}

proc measure::Real {value what} {
    variable largest
    if {![string is double -strict $value] || [catch {expr {double($value)}} number]
            || abs($number) > $largest} {
        Fail "$what is not a finite number: \"$value\""
    }
    return $number
}

proc measure::Positive {value what} {
    set number [Real $value $what]
    if {$number <= 0} {
        Fail "$what must be positive, got $value"
    }
    return $number
}

proc measure::Complex {z what} {
    if {[catch {llength $z} length] || $length != 2} {
        Fail "$what is not a complex pair {re im}: \"$z\""
    }
    return [list [Real [lindex $z 0] "real part of $what"] [Real [lindex $z 1] "imaginary part of $what"]]
}

proc measure::Reals {values what} {
    if {[catch {llength $values} length] || $length == 0} {
        Fail "$what is not a non-empty list"
    }
    set index 0
    lmap value $values {
        set number [Real $value "$what element $index"]
        incr index
        set number
    }
}

proc measure::Finite {number what} {
    variable largest
    if {!(abs($number) <= $largest)} {
        Fail "$what is not finite"
    }
    return $number
}

# wrdata tables

# A real vector gives one column under its own name. A complex vector gives two
# columns under the same name, which are returned as real(NAME) and imag(NAME),
# the names ngspice itself gives to `wrdata file real(NAME) imag(NAME)`.
proc measure::read_table {path} {
    variable number
    if {![file isfile $path] || ![file readable $path]} {
        Fail "cannot read $path"
    }
    set channel [open $path r]
    try {
        set text [read $channel]
    } finally {
        close $channel
    }
    if {[string trim $text] eq ""} {
        Fail "$path is empty"
    }

    set lines [split [string trimright $text "\n\r"] \n]
    set header [lindex $lines 0]
    set rows [lrange $lines 1 end]
    if {![llength $rows]} {
        Fail "$path has a header and no data"
    }
    set tokens [regexp -all -inline {\S+} $header]
    if {[llength $tokens] && [llength [lsearch -all -not -regexp $tokens "^$number\$"]] == 0} {
        Fail "$path has no vector names on its first line (wr_vecnames unset?)"
    }
    set count [llength [regexp -all -inline {\S+} [lindex $rows 0]]]
    if {!$count} {
        Fail "$path line 2 is blank"
    }
    set names [HeaderNames $header [lindex $rows 0] $count $path]

    set linePattern "^\\s*(?:$number\\s+)*$number\\s*\$"
    set lineNumber 1
    foreach line $rows {
        incr lineNumber
        if {![regexp $linePattern $line]} {
            Fail "$path line $lineNumber holds a non-numeric field: \"[string trim $line]\""
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count} {
            Fail "$path line $lineNumber has [llength $fields] fields, the first row $count"
        }
        if {[regexp {[eE][+-]?[0-9]{3}} $line]} {
            foreach field $fields {
                Finite [expr {double($field)}] "$path line $lineNumber field $field"
            }
        }
        set column 0
        foreach field $fields {
            lappend data($column) $field
            incr column
        }
    }

    set table [dict create]
    set column 0
    foreach name $names {
        dict set table $name $data($column)
        incr column
    }
    return $table
}

proc measure::HeaderNames {header row count path} {
    set raw [regexp -all -inline {\S+} $header]
    if {[llength $raw] != $count} {
        # a name with spaces in it (an expression such as "v(a) - v(b)") can only be
        # recovered from ngspice's fixed-width header, one field per data column
        set length [string length $header]
        set width [expr {$length / $count}]
        if {$length % $count || [string length $row] != $length} {
            Fail "$path header does not split into $count columns"
        }
        set raw {}
        for {set column 0} {$column < $count} {incr column} {
            set field [string range $header [expr {$column * $width}] [expr {($column + 1) * $width - 1}]]
            if {![regexp {^ (\S.*)$} $field -> name]} {
                Fail "$path header does not split into $count columns"
            }
            lappend raw [string trimright $name]
        }
    }

    # complex pairs
    set names {}
    for {set column 0} {$column < $count} {incr column} {
        set name [lindex $raw $column]
        if {[lindex $raw $column+1] eq $name} {
            if {[lindex $raw $column+2] eq $name} {
                Fail "$path names $name in more than two neighbouring columns"
            }
            lappend names "real($name)" "imag($name)"
            incr column
        } else {
            lappend names $name
        }
    }

    foreach name $names {
        if {[incr seen($name)] > 1} {
            Fail "$path names $name twice (written without wr_singlescale?)"
        }
    }
    return $names
}

proc measure::column {table name} {
    if {[catch {dict size $table}]} {
        Fail "not a table"
    }
    if {![dict exists $table $name]} {
        Fail "no column \"$name\" (columns: [join [dict keys $table] {, }])"
    }
    set values [dict get $table $name]
    if {![llength $values]} {
        Fail "column \"$name\" is empty"
    }
    return $values
}

# spectral bin

proc measure::Nearest {times time} {
    if {[catch {lsearch -sorted -real -bisect $times $time} index]} {
        Fail "times holds a non-numeric value"
    }
    if {$index < 0} {
        return 0
    }
    if {$index + 1 < [llength $times]
            && [Real [lindex $times $index+1] "time sample [expr {$index + 1}]"] - $time
                < $time - [Real [lindex $times $index] "time sample $index"]} {
        incr index
    }
    return $index
}

proc measure::bin {times values freq t0 t1} {
    variable pi
    set freq [Positive $freq freq]
    set t0 [Real $t0 t0]
    set t1 [Real $t1 t1]
    if {$t1 <= $t0} {
        Fail "window end $t1 is not after its start $t0"
    }
    set count [llength $times]
    if {$count != [llength $values]} {
        Fail "$count times against [llength $values] values"
    }
    if {$count < 2} {
        Fail "fewer than two samples"
    }
    set cycles [expr {($t1 - $t0) * $freq}]
    set periods [expr {round($cycles)}]
    if {$periods < 1 || abs($cycles - $periods) > 1e-6} {
        Fail "window $t0 to $t1 holds [format %.9g $cycles] periods of $freq Hz, not a whole number"
    }

    # window slice
    set first [Nearest $times $t0]
    set last [Nearest $times $t1]
    if {$last <= $first} {
        Fail "no samples between $t0 and $t1"
    }
    set start [Real [lindex $times $first] "time sample $first"]
    set step [expr {([Real [lindex $times $last] "time sample $last"] - $start) / ($last - $first)}]

    # wrdata prints times to eight digits (1e-15 s near 100 ns), so the grid is held to
    # a hundredth of a step rather than to rounding error
    set tolerance [expr {0.01 * $step}]
    if {abs($start - $t0) > $tolerance || abs($start + ($last - $first) * $step - $t1) > $tolerance} {
        Fail "window $t0 to $t1 does not start and end on samples of the record"
    }
    set samples [expr {$last - $first}]
    if {$samples < 8 * $periods} {
        Fail "[format %.3g [expr {double($samples) / $periods}]] samples per period of $freq Hz, at least 8 needed"
    }

    # direct DFT over whole periods
    # The sample at t1 repeats the one at t0 a whole number of periods later, so it is left out.
    set phase0 [expr {2.0 * $pi * fmod($freq * $start, 1.0)}]
    set increment [expr {2.0 * $pi * $freq * $step}]
    set re 0.0
    set im 0.0
    set k 0
    set code [catch {
        foreach time [lrange $times $first $last-1] value [lrange $values $first $last-1] {
            if {abs($time - $start - $k * $step) > $tolerance} {
                Fail "samples are not uniformly spaced near t = $time (step $step)"
            }
            set theta [expr {$phase0 + $k * $increment}]
            set re [expr {$re + $value * cos($theta)}]
            set im [expr {$im - $value * sin($theta)}]
            incr k
        }
    } message options]
    if {$code} {
        if {[dict get $options -errorcode] eq "MEASURE"} {
            return -options $options $message
        }
        Fail "non-numeric sample in the window ($message)"
    }
    set re [Finite [expr {2.0 * $re / $samples}] "bin real part"]
    set im [Finite [expr {2.0 * $im / $samples}] "bin imaginary part"]
    return [list $re $im]
}

# complex arithmetic

proc measure::magnitude {z} {
    lassign [Complex $z z] re im
    return [expr {hypot($re, $im)}]
}

proc measure::phase_deg {z} {
    variable pi
    lassign [Complex $z z] re im
    if {$re == 0 && $im == 0} {
        Fail "phase of zero is undefined"
    }
    return [expr {atan2($im, $re) * 180.0 / $pi}]
}

proc measure::sub {z1 z2} {
    lassign [Complex $z1 z1] re1 im1
    lassign [Complex $z2 z2] re2 im2
    return [list [expr {$re1 - $re2}] [expr {$im1 - $im2}]]
}

proc measure::scale {z k} {
    lassign [Complex $z z] re im
    set k [Real $k k]
    return [list [expr {$re * $k}] [expr {$im * $k}]]
}

proc measure::flip_combine {normal flipped} {
    return [scale [sub $normal $flipped] 0.5]
}

# levels

proc measure::db {x} {
    set x [Positive $x x]
    return [expr {20.0 * log10($x)}]
}

proc measure::dbm {amplitude ohms} {
    set amplitude [Positive $amplitude amplitude]
    set ohms [Positive $ohms ohms]
    return [expr {10.0 * log10($amplitude * $amplitude / (2.0 * $ohms) / 1e-3)}]
}

proc measure::cg_db {v_if v_s} {
    set v_if [Real $v_if v_if]
    set v_s [Real $v_s v_s]
    if {$v_if == 0 || $v_s == 0} {
        Fail "zero amplitude (v_if $v_if, v_s $v_s)"
    }
    return [expr {20.0 * log10(2.0 * abs($v_if) / abs($v_s))}]
}

proc measure::isolation_db {amplitude ohms available_dbm} {
    set available_dbm [Real $available_dbm available_dbm]
    return [expr {$available_dbm - [dbm $amplitude $ohms]}]
}

# ngspice takes a node voltage as solved to within vntol (1 uV, its default, which neither signoff nor
# the benches change) plus reltol of the voltage. A leak bin under that floor is the simulator's own
# error, so the isolation is given at the floor, as a lower bound, with bound set.
proc measure::isolation_bound {amplitude ohms available_dbm {floor_v ""}} {
    variable voltage_floor
    if {$floor_v eq ""} {
        set floor_v $voltage_floor
    }
    set floor_v [Positive $floor_v floor_v]
    set amplitude [Real $amplitude amplitude]
    if {$amplitude < 0} {
        Fail "amplitude must not be negative, got $amplitude"
    }
    set bound [expr {$amplitude < $floor_v}]
    set read [expr {$bound ? $floor_v : $amplitude}]
    return [dict create isolation_db [isolation_db $read $ohms $available_dbm] leak_dbm [dbm $read $ohms] \
        bound $bound floor_v $floor_v]
}

proc measure::s11_db {v i z0} {
    lassign [Complex $v v] vr vi
    lassign [Complex $i i] ir ii
    set z0 [Positive $z0 z0]

    # gamma = (v - z0 i) / (v + z0 i), which equals (Z - z0) / (Z + z0) with Z = v / i
    set numerator [expr {hypot($vr - $z0 * $ir, $vi - $z0 * $ii)}]
    set denominator [expr {hypot($vr + $z0 * $ir, $vi + $z0 * $ii)}]
    if {$ir == 0 && $ii == 0} {
        Fail "no current into the port"
    }
    if {$denominator == 0} {
        Fail "port impedance is -z0"
    }
    if {$numerator == 0} {
        Fail "port is matched exactly, S11 has no finite value in dB"
    }
    return [expr {20.0 * log10($numerator / $denominator)}]
}

# two-tone intercept

proc measure::iip3 {pin_low fund_low im3_low pin_high fund_high im3_high} {
    set pin_low [Real $pin_low pin_low]
    set pin_high [Real $pin_high pin_high]
    if {$pin_high <= $pin_low} {
        Fail "pin_high $pin_high is not above pin_low $pin_low"
    }
    set fund_low [db [Positive $fund_low fund_low]]
    set im3_low [db [Positive $im3_low im3_low]]
    set fund_high [db [Positive $fund_high fund_high]]
    set im3_high [db [Positive $im3_high im3_high]]
    set span [expr {$pin_high - $pin_low}]
    return [dict create \
        iip3_dbm [expr {$pin_low + ($fund_low - $im3_low) / 2.0}] \
        im3_slope [expr {($im3_high - $im3_low) / $span}] \
        fund_slope [expr {($fund_high - $fund_low) / $span}]]
}

proc measure::iip3_checked {pin_low fund_low im3_low pin_high fund_high im3_high} {
    set result [iip3 $pin_low $fund_low $im3_low $pin_high $fund_high $im3_high]
    set im3_slope [dict get $result im3_slope]
    set fund_slope [dict get $result fund_slope]
    set out {}
    if {abs($im3_slope - 3.0) > 0.3} {
        lappend out "im3_slope [format %.4g $im3_slope] is outside 3 +/- 0.3"
    }
    if {abs($fund_slope - 1.0) > 0.1} {
        lappend out "fund_slope [format %.4g $fund_slope] is outside 1 +/- 0.1"
    }
    if {[llength $out]} {
        Fail [join $out ", "]
    }
    return $result
}

# two-tone levels that follow the intercept

# intercept from one level, as the intercept of a slope-3 line through its IM3
proc measure::intercept_dbm {pin fund im3} {
    set pin [Real $pin pin]
    return [expr {$pin + ([db [Positive $fund fund]] - [db [Positive $im3 im3]]) / 2.0}]
}

# Levels on a grid through the first level, 5 dB apart unless a finer grid is given. The upper
# level lies at most 18 dB under the intercept, where two equal tones compress each fundamental by
# 3 P / P_IIP3, about 0.4 dB, and never above top; the lower one lies 5 dB under it and never under
# bottom.
proc measure::tone_levels {iip3_dbm first_dbm top_dbm bottom_dbm {grid_db 5.0}} {
    set iip3_dbm [Real $iip3_dbm iip3_dbm]
    set first_dbm [Real $first_dbm first_dbm]
    set top_dbm [Real $top_dbm top_dbm]
    set bottom_dbm [Real $bottom_dbm bottom_dbm]
    set grid_db [Grid $grid_db]
    set offset [expr {($top_dbm - $first_dbm) / $grid_db}]
    if {abs($offset - round($offset)) > 1e-9} {
        Fail "top $top_dbm dBm is not on the $grid_db dB grid through $first_dbm dBm"
    }
    set steps [expr {floor(($iip3_dbm - 18.0 - $first_dbm) / $grid_db + 1e-9)}]
    set upper [expr {min($top_dbm, $first_dbm + $grid_db * $steps)}]
    set lower [expr {$upper - 5.0}]
    if {$lower < $bottom_dbm - 1e-9} {
        Fail "an intercept of [format %.2f $iip3_dbm] dBm needs a lower level of $lower dBm, under $bottom_dbm dBm"
    }
    return [list $lower $upper]
}

# A pair holds where its upper level is at most 18 dB under the intercept and either sits at top
# or the next pair up the grid would not hold, both within 0.5 dB, so that the intercepts of two
# nearby levels cannot toss the choice between neighbouring pairs.
proc measure::levels_hold {iip3_dbm lower upper top_dbm {grid_db 5.0}} {
    set iip3_dbm [Real $iip3_dbm iip3_dbm]
    set upper [Real $upper upper]
    set top_dbm [Real $top_dbm top_dbm]
    set grid_db [Grid $grid_db]
    set headroom [expr {$iip3_dbm - 18.0 - $upper}]
    return [expr {$headroom >= -0.5 && ($upper >= $top_dbm - 1e-9 || $headroom < $grid_db + 0.5)}]
}

# a grid step of the levels: 5 dB, the pair's own spacing, or a whole fraction of it
proc measure::Grid {grid_db} {
    set grid_db [Positive $grid_db grid_db]
    set parts [expr {5.0 / $grid_db}]
    if {abs($parts - round($parts)) > 1e-9} {
        Fail "grid of $grid_db dB does not divide the 5 dB between the levels of a pair"
    }
    return $grid_db
}

# Two-tone intercept at levels chosen from the run's own estimate, on the grid of tone_levels.
# run is a command prefix that, given a tone power in dBm, returns {lower {FUND IM3} upper {FUND
# IM3}} as complex bins of the odd-order output, the lower side being IM3 at 2 f1 - f2 against f1. The side of the lower
# intercept sets the levels. Each side is returned with its figure, slopes and the slope check's
# message, empty where both slopes hold.
proc measure::two_tone_levels {run first_dbm top_dbm bottom_dbm {grid_db 5.0}} {
    set first_dbm [Real $first_dbm first_dbm]
    set measured [dict create]
    set order {}

    set bins [RunLevel $run $first_dbm]
    dict set measured $first_dbm $bins
    lappend order $first_dbm
    set estimate [lowest [lmap side {lower upper} {
        intercept_dbm $first_dbm {*}[lmap z [dict get $bins $side] {magnitude $z}]
    }]]
    set pair [tone_levels $estimate $first_dbm $top_dbm $bottom_dbm $grid_db]

    set tried {}
    while 1 {
        lappend tried $pair
        lassign $pair lower upper
        foreach level $pair {
            if {![dict exists $measured $level]} {
                dict set measured $level [RunLevel $run $level]
                lappend order $level
            }
        }

        set sides [dict create]
        foreach side {lower upper} {
            set arguments {}
            foreach level $pair {
                lappend arguments $level {*}[lmap z [dict get $measured $level $side] {magnitude $z}]
            }
            set figures [iip3 {*}$arguments]
            set message ""
            if {[catch {iip3_checked {*}$arguments} message]} {
                regsub {^measure::\S+: } $message "" message
            } else {
                set message ""
            }
            dict set figures check $message
            dict set sides $side $figures
        }
        set iip3_dbm [lowest [lmap side {lower upper} {dict get $sides $side iip3_dbm}]]
        if {[levels_hold $iip3_dbm $lower $upper $top_dbm $grid_db]} {
            break
        }
        set pair [tone_levels $iip3_dbm $first_dbm $top_dbm $bottom_dbm $grid_db]
        if {$pair in $tried} {
            Fail "levels do not settle: [join $tried { then }] for [format %.2f $iip3_dbm] dBm"
        }
    }
    return [dict create estimate_dbm $estimate levels $pair runs $order sides $sides \
        iip3_dbm $iip3_dbm bins [dict create low [dict get $measured $lower] high [dict get $measured $upper]]]
}

proc measure::RunLevel {run dbm} {
    if {[catch {uplevel #0 [list {*}$run $dbm]} bins options]} {
        if {[dict get $options -errorcode] eq "MEASURE"} {
            return -options $options $bins
        }
        Fail "run at $dbm dBm failed: $bins"
    }
    if {[catch {dict size $bins}] || [llength [dict keys $bins]] != 2} {
        Fail "run at $dbm dBm gave no {lower {FUND IM3} upper {FUND IM3}}: \"$bins\""
    }
    foreach side {lower upper} {
        if {![dict exists $bins $side] || [catch {llength [dict get $bins $side]} length] || $length != 2} {
            Fail "run at $dbm dBm gave no $side side {FUND IM3}: \"$bins\""
        }
        foreach z [dict get $bins $side] what {fundamental IM3} {
            Complex $z "$side $what bin at $dbm dBm"
        }
    }
    return $bins
}

# third-order term from two-tone bins

# For y = gain (x + c3 x^3) driven by two tones of amplitude x, the IM3 bin at 2 f_a - f_b is
# (3/4) c3 gain x^3 in the phase of fund_a^2 conj(fund_b), so that ratio is (3/4) c3 / gain^2
# and carries the sign of c3 whatever the sign or delay of the linear path. A ratio within 30 deg
# of quadrature, as a feedback amplifier's memory gives, leaves the sign undecided (sign 0).
proc measure::cubic {amplitude fund_a fund_b im3} {
    variable pi
    set amplitude [Positive $amplitude amplitude]
    lassign [Complex $fund_a fund_a] ar ai
    lassign [Complex $fund_b fund_b] br bi
    lassign [Complex $im3 im3] mr mi

    set sr [expr {$ar * $ar - $ai * $ai}]
    set si [expr {2.0 * $ar * $ai}]
    set dr [expr {$sr * $br + $si * $bi}]
    set di [expr {$si * $br - $sr * $bi}]
    set norm [expr {$dr * $dr + $di * $di}]
    if {$norm == 0} {
        Fail "a fundamental bin is zero"
    }
    set rr [expr {($mr * $dr + $mi * $di) / $norm}]
    set ri [expr {($mi * $dr - $mr * $di) / $norm}]
    if {$rr == 0 && $ri == 0} {
        Fail "the IM3 bin is zero"
    }

    set phase [expr {atan2($ri, $rr) * 180.0 / $pi}]
    if {abs($phase) < 60.0} {
        set sign 1
    } elseif {abs($phase) > 120.0} {
        set sign -1
    } else {
        set sign 0
    }
    set gain [expr {hypot($ar, $ai) / $amplitude}]
    set size [Finite [expr {4.0 / 3.0 * hypot($rr, $ri) * $gain * $gain}] c3]
    return [dict create gain $gain c3_size $size sign $sign phase_deg $phase]
}

# the value of largest magnitude, sign kept
proc measure::largest_magnitude {values} {
    set best ""
    foreach value [Reals $values values] {
        if {$best eq "" || abs($value) > abs($best)} {
            set best $value
        }
    }
    return $best
}

# one-pole fit of a transimpedance sweep: magnitude at the first frequency and its -3 dB point
proc measure::pole {freqs re im} {
    set freqs [Reals $freqs freqs]
    set re [Reals $re re]
    set im [Reals $im im]
    if {[llength $freqs] != [llength $re] || [llength $freqs] != [llength $im]} {
        Fail "[llength $freqs] frequencies against [llength $re] real and [llength $im] imaginary parts"
    }
    set gains {}
    foreach x $re y $im {
        if {$x == 0 && $y == 0} {
            Fail "zero transimpedance in the sweep"
        }
        lappend gains [expr {20.0 * log10(hypot($x, $y))}]
    }
    set band [bandwidth $freqs $gains]
    if {[dict get $band bound] ne "interpolated"} {
        Fail "no -3 dB point below [lindex $freqs end] Hz"
    }
    return [dict create z_t [expr {10 ** ([lindex $gains 0] / 20.0)}] f_p [dict get $band bw_mhz]]
}

proc measure::lowest {values} {
    return [tcl::mathfunc::min {*}[Reals $values values]]
}

# sample lists

proc measure::combine {a b sign} {
    if {$sign ni {1 -1}} {
        Fail "sign must be 1 or -1, got $sign"
    }
    set a [Reals $a a]
    set b [Reals $b b]
    if {[llength $a] != [llength $b]} {
        Fail "[llength $a] samples against [llength $b]"
    }
    lmap x $a y $b {expr {$x + $sign * $y}}
}

# smallest share of a + b that either of a and b carries inside the window
proc measure::min_share {times a b t0 t1} {
    set times [Reals $times times]
    set a [Reals $a a]
    set b [Reals $b b]
    if {[llength $times] != [llength $a] || [llength $times] != [llength $b]} {
        Fail "times, a and b differ in length"
    }
    set t0 [Real $t0 t0]
    set t1 [Real $t1 t1]
    set lowest ""
    foreach time $times x $a y $b {
        if {$time < $t0 || $time > $t1} {
            continue
        }
        set total [expr {$x + $y}]
        if {$total <= 0} {
            Fail "a + b is not positive at t = $time"
        }
        set share [expr {min($x, $y) / $total}]
        if {$lowest eq "" || $share < $lowest} {
            set lowest $share
        }
    }
    if {$lowest eq ""} {
        Fail "no samples between $t0 and $t1"
    }
    return $lowest
}

# samples of values whose times lie from t0 to t1, t1 left out as in a whole-period window
proc measure::Window {times values t0 t1} {
    set times [Reals $times times]
    set values [Reals $values values]
    if {[llength $times] != [llength $values]} {
        Fail "[llength $times] times against [llength $values] values"
    }
    set t0 [Real $t0 t0]
    set t1 [Real $t1 t1]
    if {$t1 <= $t0} {
        Fail "window end $t1 is not after its start $t0"
    }
    set inside {}
    foreach time $times value $values {
        if {$time >= $t0 && $time < $t1} {
            lappend inside $value
        }
    }
    if {![llength $inside]} {
        Fail "no samples between $t0 and $t1"
    }
    return $inside
}

proc measure::window_mean {times values t0 t1} {
    set inside [Window $times $values $t0 $t1]
    return [expr {[tcl::mathop::+ {*}$inside] / double([llength $inside])}]
}

proc measure::window_min {times values t0 t1} {
    return [tcl::mathfunc::min {*}[Window $times $values $t0 $t1]]
}

# bandwidth

proc measure::Ascending {freqs what} {
    set previous ""
    foreach freq $freqs {
        if {$previous ne "" && $freq <= $previous} {
            Fail "$what not strictly ascending ($previous then $freq)"
        }
        set previous $freq
    }
}

proc measure::bandwidth {freqs gains_db} {
    set freqs [Reals $freqs freqs]
    set gains_db [Reals $gains_db gains_db]
    if {[llength $freqs] != [llength $gains_db]} {
        Fail "[llength $freqs] tones against [llength $gains_db] gains"
    }
    if {[llength $freqs] < 2} {
        Fail "fewer than two tones"
    }
    Ascending $freqs freqs

    # a peak above the first tone's gain does not end the band, only a drop below -3 dB does
    set target [expr {[lindex $gains_db 0] - 3.0}]
    for {set k 1} {$k < [llength $freqs]} {incr k} {
        set gain [lindex $gains_db $k]
        if {$gain < $target} {
            set f_in [lindex $freqs $k-1]
            set g_in [lindex $gains_db $k-1]
            set f_out [lindex $freqs $k]
            set bw [expr {$f_in + ($target - $g_in) * ($f_out - $f_in) / ($gain - $g_in)}]
            return [dict create bw_mhz $bw bound interpolated]
        }
    }
    return [dict create bw_mhz [lindex $freqs end] bound lower]
}

# loop gain

proc measure::Crossing {freqs re im} {
    variable pi
    set freqs [Reals $freqs freqs]
    set re [Reals $re re]
    set im [Reals $im im]
    set count [llength $freqs]
    if {[llength $re] != $count || [llength $im] != $count} {
        Fail "$count frequencies against [llength $re] real and [llength $im] imaginary parts"
    }
    if {$count < 2} {
        Fail "fewer than two frequencies"
    }
    Ascending $freqs freqs
    if {[lindex $freqs 0] <= 0} {
        Fail "frequencies must be positive"
    }
    if {hypot([lindex $re 0], [lindex $im 0]) <= 1.0} {
        Fail "|L| starts at or below 1"
    }
    if {[lindex $re 0] <= 0} {
        Fail "L is not positive at the lowest frequency (phase [format %.4g [expr {atan2([lindex $im 0], [lindex $re 0]) * 180.0 / $pi}]] deg)"
    }

    # unwrap from the lowest frequency
    set phase [expr {atan2([lindex $im 0], [lindex $re 0]) * 180.0 / $pi}]
    set raw $phase
    set magnitude [expr {hypot([lindex $re 0], [lindex $im 0])}]
    for {set k 1} {$k < $count} {incr k} {
        set next_raw [expr {atan2([lindex $im $k], [lindex $re $k]) * 180.0 / $pi}]
        set turn [expr {$next_raw - $raw}]
        set turn [expr {$turn - 360.0 * round($turn / 360.0)}]
        set next_phase [expr {$phase + $turn}]
        set next_magnitude [expr {hypot([lindex $re $k], [lindex $im $k])}]

        if {$next_magnitude <= 1.0} {
            if {$next_magnitude == 0} {
                Fail "|L| is zero at [lindex $freqs $k] Hz"
            }
            set fraction [expr {log($magnitude) / (log($magnitude) - log($next_magnitude))}]
            set f_low [lindex $freqs $k-1]
            set f_high [lindex $freqs $k]
            set crossover [expr {exp(log($f_low) + $fraction * (log($f_high) - log($f_low)))}]
            return [list $crossover [expr {$phase + $fraction * ($next_phase - $phase)}]]
        }
        set raw $next_raw
        set phase $next_phase
        set magnitude $next_magnitude
    }
    Fail "|L| never falls through 1"
}

proc measure::phase_margin {freqs re im} {
    lassign [Crossing $freqs $re $im] crossover phase
    return [expr {180.0 + $phase}]
}

proc measure::crossover_hz {freqs re im} {
    lassign [Crossing $freqs $re $im] crossover phase
    return $crossover
}

# output

proc measure::report {name value} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        Fail "\"$name\" is not a plain identifier"
    }
    set value [Real $value $name]
    puts [format "%s = %.6g" $name $value]
}

# settling between two windows

# Largest change of any bin between the two windows, over the larger IM3 bin of the later one.
# Each set of bins is {lower {FUND IM3} upper {FUND IM3}}.
proc measure::settling {early late} {
    set largest 0.0
    foreach side {lower upper} {
        foreach window {early late} {
            if {[catch {dict get [set $window] $side} pair] || [catch {llength $pair} length] || $length != 2} {
                Fail "$window bins have no $side side {FUND IM3}"
            }
        }
        set largest [expr {max($largest, [magnitude [lindex [dict get $late $side] 1]])}]
    }
    if {$largest == 0} {
        Fail "both IM3 bins of the later window are zero"
    }
    set change 0.0
    foreach side {lower upper} {
        foreach before [dict get $early $side] after [dict get $late $side] {
            set change [expr {max($change, [magnitude [sub $after $before]])}]
        }
    }
    return [expr {$change / $largest}]
}

# conversion response

# |Z_T| at each tone times g_c there over g_c at the reference tone, so that the gain at the
# reference tone is the fit's own
proc measure::band_response {freqs transimpedances transconductances f_ref} {
    set freqs [Reals $freqs freqs]
    set count [llength $freqs]
    set transimpedances [Reals $transimpedances transimpedances]
    set transconductances [Reals $transconductances transconductances]
    if {[llength $transimpedances] != $count || [llength $transconductances] != $count} {
        Fail "$count tones against [llength $transimpedances] transimpedances and [llength $transconductances] transconductances"
    }
    set f_ref [Positive $f_ref f_ref]
    set reference ""
    foreach freq $freqs g $transconductances z $transimpedances {
        if {$freq <= 0 || $g <= 0 || $z <= 0} {
            Fail "tones, transimpedances and transconductances must be positive"
        }
        if {abs($freq - $f_ref) <= 1e-9 * $f_ref} {
            set reference $g
        }
    }
    if {$reference eq ""} {
        Fail "no tone at the reference $f_ref Hz"
    }
    lmap z $transimpedances g $transconductances {expr {$z * $g / $reference}}
}

# Fits of z_t / ((1 + j f/f_p) (1 + j f/f_p2)) to magnitudes at a few tones, by least squares on
# 1/|H|^2, which is a polynomial in f^2. Each row is scaled by |H|^2, so that every tone weighs
# about equally in dB. error_db is the largest misfit at a tone.

proc measure::PoleData {freqs magnitudes least} {
    set freqs [Reals $freqs freqs]
    set magnitudes [Reals $magnitudes magnitudes]
    if {[llength $freqs] != [llength $magnitudes]} {
        Fail "[llength $freqs] tones against [llength $magnitudes] magnitudes"
    }
    if {[llength $freqs] < $least} {
        Fail "[llength $freqs] tones, at least $least needed"
    }
    Ascending $freqs freqs
    foreach freq $freqs magnitude $magnitudes {
        if {$freq <= 0 || $magnitude <= 0} {
            Fail "tones and magnitudes must be positive"
        }
    }
    return [list $freqs $magnitudes]
}

# least squares of sum_k (rows_k . x - 1)^2 by the normal equations
proc measure::LeastSquares {rows} {
    set size [llength [lindex $rows 0]]
    for {set i 0} {$i < $size} {incr i} {
        set right($i) 0.0
        for {set j 0} {$j < $size} {incr j} {
            set matrix($i,$j) 0.0
        }
    }
    foreach row $rows {
        for {set i 0} {$i < $size} {incr i} {
            set right($i) [expr {$right($i) + [lindex $row $i]}]
            for {set j 0} {$j < $size} {incr j} {
                set matrix($i,$j) [expr {$matrix($i,$j) + [lindex $row $i] * [lindex $row $j]}]
            }
        }
    }

    # Gaussian elimination with partial pivoting
    for {set k 0} {$k < $size} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            if {abs($matrix($i,$k)) > abs($matrix($pivot,$k))} {
                set pivot $i
            }
        }
        if {$matrix($pivot,$k) == 0} {
            Fail "the tones do not determine the fit"
        }
        if {$pivot != $k} {
            for {set j 0} {$j < $size} {incr j} {
                lassign [list $matrix($k,$j) $matrix($pivot,$j)] matrix($pivot,$j) matrix($k,$j)
            }
            lassign [list $right($k) $right($pivot)] right($pivot) right($k)
        }
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            set factor [expr {$matrix($i,$k) / $matrix($k,$k)}]
            for {set j $k} {$j < $size} {incr j} {
                set matrix($i,$j) [expr {$matrix($i,$j) - $factor * $matrix($k,$j)}]
            }
            set right($i) [expr {$right($i) - $factor * $right($k)}]
        }
    }
    set solution {}
    for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
        set sum $right($i)
        for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
            set sum [expr {$sum - $matrix($i,$j) * [lindex $solution [expr {$j - $i - 1}]]}]
        }
        set solution [linsert $solution 0 [expr {$sum / $matrix($i,$i)}]]
    }
    return $solution
}

proc measure::PoleError {freqs magnitudes z_t poles} {
    set error 0.0
    foreach freq $freqs magnitude $magnitudes {
        set model $z_t
        foreach pole $poles {
            set model [expr {$model / hypot(1.0, $freq / $pole)}]
        }
        set error [expr {max($error, abs(20.0 * log10($magnitude / $model)))}]
    }
    return $error
}

proc measure::pole_fit {freqs magnitudes} {
    lassign [PoleData $freqs $magnitudes 2] freqs magnitudes
    set rows [lmap freq $freqs magnitude $magnitudes {
        set weight [expr {$magnitude * $magnitude}]
        list $weight [expr {$weight * $freq * $freq}]
    }]
    lassign [LeastSquares $rows] a b
    if {$a <= 0 || $b <= 0} {
        Fail "the response does not fall across the tones"
    }
    set z_t [expr {1.0 / sqrt($a)}]
    set f_p [expr {sqrt($a / $b)}]
    return [dict create z_t $z_t f_p $f_p error_db [PoleError $freqs $magnitudes $z_t [list $f_p]]]
}

# Two real poles, f_p <= f_p2. A response flatter than any pair of real poles gives complex roots,
# and its fit is then the nearest real pair, a double pole, found by a search on its frequency.
# A response that falls no faster than one pole has no second pole to fit, and fails.
proc measure::pole_pair_fit {freqs magnitudes} {
    lassign [PoleData $freqs $magnitudes 3] freqs magnitudes
    set rows [lmap freq $freqs magnitude $magnitudes {
        set weight [expr {$magnitude * $magnitude}]
        set x [expr {$freq * $freq}]
        list $weight [expr {$weight * $x}] [expr {$weight * $x * $x}]
    }]
    lassign [LeastSquares $rows] a b c
    if {$a <= 0} {
        Fail "the response does not fall like two poles across the tones"
    }
    if {$c <= 0} {
        Fail "the response falls no faster than one pole across the tones"
    }
    set discriminant [expr {$b * $b - 4.0 * $a * $c}]
    if {$b > 0 && $discriminant >= 0} {
        set root [expr {sqrt($discriminant)}]
        set f_p [expr {sqrt(2.0 * $a / ($b + $root))}]
        set f_p2 [expr {sqrt(2.0 * $a / ($b - $root))}]
        set z_t [expr {1.0 / sqrt($a)}]
    } else {
        lassign [DoublePole $freqs $magnitudes] z_t f_p
        set f_p2 $f_p
    }
    return [dict create z_t $z_t f_p $f_p f_p2 $f_p2 \
        error_db [PoleError $freqs $magnitudes $z_t [list $f_p $f_p2]]]
}

# 1/|H|^2 = a (1 + f^2/p^2)^2: a in closed form for each p, p by golden section on log p
# over a decade either side of the tones
proc measure::DoublePole {freqs magnitudes} {
    set cost {{freqs magnitudes p} {
        set q [lmap freq $freqs magnitude $magnitudes {
            expr {$magnitude * $magnitude * (1.0 + ($freq / $p) ** 2) ** 2}
        }]
        set a [expr {[tcl::mathop::+ {*}$q] / [tcl::mathop::+ {*}[lmap value $q {expr {$value * $value}}]]}]
        set sum 0.0
        foreach value $q {
            set sum [expr {$sum + ($a * $value - 1.0) ** 2}]
        }
        list $sum $a
    }}
    set low [expr {log([lindex $freqs 0] / 10.0)}]
    set high [expr {log([lindex $freqs end] * 10.0)}]
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    for {set k 0} {$k < 200 && $high - $low > 1e-10} {incr k} {
        set left [expr {$high - $ratio * ($high - $low)}]
        set right [expr {$low + $ratio * ($high - $low)}]
        if {[lindex [apply $cost $freqs $magnitudes [expr {exp($left)}]] 0]
                <= [lindex [apply $cost $freqs $magnitudes [expr {exp($right)}]] 0]} {
            set high $right
        } else {
            set low $left
        }
    }
    set p [expr {exp(($low + $high) / 2.0)}]
    lassign [apply $cost $freqs $magnitudes $p] sum a
    return [list [expr {1.0 / sqrt($a)}] $p]
}

# noise with the LO stopped

# Points of the LO cycle at which the noise is frozen: count phases spaced evenly over the cycle,
# each at the middle of its share, as {phase weight}. Equal weights make the average exact for
# any quantity whose harmonics of the LO stop below count.
proc measure::cycle_states {count} {
    variable pi
    if {![string is integer -strict $count] || $count < 2} {
        Fail "count must be an integer of at least 2, got \"$count\""
    }
    set states {}
    for {set k 0} {$k < $count} {incr k} {
        lappend states [list [expr {2.0 * $pi * ($k + 0.5) / $count}] [expr {1.0 / $count}]]
    }
    return $states
}

proc measure::Weights {weights count what} {
    set weights [Reals $weights weights]
    if {[llength $weights] != $count} {
        Fail "[llength $weights] weights against $count $what"
    }
    set sum 0.0
    foreach weight $weights {
        if {$weight < 0} {
            Fail "weight $weight is negative"
        }
        set sum [expr {$sum + $weight}]
    }
    if {abs($sum - 1.0) > 1e-9} {
        Fail "weights sum to $sum, not 1"
    }
    return $weights
}

# the weighted time average of a power density over the frozen states
proc measure::cycle_average {values weights} {
    set values [Reals $values values]
    set weights [Weights $weights [llength $values] values]
    set sum 0.0
    foreach value $values weight $weights {
        if {$value < 0} {
            Fail "power density $value is negative"
        }
        set sum [expr {$sum + $weight * $value}]
    }
    return $sum
}

# Input-referred density over the cycle: the averaged output density over the averaged power gain.
# The ratio of the averages, not the average of the ratios, because a state that steers no signal
# to the output (gain near zero) still passes its noise there.
proc measure::input_referred {outputs gains weights} {
    set output [cycle_average $outputs $weights]
    set gain [cycle_average $gains $weights]
    if {$gain <= 0} {
        Fail "no signal gain in any state"
    }
    return [expr {$output / $gain}]
}

# Noise figures of a mixer from its added output noise at the IF (V^2/Hz), the added noise of the
# RF-side sources referred to the source EMF at the upper and lower sideband (V^2/Hz), and the
# conversion gain cg_db of measure::cg_db (twice v_if over the EMF). The source noise is taken at
# 290 K. DSB counts the source noise and the signal in both sidebands. SSB counts the signal in one
# and the source noise in both, as with no image filter ahead of the mixer.
proc measure::mixer_noise_figure {if_added rf_upper rf_lower cg_db {ohms 50.0}} {
    foreach name {if_added rf_upper rf_lower} {
        set $name [Real [set $name] $name]
        if {[set $name] < 0} {
            Fail "$name [set $name] is negative"
        }
    }
    set cg_db [Real $cg_db cg_db]
    set ohms [Positive $ohms ohms]
    set k_b 1.380649e-23
    set gain2 [expr {(10.0 ** ($cg_db / 20.0) / 2.0) ** 2}]
    set source [expr {4.0 * $k_b * 290.0 * $ohms * $gain2}]
    set added [expr {$if_added + $gain2 * ($rf_upper + $rf_lower)}]
    set total [expr {$added + 2.0 * $source}]
    return [dict create dsb_db [expr {10.0 * log10($total / (2.0 * $source))}] \
        ssb_db [expr {10.0 * log10($total / $source)}] \
        output_v2_hz $total source_v2_hz $source if_share [expr {$if_added / $total}] \
        rf_share [expr {$gain2 * ($rf_upper + $rf_lower) / $total}]]
}

# Device totals of one frozen state's noise table, from the names of ngspice's contributions
# (onoise_r.PATH with PATH_thermal beside it, onoise.m.PATH with PATH.id, onoise_NAME for a device
# of the top level), as a dict of PATH or NAME and power density in V^2/Hz at point index. The
# totals must add up to onoise_spectrum within 1 %.
proc measure::noise_devices {table {index 0}} {
    if {[catch {dict keys $table} names]} {
        Fail "table is not a dict of columns"
    }
    if {"onoise_spectrum" ni $names} {
        Fail "table has no onoise_spectrum"
    }
    set parents {}
    foreach name $names {
        set cut [expr {max([string last . $name], [string last _ $name])}]
        if {$cut > 0} {
            dict set parents [string range $name 0 $cut-1] 1
        }
    }
    set devices {}
    set sum 0.0
    foreach name $names {
        if {![dict exists $parents $name]} {
            continue
        }
        if {![regexp {^onoise[._][a-z]\.(.+)$} $name -> path] && ![regexp {^onoise_([a-z]\w*)$} $name -> path]} {
            continue
        }
        set column [dict get $table $name]
        if {$index >= [llength $column]} {
            Fail "$name has no point $index"
        }
        set density [Real [lindex $column $index] $name]
        set power [expr {$density * $density}]
        dict set devices $path $power
        set sum [expr {$sum + $power}]
    }
    if {![dict size $devices]} {
        Fail "table names no device contributions"
    }
    set total [Real [lindex [dict get $table onoise_spectrum] $index] onoise_spectrum]
    set total [expr {$total * $total}]
    if {abs($sum - $total) > 0.01 * $total} {
        Fail "device contributions add up to [format %.4g $sum] V^2/Hz against onoise_spectrum [format %.4g $total]"
    }
    return $devices
}

# the sum of the devices whose path begins with one of prefixes, and of the rest, as {within rest}
proc measure::noise_split {devices prefixes} {
    set within 0.0
    set rest 0.0
    dict for {path power} $devices {
        set found 0
        foreach prefix $prefixes {
            if {[string first $prefix $path] == 0} {
                set found 1
                break
            }
        }
        if {$found} {
            set within [expr {$within + $power}]
        } else {
            set rest [expr {$rest + $power}]
        }
    }
    return [list $within $rest]
}
