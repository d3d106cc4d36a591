package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts im3_sweep.tcl]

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

# bins of one level from odd and even parts given per side as {fund_odd fund_even im3_odd im3_even}
proc bins_of {lower upper} {
    set bins {}
    foreach side {lower upper} parts [list $lower $upper] {
        lassign $parts fund_odd fund_even im3_odd im3_even
        foreach what {fund im3} odd [list $fund_odd $im3_odd] even [list $fund_even $im3_even] {
            dict set bins normal $side $what [list [expr {$even + $odd}] 0.0]
            dict set bins flipped $side $what [list [expr {$even - $odd}] 0.0]
        }
    }
    return $bins
}

# odd bins of y = g (x + c3 x^3) at tone power dbm, with IIP3 at iip3_dbm and an IM3 floor
# of floor_dbc under the fundamental
proc cubic_bins {dbm iip3_dbm {floor_dbc -400}} {
    set amplitude [expr {sqrt(2 * 50 * 1e-3 * 10 ** ($dbm / 10.0))}]
    set intercept [expr {2 * 50 * 1e-3 * 10 ** ($iip3_dbm / 10.0)}]
    set c3 [expr {-4.0 / (3 * $intercept)}]
    set fund [expr {0.1 * ($amplitude + 9.0 / 4 * $c3 * $amplitude ** 3)}]
    set im3 [expr {0.1 * 0.75 * $c3 * $amplitude ** 3 + $fund * 10 ** ($floor_dbc / 20.0)}]
    set bins {}
    foreach side {lower upper} {
        dict set bins $side [list [list $fund 0.0] [list $im3 0.0]]
    }
    return $bins
}

proc sweep_of {iip3_dbm {floor_dbc -400} {skip {}}} {
    set measured {}
    foreach level {-35 -32.5 -30 -27.5 -25 -22.5 -20 -17.5 -15 -12.5 -10} {
        if {$level in $skip} {
            continue
        }
        dict set measured [expr {double($level)}] [cubic_bins $level $iip3_dbm $floor_dbc]
    }
    return $measured
}

proc holding {pattern} {
    set pairs {}
    set level -35.0
    foreach holds $pattern {
        set check [expr {$holds ? "" : "im3_slope 2.5 is outside 3 +/- 0.3"}]
        dict set pairs $level [dict create lower [dict create check $check] upper [dict create check ""]]
        set level [expr {$level + 2.5}]
    }
    return $pairs
}

# odd and even parts

test parts-1.1 {odd part is half the difference, even part half the sum} -body {
    set parts [level_parts [bins_of {0.1 0.02 1e-4 4e-5} {0.2 0.0 3e-4 -1e-5}]]
    lmap key {{lower odd_fund} {lower even_fund} {lower odd_im3} {lower even_im3} {upper odd_im3} {upper even_im3}} {
        lindex [dict get $parts {*}$key] 0
    }
} -match within -result {{0.1 0.02 1e-4 4e-5 3e-4 -1e-5} 1e-15}

test parts-1.2 {a missing bin fails} -body {
    set bins [bins_of {0.1 0 1e-4 0} {0.1 0 1e-4 0}]
    dict unset bins flipped upper im3
    level_parts $bins
} -returnCodes error -result {no flipped upper im3 bin}

test parts-1.3 {a garbled bin fails} -body {
    set bins [bins_of {0.1 0 1e-4 0} {0.1 0 1e-4 0}]
    dict set bins normal lower fund {0.1 x}
    level_parts $bins
} -returnCodes error -match glob -result *

test figures-1.1 {dB of the odd parts, IM3 and the even part in dBc of the odd fundamental} -body {
    set figures [level_figures [level_parts [bins_of {0.1 0.05 1e-4 1e-6} {1.0 0 1e-3 1e-2}]]]
    concat [lmap key {fund_db im3_db im3_dbc even_dbc} {dict get $figures lower $key}] \
        [lmap key {fund_db im3_db im3_dbc even_dbc} {dict get $figures upper $key}]
} -match within -result {{-20 -80 -60 -100 0 -60 -60 -40} 1e-9}

test figures-1.2 {an odd part of zero fails rather than reading as a figure} -body {
    level_figures [level_parts [bins_of {0.1 0 0 1e-6} {0.1 0 1e-4 1e-6}]]
} -returnCodes error -match glob -result *

