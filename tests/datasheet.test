package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts datasheet.tcl]
set cases [file join $root tests cases]

proc case {name} {
    global cases
    return [file join $cases datasheet_$name]
}

proc config {} {
    global root
    datasheet::read_config tests/cases/datasheet_config.toml $root
}

proc row {name} {
    foreach row [dict get [config] rows] {
        if {[dict get $row name] eq $name} {
            return $row
        }
    }
    error "no row $name"
}

# the text of each line's cells, as {label model schematic extracted difference}
proc texts {name schematic extracted} {
    set lines [datasheet::join_row [config] [row $name] \
        [datasheet::read_values [case $schematic]] [datasheet::read_values [case $extracted]]]
    lmap line $lines {
        list [dict get $line label] {*}[lmap column {model schematic extracted difference} {
            expr {[dict exists $line $column] ? [dict get $line $column text] : "-"}
        }]
    }
}

proc error_code {script} {
    catch {uplevel 1 $script} message options
    list [dict get $options -code] [dict get $options -errorcode]
}

proc entry {value {sample ""}} {
    dict create where [dict create corner tt sample $sample at {}] value $value unit dB
}

# TOML

test datasheet-1.1 {corners and rows come from the included file first, then the configuration} -body {
    set config [config]
    list [lmap corner [dict get $config corners] {dict get $corner name}] \
        [lmap row [dict get $config rows] {dict get $row name}]
} -result {{tt ss_cold ff_hot} {gain iip3 model_gain isolation_mismatch s11 startup iip3_corners gain_code11 iip3_lo_range}}

test datasheet-1.2 {numbers, strings, arrays and inline tables are read} -body {
    list [dict get [row startup] min] [dict get [row startup] max] [dict get [row model_gain] corners] \
        [dict get [row gain_code11] at] [dict get [row iip3_lo_range] at] [dict get [row s11] stretch]
} -result {0.95 1.05 tt {vdd 1.71 code0 1} {v_lo {0.3165 0.631}} true}

test datasheet-1.3 {an array over several lines with comments, and both kinds of string} -body {
    set sections [datasheet::parse_toml [datasheet::slurp [case config.toml]] config]
    foreach section $sections {
        if {[lindex $section 0] eq "spice"} {
            return [dict get [lindex $section 2] init]
        }
    }
} -result {{set num_threads=1} {option "quoted"}}

test datasheet-1.4 {an unquoted string fails and names its line} -body {
    datasheet::parse_toml "\[\[spec\]\]\nname = \"gain\"\nfigure = chain.cg_db\n" case
} -returnCodes error -result {datasheet: case line 3: cannot read the value "chain.cg_db"}

test datasheet-1.5 {a dotted key fails} -body {
    error_code {datasheet::parse_toml "spec.name = \"gain\"\n" case}
} -result {1 DATASHEET}

test datasheet-1.6 {a key given twice in one table fails} -body {
    datasheet::parse_toml "\[\[spec\]\]\nmin = 1\nmin = 2\n" case
} -returnCodes error -result {datasheet: case line 3: min given twice}

test datasheet-1.7 {an array that is never closed fails} -body {
    error_code {datasheet::parse_toml "corners = \[\"tt\", \"ss\"\n" case}
} -result {1 DATASHEET}

test datasheet-1.8 {text after a value fails} -body {
    error_code {datasheet::parse_toml "min = 6 dB\n" case}
} -result {1 DATASHEET}

test datasheet-1.9 {a row without a limit fails} -setup {
    set path [file join [temporaryDirectory] datasheet_no_limit.toml]
    set stream [open $path w]
    puts $stream "\[\[spec\]\]\nname = \"gain\"\nfigure = \"chain.cg_db\"\n"
    close $stream
} -body {
    datasheet::read_config datasheet_no_limit.toml [temporaryDirectory]
} -cleanup {
    file delete $path
} -returnCodes error -result {datasheet: datasheet_no_limit.toml: row gain has neither min nor max}

test datasheet-1.10 {every row of the sign-off configuration is read} -body {
    set count 0
    foreach path {signoff/mixer.limits.toml signoff/mixer.toml} {
        incr count [regexp -all -line {^\[\[spec\]\]\s*$} [datasheet::slurp [file join $root $path]]]
    }
    expr {[llength [dict get [datasheet::read_config signoff/mixer.toml $root] rows]] == $count && $count > 0}
} -result 1

# kept values

test datasheet-2.1 {the comment line is the title, and values are kept by row} -body {
    set table [datasheet::read_values [case known.csv]]
    list [dict get $table title] [llength [dict get $table values gain]] \
        [dict get [lindex [dict get $table values gain_code11] 0] where]
} -result {{values with known answers: the extracted run} 3 {corner ff_hot sample {} at {code0 1 vdd 1.71}}}

