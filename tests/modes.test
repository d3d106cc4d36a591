package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts modes.tcl]

test worst-1.1 {the largest for max and the smallest for min, in either order} -body {
    list [modes::worst {{tt 27.2} {ff_hot 33.1}} max] [modes::worst {{ff_hot 33.1} {tt 27.2}} max] \
        [modes::worst {{tt 11.8} {ff_hot 9.6}} min] [modes::worst {{ff_hot 9.6} {tt 11.8}} min]
} -result {{ff_hot 33.1} {ff_hot 33.1} {ff_hot 9.6} {ff_hot 9.6}}

test worst-1.2 {a withheld figure is the worst, before or after the numbers} -body {
    list [modes::worst {{tt 8.0} {ss_cold withheld} {ss_hot 5.0}} min] [modes::worst {{ss_cold withheld} {tt 8.0}} min]
} -result {{ss_cold withheld} {ss_cold withheld}}

test worst-2.1 {a garbled value fails} -body {
    modes::worst {{tt 8.0} {ss_cold 5.O}} min
} -returnCodes error -result {modes: value at ss_cold is not a finite number: "5.O"}

test worst-2.2 {no entries fail} -body {
    modes::worst {} min
} -returnCodes error -result {modes: no entries to pick the worst of}

test worst-2.3 {an unknown direction fails} -body {
    modes::worst {{tt 1}} worse
} -returnCodes error -result {modes: direction must be max or min, got "worse"}

test worst-2.4 {an entry without its corner fails} -body {
    modes::worst {{tt 1} 2} max
} -returnCodes error -result {modes: entry "2" is not {corner value}}

test parse-1.1 {a line of signoff sim with both code pins, the code as ib_sel1 ib_sel0} -body {
    modes::parse_line "chain ss_hot code0=1.0 code1=0.0: supply_mw=23.903, cg_db=11.769"
} -result {chain ss_hot 01 {supply_mw 23.903 cg_db 11.769}}

test parse-1.2 {other lines give nothing} -body {
    list [modes::parse_line "row conversion_gain, met on the schematic: 11.6 dB"] [modes::parse_line "chain tt: cg_db=11.8"]
} -result {{} {}}

test parse-1.3 {a range of a bench's several runs stays text} -body {
    modes::parse_line "two_tone tt code0=0.0 code1=0.0: p_low_dbm=-20, im3_slope=2.9871..2.9999, iip3_dbm=5.7858"
} -result {two_tone tt 00 {p_low_dbm -20 im3_slope 2.9871..2.9999 iip3_dbm 5.7858}}

test parse-2.1 {a garbled figure fails} -body {
    modes::parse_line "two_tone tt code0=0.0 code1=1.0: iip3_dbm=8.x"
} -returnCodes error -match glob -result {modes: unreadable figure "iip3_dbm=8.x" in: *}

# four codes at four corners, with the worst of each figure at a different corner
proc values {} {
    set values {}
    foreach code {00 01 10 11} power {20 24 27 30} {
        foreach corner {tt ss_cold ss_hot ff_hot} extra {0 -5 -1 6} gain {11.8 12.7 12.7 9.6} iip3 {8.0 5.5 7.0 9.0} {
            dict set values $code $corner supply_mw [expr {$power + $extra}]
            dict set values $code $corner cg_db $gain
            dict set values $code $corner iip3_dbm $iip3
        }
    }
    return $values
}

test table-1.1 {each code at tt and its worst corner} -body {
    set lines [modes::table [values]]
    list [llength $lines] [regexp {^code\s+supply_mw_tt\s+supply_mw_worst\s+corner\s+cg_db_tt} [lindex $lines 0]] \
        [regexp {^01\s+24\s+30\s+ff_hot\s+11.8\s+9.6\s+ff_hot\s+8.0\s+5.5\s+ss_cold$} [lindex $lines 2]]
} -result {5 1 1}

test table-2.1 {a missing corner fails} -body {
    set values [values]
    dict unset values 11 ss_hot
    modes::table $values
} -returnCodes error -result {modes: no supply_mw at ss_hot with ib_sel = 11}

cleanupTests