test step-1.1 {the change of the odd IM3 bin against the finer step, in dBc of its fundamental} -body {
    set fine [level_parts [bins_of {0.1 0 1e-4 0} {0.1 0 1e-4 0}]]
    set coarse [level_parts [bins_of {0.1 0 1.01e-4 0} {0.2 0 0.9e-4 0}]]
    set change [step_change $coarse $fine]
    list [dict get $change lower] [dict get $change upper]
} -match within -result {{-100 -80} 1e-9}

# levels and pairs

test level-1.1 {the sweep's level is found whatever its spelling} -body {
    set measured [sweep_of 8]
    expr {[sweep_level $measured -15] eq [dict get $measured -15.0]}
} -result 1

test level-1.2 {a level the sweep lacks fails} -body {
    sweep_level [sweep_of 8] -40.0
} -returnCodes error -result {the sweep has no run at -40 dBm}

test pair-1.1 {a pure cubic gives slope 3 and its intercept on both sides} -body {
    set figures [pair_figures [sweep_of 8] -35.0 -30.0]
    list [dict get $figures lower im3_slope] [dict get $figures upper iip3_dbm] \
        [dict get $figures lower fund_slope] [pair_holds $figures]
} -match within -result {{3 8 1 1} 2e-3}

test pair-1.2 {a floor 10 dB under the lower level's IM3 bends the slope out of band} -body {
    set figures [pair_figures [sweep_of 8 -96] -35.0 -30.0]
    list [pair_holds $figures] [expr {abs([dict get $figures lower im3_slope] - 3) > 0.3}] \
        [string match "im3_slope * is outside 3 +/- 0.3" [dict get $figures lower check]]
} -result {0 1 1}

test pair-1.3 {the pair's IIP3 is the lower side, in both orders} -body {
    set low [dict create lower [dict create iip3_dbm 7.5] upper [dict create iip3_dbm 9.0]]
    set high [dict create lower [dict create iip3_dbm 9.0] upper [dict create iip3_dbm 7.5]]
    list [pair_iip3 $low] [pair_iip3 $high]
} -result {7.5 7.5}

test region-1.1 {the run of holding pairs that holds the chosen pair} -body {
    region [holding {0 1 1 0 1 1 1 0}] -32.5
} -result {-32.5 -30.0}

test region-1.2 {without a chosen pair the longest run, in both orders} -body {
    list [region [holding {0 1 1 0 1 1 1 0}] ""] [region [holding {1 1 1 0 1 1 0}] ""]
} -result {{-25.0 -22.5 -20.0} {-35.0 -32.5 -30.0}}

test region-1.3 {a chosen pair that fails gives the longest run} -body {
    region [holding {1 0 1 1}] -32.5
} -result {-30.0 -27.5}

test region-1.4 {no holding pair gives an empty run} -body {
    region [holding {0 0 0}] -35.0
} -result {}

test chosen-1.1 {the bench's rule picks -20/-15 dBm for +8 dBm from the sweep's own bins} -body {
    set result [measure::two_tone_levels [list sweep_level [sweep_of 8]] -15 -10 -45]
    list [dict get $result levels] [expr {abs([dict get $result iip3_dbm] - 7.98) < 0.01}]
} -result {{-20.0 -15.0} 1}

test chosen-1.2 {a low intercept asks for a level the sweep lacks and fails} -body {
    measure::two_tone_levels [list sweep_level [sweep_of -15]] -15 -10 -45
} -returnCodes error -match glob -result {*the sweep has no run at -40 dBm*}

test chosen-1.3 {a missing run at a level the rule needs fails} -body {
    measure::two_tone_levels [list sweep_level [sweep_of 8 -400 {-20}]] -15 -10 -45
} -returnCodes error -match glob -result {*the sweep has no run at -20 dBm*}

# floor fit

# odd bins with IM3 over fundamental of c A^2 + f exactly, c real and negative, f given in dBc and degrees
proc floored_sweep {iip3_dbm floor_dbc degrees {levels {-35 -32.5 -30 -27.5 -25 -22.5 -20 -17.5 -15}}} {
    set pi [expr {acos(-1.0)}]
    set c [expr {-1.0 / (2 * 50 * 1e-3 * 10 ** ($iip3_dbm / 10.0))}]
    set floor [expr {10 ** ($floor_dbc / 20.0)}]
    set measured {}
    foreach level $levels {
        set x [expr {2 * 50 * 1e-3 * 10 ** ($level / 10.0)}]
        set fund [list 0.3 -0.4]
        set ratio_re [expr {$c * $x + $floor * cos($degrees * $pi / 180)}]
        set ratio_im [expr {$floor * sin($degrees * $pi / 180)}]
        set im3 [list [expr {0.3 * $ratio_re + 0.4 * $ratio_im}] [expr {0.3 * $ratio_im - 0.4 * $ratio_re}]]
        if {$level > -20} {
            set im3 [lmap part $im3 {expr {2 * $part}}]
        }
        foreach side {lower upper} {
            dict set measured [expr {double($level)}] $side [list $fund $im3]
        }
    }
    return $measured
}