test datasheet-2.2 {a line with a field missing fails and names its line} -body {
    datasheet::read_values [case garbled.csv]
} -returnCodes error -match glob -result {datasheet: *datasheet_garbled.csv line 3: 4 fields, not 5: "gain,ss_cold,12.1dB,schematic"}

test datasheet-2.3 {a value that is not a number fails} -body {
    datasheet::read_values [case garbled_value.csv]
} -returnCodes error -match glob -result {*line 2: the value "1l.6" of gain at tt is not a finite number}

test datasheet-2.4 {a file without its header fails} -body {
    error_code {datasheet::read_values [case no_header.csv]}
} -result {1 DATASHEET}

test datasheet-2.5 {a file that is not there fails} -body {
    error_code {datasheet::read_values [case absent.csv]}
} -result {1 DATASHEET}

test datasheet-2.6 {a row that the configuration does not define fails} -body {
    datasheet::known_rows [config] [datasheet::read_values [case unknown_row.csv]] unknown_row.csv
} -returnCodes error -result {datasheet: unknown_row.csv has the row noise_figure, which the configuration does not define}

test datasheet-2.7 {a value at a corner that its row does not run fails} -body {
    texts gain_code11 wrong_corner.csv known.csv
} -returnCodes error -match glob -result {*the schematic values have gain_code11 at tt*not a corner or point of that row}

test datasheet-2.8 {a value in another unit than its row's fails} -body {
    texts gain wrong_unit.csv known.csv
} -returnCodes error -match glob -result {*give gain in "dBm", the configuration in "dB"}

# the join

test datasheet-3.1 {known answer: model beside the transistors at tt, model minus extracted} -body {
    lindex [texts gain known.csv known.csv] 0
} -result {tt {10.50 dB} {11.80 dB} {11.80 dB} {-1.30 dB}}

test datasheet-3.2 {missing values: no line is not run, an empty value is no value, never 0} -body {
    texts gain missing.csv known.csv
} -result {{tt {10.50 dB} {11.60 dB} {11.80 dB} {-1.30 dB}} {ss_cold {not run} {no value} {12.70 dB} {not run}} {ff_hot {not run} {not run} {9.60 dB} {not run}}}

test datasheet-3.3 {a row in the extracted values and not in the schematic values} -body {
    texts iip3_corners missing.csv known.csv
} -result {{tt {+5.50 dBm} {not run} {+8.00 dBm} {-2.50 dB}} {ss_cold {+3.25 dBm} {not run} {+6.50 dBm} {-3.25 dB}} {ff_hot {+7.00 dBm} {not run} {+9.00 dBm} {-2.00 dB}}}

test datasheet-3.4 {a row in the schematic values and not in the extracted values} -body {
    texts iip3_lo_range missing.csv partial.csv
} -result {{{tt, v_lo = 0.3165} - {+7.75 dBm} {not run} -} {{tt, v_lo = 0.631} - {not run} {not run} -}}

test datasheet-3.5 {a model row holds the two-tone figure of the same corner in the transistor columns} -body {
    lindex [texts iip3 missing.csv known.csv] 1
} -result {ss_cold {+3.25 dBm} {not run} {+6.50 dBm} {-3.25 dB}}

test datasheet-3.6 {the worst mismatch sample is named} -body {
    texts isolation_mismatch known.csv known.csv
} -result {{{tt, worst of 3 samples} - {52.50 dB (sample 2 of 3)} {52.50 dB (sample 2 of 3)} -}}

test datasheet-3.7 {at points are matched by value, and a row at points has no model column} -body {
    texts gain_code11 known.csv known.csv
} -result {{{ff_hot, code0 = 1, vdd = 1.71} - {8.90 dB} {8.90 dB} -}}

test datasheet-3.8 {a value past its limit says so} -body {
    lindex [texts s11 known.csv known.csv] 2
} -result {ff_hot - {-7.50 dB (misses the limit)} {-7.50 dB (misses the limit)} -}

test datasheet-3.9 {a lower limit picks the lowest value in either order} -body {
    set row [row gain]
    list [dict get [datasheet::cell $row [list [entry 12.0] [entry 9.0]] 1] text] \
        [dict get [datasheet::cell $row [list [entry 9.0] [entry 12.0]] 1] text]
} -result {{9.00 dB (worst of 2)} {9.00 dB (worst of 2)}}

test datasheet-3.10 {an upper limit picks the highest value in either order} -body {
    set row [row s11]
    list [dict get [datasheet::cell $row [list [entry -14.0] [entry -10.0] [entry -12.0]] 1] text] \
        [dict get [datasheet::cell $row [list [entry -10.0] [entry -12.0] [entry -14.0]] 1] text]
} -result {{-10.00 dB (worst of 3)} {-10.00 dB (worst of 3)}}