test fit-1.1 {intercept and floor of c A^2 + f, levels above the top left out} -body {
    set fit [floor_fit [floored_sweep 8 -90 120] lower -20]
    list [dict get $fit iip3_dbm] [dict get $fit floor_dbc] [dict get $fit misfit_db] [dict get $fit levels]
} -match within -result {{8 -90 0 7} 1e-6}

test fit-1.2 {a floor 20 dB higher reads 20 dB higher, the intercept unchanged} -body {
    set fit [floor_fit [floored_sweep 3 -70 -45] upper -20]
    list [dict get $fit iip3_dbm] [dict get $fit floor_dbc]
} -match within -result {{3 -70} 1e-6}

test fit-1.3 {fewer than three levels fail} -body {
    floor_fit [floored_sweep 8 -90 0 {-35 -20 -15}] lower -20
} -returnCodes error -result {2 levels up to -20 dBm, at least 3 needed}

test fit-1.4 {a zero fundamental fails} -body {
    set measured [floored_sweep 8 -90 0]
    dict set measured -30.0 lower [list {0.0 0.0} {1e-5 0.0}]
    floor_fit $measured lower -20
} -returnCodes error -result {the lower fundamental at -30 dBm is zero}

# the benches' own rule and timing

test bench-1.1 {first level, top and bottom of both benches} -body {
    list [bench_variables [file join $root benches two_tone.tcl] two_tone {first_dbm top_dbm bottom_dbm}] \
        [bench_variables [file join $root benches model.tcl] core {first_dbm top_dbm bottom_dbm}]
} -result {{-15 -10 -45} {-17.5 -12.5 -45}}

test bench-1.2 {a bench without the rule fails} -setup {
    set path [makeFile "namespace eval two_tone {\n    variable first_dbm -15\n    variable top_dbm -10\n}\n" rule.tcl]
} -body {
    bench_variables $path two_tone {first_dbm top_dbm bottom_dbm}
} -cleanup {
    removeFile rule.tcl
} -returnCodes error -match glob -result {*sets no bottom_dbm in namespace two_tone}

test bench-1.3 {a value that is not a number fails} -setup {
    set path [makeFile "namespace eval core {\n    variable t_settle 20n\n}\n" rule.tcl]
} -body {
    bench_variables $path core t_settle
} -cleanup {
    removeFile rule.tcl
} -returnCodes error -match glob -result {*sets no t_settle in namespace core}

test params-1.1 {the params file of a run as a dict} -body {
    run_params ".param p_tone_dbm=-35.0\n.param t_step=2.5e-12\n* other\n.param t_settle=20e-9\n"
} -result {p_tone_dbm -35.0 t_step 2.5e-12 t_settle 20e-9}

test params-1.2 {equal timing in another spelling agrees} -body {
    params_differ {t_step 5e-12 t_settle 2e-8 t_window 100e-9} {t_step 5.0e-12 t_settle 20e-9 t_window 1e-7}
} -result {}

test params-1.3 {another settling, in both directions, and a missing step differ} -body {
    list [params_differ {t_step 5e-12 t_settle 50e-9} {t_step 5e-12 t_settle 20e-9}] \
        [params_differ {t_step 5e-12 t_settle 20e-9} {t_step 5e-12 t_settle 50e-9}] \
        [params_differ {t_settle 20e-9} {t_step 5e-12 t_settle 20e-9}]
} -result {{t_settle=50e-9 where 20e-9 is wanted} {t_settle=20e-9 where 50e-9 is wanted} {no t_step}}

test params-1.4 {a garbled value differs} -body {
    params_differ {t_step 5ps} {t_step 5e-12}
} -result {t_step=5ps where 5e-12 is wanted}

# scope of the record

set scope_setups {{strong ff_hot 0.631 "ff_hot with the LO strong"} {typical tt 0.447 tt} {cold ss_cold 0.447 ss_cold}}
set scope_levels {-35 -30 -25 -20}
set scope_runs {strong {-35 -30 -25} typical {-35 -30 -25}}

proc scope_counts {finished other_timing cpu_hours} {
    dict create grid_runs 48 scope_runs 24 finished $finished other_timing $other_timing cpu_hours $cpu_hours
}

test scope-1.1 {what runs, what stands, and the time of the rest at the mean of the runs that stand} -body {
    set text [scope_text $::scope_setups $::scope_levels $::scope_runs [scope_counts 20 4 6.0] "Reason."]
    list [string match "Scope: the sweep runs the 24 runs * at ff_hot with the LO strong and tt, * at -35, -30 and -25 dBm a tone.*" $text] \
        [string match "* 24 runs stand: 20 with the settling, *, and 4 with another settling, *" $text] \
        [string match "* The other 24 runs of the grid are not run (-20 dBm at those setups, and every level at ss_cold), about 6 CPU-hours * Reason." $text] \
        [string match "*have not finished*" $text]
} -result {1 1 1 0}

test scope-1.2 {the time of the rest follows the runs that stand, not those of the scope} -body {
    set text [scope_text $::scope_setups $::scope_levels $::scope_runs [scope_counts 10 2 6.0] "Reason."]
    list [regexp {about (\d+) CPU-hours} $text -> hours] $hours [string match "* 12 of them have not finished, *" $text]
} -result {1 12 1}

test scope-1.3 {a count that is missing or not a number fails} -body {
    set counts [scope_counts 20 4 6.0]
    list [catch {scope_text $::scope_setups $::scope_levels $::scope_runs [dict remove $counts finished] ""} message] $message \
        [catch {scope_text $::scope_setups $::scope_levels $::scope_runs [dict replace $counts cpu_hours x] ""} message] $message
} -result {1 {no count of finished} 1 {no count of cpu_hours}}

set sample_record [join {
    "# generated by scripts/im3_sweep.tcl (make im3_sweep): sample"
    ""
    "Partial record: 3 of 8 runs finished. Running the script again with --keep makes the rest."
    ""
    "## chain, tt (tt, vdd = 1.8 V, v_lo = 0.447 V), 2.5 ps"
    ""
    "dBm     | fund dB  IM3 dB   IM3 dBc  even dBc  step dBc | fund dB  IM3 dB"
    "-35     | -33.16   -114.22  -81.06   -102.26   -        | -33.32   -125.27"
    "-32.5   | not run"
    "-30     | -28.16   -103.09  -74.93   -101.10   -        | -28.32   -109.53"
    "-25     | failed"
    ""
    "pair dBm      | IM3 slope fund slope IIP3 dBm  holds | IM3 slope"
    "-35/-30       | 2.226     0.9996     +5.53     no    | 3.149"
    ""
    "## Failed runs"
    ""
    "chain_tt_2.5ps_m25: run with other timing: t_settle=50e-9 where 20e-9 is wanted"
    "core_tt_2.5ps_m25: no bins.txt"
    ""
    "## Run times"
    ""
    "Total 0.4 CPU-hours, 0.2 wall hours from the first run's start to the last one's end, with at most 4 runs at a time."
} \n]

test record-1.1 {rows with figures stand, runs with other timing are counted apart} -body {
    record_counts $sample_record 48 24
} -result {grid_runs 48 scope_runs 24 finished 2 other_timing 1 cpu_hours 0.4}

test record-1.2 {a record without its total of CPU-hours or without a run fails} -body {
    list [catch {record_counts [string map {"Total 0.4 CPU-hours" "Total"} $sample_record] 48 24} message] $message \
        [catch {record_counts "## chain\n-35     | not run\nTotal 0.0 CPU-hours" 48 24} message] $message
} -result {1 {the record has no total of CPU-hours} 1 {the record holds no run}}

test record-2.1 {the partial-record line, then a scope paragraph, is replaced and the rest kept} -body {
    set once [restated $sample_record "Scope: first."]
    set twice [restated $once "Scope: second."]
    list [lindex [split $once \n] 2] [lindex [split $twice \n] 2] \
        [expr {[lrange [split $twice \n] 3 end] eq [lrange [split $sample_record \n] 3 end]}]
} -result {{Scope: first.} {Scope: second.} 1}

test record-2.2 {a record without either fails} -body {
    restated [string map {"Partial record:" "Record:"} $sample_record] "Scope: x."
} -returnCodes error -result {the record has no scope paragraph}

test record-3.1 {the kept record states its scope} -body {
    set stream [open [file join $root runs im3_sweep.txt]]
    set text [read $stream]
    close $stream
    list [regexp -line {^Partial record:} $text] [regexp -line {^Scope: the sweep runs the 64 runs } $text] \
        [regexp -line {^Scope: .* 64 runs stand: 54 with .* and 10 with another settling} $text] \
        [regexp -line {^Scope: .* The other 112 runs of the grid are not run } $text]
} -result {0 1 1 1}

cleanupTests