test datasheet-3.11 {a two-sided limit picks the value nearest a bound, in either order} -body {
    set row [row startup]
    list [dict get [datasheet::cell $row [list [entry 1.0] [entry 0.97] [entry 1.02]] 1] text] \
        [dict get [datasheet::cell $row [list [entry 1.02] [entry 1.0] [entry 0.97]] 1] text]
} -result {{0.97000 (worst of 3)} {0.97000 (worst of 3)}}

test datasheet-3.12 {the worst sample is found in either order} -body {
    set row [row isolation_mismatch]
    list [dict get [datasheet::cell $row [list [entry 60.0 1] [entry 52.5 2]] 1] text] \
        [dict get [datasheet::cell $row [list [entry 52.5 2] [entry 60.0 1]] 1] text]
} -result {{52.50 dB (sample 2 of 2)} {52.50 dB (sample 2 of 2)}}

test datasheet-3.13 {the extracted column is the extracted file's, not the schematic's} -body {
    lindex [texts gain missing.csv known.csv] 0 3
} -result {11.80 dB}

# records

test datasheet-4.1 {a record not yet made is written as not yet run, with its target} -body {
    list [datasheet::lo_range_part [case absent.txt]] [datasheet::supply_part [case absent.txt]] \
        [datasheet::compression_part [case absent.txt]]
} -result {{LO power range over which the rows hold: not yet run (make lo_power).} {Supply current per block: not yet run (make supply_split).} {Input-referred 1 dB compression: not yet run (make compression).}}

test datasheet-4.2 {a record without its section fails} -body {
    error_code {datasheet::lo_range_part [case known.csv]}
} -result {1 DATASHEET}

# bias codes

test modes-1.1 {each code a line, tt and the worst corner, the source named} -body {
    set text [datasheet::modes_part [file join $cases datasheet_modes.txt]]
    list [regexp {\* - 01\n     - 23.9\n     - 29.3, ff_hot\n     - 11.8\n     - 9.5, ff_hot\n     - \+8.2\n     - withheld, ss_hot\n} $text] \
        [regexp {\* - 11\n     - 30.5\n     - 36.8, ff_hot\n     - 11.8\n     - 9.7, ff_hot\n     - \+7.9\n     - -0.2, ss_cold\n} $text] \
        [string match "*generated by scripts/modes.tcl (make modes) at commit 0000000: a test case.*" $text]
} -result {1 1 1}

test modes-2.1 {a garbled figure fails} -body {
    datasheet::modes_part [file join $cases datasheet_modes_garbled.txt]
} -returnCodes error -match glob -result {*unreadable line in the Modes section: 10 *}

test modes-2.2 {a missing code fails} -body {
    datasheet::modes_part [file join $cases datasheet_modes_missing_code.txt]
} -returnCodes error -match glob -result {*does not hold each of the codes*}

test modes-2.3 {a record without its Modes section fails} -body {
    datasheet::modes_part [file join $cases empty.txt]
} -returnCodes error -match glob -result {*has no Modes section}

test modes-2.4 {no record fails} -body {
    datasheet::modes_part [file join $cases no_such_modes.txt]
} -returnCodes error -match glob -result {datasheet: no *no_such_modes.txt, which make modes writes}

# noise estimate

test noise-1.1 {each corner a line with SSB, DSB and the gain used, the source named} -body {
    set text [datasheet::noise_part [file join $cases datasheet_noise.txt]]
    list [regexp {\* - ss_cold\n     - 21.5\n     - 18.5\n     - 12.7\n} $text] \
        [regexp {\* - ff_hot\n     - 24.7\n     - 21.7\n     - 9.7\n} $text] \
        [string match "*An estimate from .noise*generated by scripts/noise.tcl (make noise) at commit 0000000: a test case.*" $text]
} -result {1 1 1}

test noise-2.1 {a garbled figure fails} -body {
    datasheet::noise_part [file join $cases datasheet_noise_garbled.txt]
} -returnCodes error -match glob -result {*unreadable line in the Noise figure section: ss_hot *}

test noise-2.2 {a missing corner fails} -body {
    datasheet::noise_part [file join $cases datasheet_noise_missing_corner.txt]
} -returnCodes error -match glob -result {*holds 3 corners, not 4}

test noise-2.3 {a record without its Noise figure section fails} -body {
    datasheet::noise_part [file join $cases empty.txt]
} -returnCodes error -match glob -result {*has no Noise figure section}

test noise-2.4 {no record fails} -body {
    datasheet::noise_part [file join $cases no_such_noise.txt]
} -returnCodes error -match glob -result {datasheet: no *no_such_noise.txt, which make noise writes}

cleanupTests
