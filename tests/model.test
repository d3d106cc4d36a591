package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model model.tcl]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] aalder-model-[pid]]
file delete -force $scratch
file mkdir $scratch
set runs [file join $scratch runs]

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

proc case {name} {
    global cases
    return [file join $cases model_$name.params]
}

# one model::measure a case, kept for the tests that read the same case
proc measured {name} {
    global runs results
    if {![info exists results($name)]} {
        set results($name) [model::measure [case $name] $runs]
    }
    return $results($name)
}

proc figure {name key} {
    dict get [measured $name] $key
}

# IIP3 in dBm of a cubic coefficient referred to the incident wave
proc cubic_iip3 {a3} {
    expr {10 * log10(4.0 / (3.0 * abs($a3)) / (2 * 50) / 1e-3)}
}

# G(f) = g_c z_t / (1 + j f/f_p), as {re im}
proc if_gain {gain f_p f} {
    set x [expr {$f / $f_p}]
    list [expr {$gain / (1 + $x * $x)}] [expr {-$gain * $x / (1 + $x * $x)}]
}

proc product {z w} {
    lassign $z a b
    lassign $w c d
    list [expr {$a * $c - $b * $d}] [expr {$a * $d + $b * $c}]
}

# IIP3 in dBm of one side, fundamental at f_a and im3 at 2 f_a - f_b, when the IF amplifier
# sees the IF alone
proc side_iip3 {gain f_p a3 b3 f_a f_b} {
    set g_a [if_gain $gain $f_p $f_a]
    lassign [if_gain $gain $f_p $f_b] re im
    lassign [product [product $g_a $g_a] [list $re [expr {-$im}]]] through_re through_im
    lassign [if_gain $gain $f_p [expr {2 * $f_a - $f_b}]] direct_re direct_im
    set coefficient [expr {hypot($a3 * $direct_re + $b3 * $through_re, $a3 * $direct_im + $b3 * $through_im)}]
    expr {10 * log10(4.0 / 3.0 * [measure::magnitude $g_a] / $coefficient / (2 * 50) / 1e-3)}
}

# conversion gain

test gain-1.1 {flat IF amplifier gives 20 log10(g_c z_t)} -match within -body {
    figure gain cg_db
} -result [list [expr {20 * log10(0.0125 * 400)}] 0.05]

test gain-1.2 {doubling g_c adds 6.02 dB} -match within -body {
    expr {[figure gain_doubled cg_db] - [figure gain cg_db]}
} -result {6.0206 0.05}

test gain-1.3 {the sign of g_c does not change the gain} -match within -body {
    expr {[figure gain_negative cg_db] - [figure gain cg_db]}
} -result {0 0.001}

test gain-1.4 {pole at the IF takes 3.01 dB} -match within -body {
    expr {[figure gain cg_db] - [figure pole cg_db]}
} -result {3.0103 0.05}

test gain-1.5 {the second pole alone acts as the first} -match within -body {
    expr {[figure gain cg_db] - [figure second_pole cg_db]}
} -result {3.0103 0.05}

test gain-1.6 {two poles at the IF take 6.02 dB} -match within -body {
    expr {[figure gain cg_db] - [figure two_poles cg_db]}
} -result {6.0206 0.05}

# IF band

proc band {name} {
    global runs bands
    if {![info exists bands($name)]} {
        set bands($name) [model::band [case $name] $runs]
    }
    return $bands($name)
}

test band-1.1 {flat IF amplifier: every tone at 20 log10(g_c z_t), bandwidth a lower bound} -body {
    set result [band gain]
    set expected [expr {20 * log10(0.0125 * 400)}]
    list [lmap tone {5 20 40 60 80} {expr {abs([dict get $result gain_${tone}mhz_db] - $expected) <= 0.05}}] \
        [dict get $result bw_mhz] [dict get $result bw_bound]
} -result {{1 1 1 1 1} 80.0 lower}

test band-1.2 {one pole at 60 MHz, each tone and the -3 dB point} -match within -body {
    set result [band band]
    set gains [lmap tone {5 20 40 60 80} {
        expr {20 * log10(0.004 * 1000) - 10 * log10(1 + ($tone / 60.0) ** 2)}
    }]
    lassign $gains low - - at_60 at_80
    set bw [expr {60 + ($low - 3 - $at_60) / ($at_80 - $at_60) * 20}]
    concat [lmap tone {5 20 40 60 80} gain $gains {expr {[dict get $result gain_${tone}mhz_db] - $gain}}] \
        [expr {([dict get $result bw_mhz] - $bw) / 20.0}]
} -result {{0 0 0 0 0 0} 0.02}

test band-1.3 {one pole at 60 MHz gives an interpolated bandwidth} -body {
    dict get [band band] bw_bound
} -result interpolated

test band-2.1 {a bad parameter file fails before any run} -body {
    model::band [case no_second_pole] $runs
} -returnCodes error -match glob -result {model::band: *model_no_second_pole.params has no f_p2}

# isolation

test isolation-1.1 {isolation read back from the LO at the RF port} -match within -body {
    list [figure gain isolation_db] [figure cubic isolation_db]
} -result {{63.25 40} 0.05}

# intercept

test iip3-1.1 {front-end cubic alone} -match within -body {
    figure cubic iip3_dbm
} -result [list [cubic_iip3 -0.5] 0.1]

test iip3-1.2 {slopes of both sides in band} -match within -body {
    set result [measured cubic]
    list [dict get $result im3_slope_lower] [dict get $result im3_slope_upper] \
        [dict get $result fund_slope_lower] [dict get $result fund_slope_upper]
} -result {{3 3 1 1} 0.05}

test iip3-1.3 {both sides agree for a flat IF amplifier} -match within -body {
    expr {[figure cubic iip3_dbm_lower] - [figure cubic iip3_dbm_upper]}
} -result {0 0.01}

# With the pole far above the sum frequency, b3 also sees the cube of the steering waveform,
# whose 8 cos^3 puts 6 cos at f_LO, so b3 counts three times: a3 + 3 b3 (g_c z_t)^2.
test iip3-2.1 {a3 and b3 of the same sign add, both negative} -match within -body {
    figure adding_negative iip3_dbm
} -result [list [cubic_iip3 [expr {-0.5 + 3 * -0.005 * 4.0 ** 2}]] 0.1]

test iip3-2.2 {a3 and b3 of the same sign add, both positive} -match within -body {
    figure adding_positive iip3_dbm
} -result [list [cubic_iip3 [expr {0.5 + 3 * 0.005 * 4.0 ** 2}]] 0.1]

test iip3-2.3 {a3 negative and b3 positive cancel} -match within -body {
    figure cancelling_negative_a3 iip3_dbm
} -result [list [cubic_iip3 [expr {-0.5 + 3 * 0.005 * 4.0 ** 2}]] 0.1]

test iip3-2.4 {a3 positive and b3 negative cancel} -match within -body {
    figure cancelling_positive_a3 iip3_dbm
} -result [list [cubic_iip3 [expr {0.5 + 3 * -0.005 * 4.0 ** 2}]] 0.1]

# Below the sum frequency the pole leaves the IF alone at the amplifier, so b3 counts once,
# through the complex gains: im3 = 3/4 A^3 (G(f_im3) a3 + b3 G(f_a)^2 conj(G(f_b))).
test iip3-2.5 {IF pole, each side against its complex gains} -match within -body {
    set result [measured if_pole]
    list [dict get $result iip3_dbm_lower] [dict get $result iip3_dbm_upper]
} -result [list [list [side_iip3 4 100e6 -0.5 0.005 20e6 30e6] [side_iip3 4 100e6 -0.5 0.005 30e6 20e6]] 0.1]

test iip3-2.6 {the figure is the lower of the two sides} -body {
    set result [measured if_pole]
    expr {[dict get $result iip3_dbm] == min([dict get $result iip3_dbm_lower], [dict get $result iip3_dbm_upper])}
} -result 1

test iip3-3.1 {no third-order term fails the slope check} -body {
    set path [file join $scratch linear.params]
    model::write_params $path {g_c 0.004 a3 0 z_t 1000 f_p 1e12 f_p2 1e12 b3 0 isolation_db 40}
    model::measure $path $runs
} -returnCodes error -match glob -result {model::measure: no iip3, lower side: *}

# sweep

test sweep-1.1 {fundamental and IM3 against input power} -match within -body {
    lassign [model::sweep [case cubic] $runs {-40 -30}] low high
    set amplitude [expr {sqrt(2 * 50 * 1e-3 * 10 ** (-40 / 10.0))}]
    list [dict get $low pin_dbm] [expr {[dict get $low fund_dbv_lower] - 20 * log10(4 * $amplitude)}] \
        [expr {[dict get $low im3_dbv_upper] - 20 * log10(4 * 0.75 * 0.5 * $amplitude ** 3)}] \
        [expr {[dict get $high fund_dbv_lower] - [dict get $low fund_dbv_lower] - 10}] \
        [expr {[dict get $high im3_dbv_lower] - [dict get $low im3_dbv_lower] - 30}]
} -result {{-40 0 0 0 0} 0.05}

# simulation

test simulate-1.1 {window written in full, header first} -body {
    set path [model::simulate [case cubic] $runs -tones {{2.42e9 -30}} -name single]
    set table [measure::read_table $path]
    set times [measure::column $table time]
    list [dict keys $table] [llength $times] [lindex $times 0] [lindex $times end]
} -result {{time v_if rf_lo} 15361 2.000000000000e-08 1.200000000000e-07}

test simulate-1.2 {settle time between samples fails} -body {
    model::simulate [case cubic] $runs -tones {{2.42e9 -30}} -settle 20.001e-9
} -returnCodes error -match glob -result {model::simulate: settle * is not a whole number of * steps}

test simulate-1.3 {unknown option fails} -body {
    model::simulate [case cubic] $runs -tones {{2.42e9 -30}} -lo 2.4e9
} -returnCodes error -match glob -result {model::simulate: unknown option -lo *}

test simulate-1.4 {missing parameter file fails before any run} -body {
    model::simulate [case no_such_file] $runs -tones {{2.42e9 -30}}
} -returnCodes error -match glob -result {model::simulate: cannot read parameter file *model_no_such_file.params}

# parameter files

test params-1.1 {every spelling of the format reads the same values} -body {
    model::read_params [case layout]
} -result {g_c 0.004 a3 -0.5 z_t 1000.0 f_p 1000000000000.0 f_p2 1000000000000.0 b3 0.0 isolation_db 40.0}

test params-1.2 {write and read back} -body {
    set path [file join $scratch written.params]
    set params {isolation_db 71.2 b3 -2.5e-3 f_p2 1.43e8 f_p 6.69e7 z_t 1700 a3 0.1 g_c 1e-5}
    model::write_params $path $params
    model::read_params $path
} -result {g_c 1e-5 a3 0.1 z_t 1700.0 f_p 66900000.0 f_p2 143000000.0 b3 -0.0025 isolation_db 71.2}

test params-1.3 {written file reads the same in the simulator} -match within -body {
    set path [file join $scratch written.params]
    model::write_params $path {g_c 0.0125 a3 -0.5 z_t 400 f_p 1e12 f_p2 1e12 b3 0 isolation_db 63.25}
    figure gain cg_db
    set written [model::measure $path $runs]
    expr {[dict get $written cg_db] - [figure gain cg_db]}
} -result {0 1e-9}

test params-2.1 {missing file} -body {
    model::read_params [case no_such_file]
} -returnCodes error -match glob -result {model::read_params: cannot read parameter file *model_no_such_file.params}

test params-2.2 {missing key} -body {
    model::read_params [case missing_key]
} -returnCodes error -match glob -result {model::read_params: *model_missing_key.params has no b3}

test params-2.3 {duplicate key} -body {
    model::read_params [case duplicate_key]
} -returnCodes error -match glob -result {model::read_params: *line 4: a3 given twice}

test params-2.4 {unknown key} -body {
    model::read_params [case unknown_key]
} -returnCodes error -match glob -result {model::read_params: *line 8: unknown key "a5"}

test params-2.5 {garbled value} -body {
    model::read_params [case garbled_value]
} -returnCodes error -match glob -result {model::read_params: *line 1: g_c is not a finite decimal number: "1.2.3"}

test params-2.6 {nan} -body {
    model::read_params [case nan_value]
} -returnCodes error -match glob -result {model::read_params: *line 2: a3 is not a finite decimal number: "nan"}

test params-2.7 {empty value} -body {
    model::read_params [case empty_value]
} -returnCodes error -match glob -result {model::read_params: *line 6: b3 is not a finite decimal number: ""}

test params-2.8 {value out of range} -body {
    model::read_params [case overflow_value]
} -returnCodes error -match glob -result {model::read_params: *line 3: z_t is not a finite decimal number: "1e999"}

test params-2.9 {integer with a leading zero} -body {
    model::read_params [case octal_value]
} -returnCodes error -match glob -result {model::read_params: *line 3: z_t is not a finite decimal number: "0400"}

test params-2.10 {line without an equals sign} -body {
    model::read_params [case no_equals]
} -returnCodes error -match glob -result {model::read_params: *line 1 is not name = value: "g_c 0.004"}

test params-2.11 {zero g_c} -body {
    model::read_params [case zero_gain]
} -returnCodes error -match glob -result {model::read_params: *g_c must not be zero}

test params-2.12 {negative pole} -body {
    model::read_params [case negative_pole]
} -returnCodes error -match glob -result {model::read_params: *f_p must be positive*}

test params-2.15 {negative second pole} -body {
    model::read_params [case negative_second_pole]
} -returnCodes error -match glob -result {model::read_params: *f_p2 must be positive*}

test params-2.16 {a file without the second pole} -body {
    model::read_params [case no_second_pole]
} -returnCodes error -match glob -result {model::read_params: *model_no_second_pole.params has no f_p2}

test params-2.13 {measure refuses a bad file} -body {
    model::measure [case duplicate_key] $runs
} -returnCodes error -match glob -result {model::measure: *a3 given twice}

test params-2.14 {write refuses an unknown key, a missing key and a nan} -body {
    set path [file join $scratch refused.params]
    set good {g_c 0.004 a3 -0.5 z_t 1000 f_p 1e12 f_p2 1e12 b3 0 isolation_db 40}
    lmap params [list [dict replace $good a5 0] [dict remove $good b3] [dict replace $good a3 NaN]] {
        catch {model::write_params $path $params} message
        set message
    }
} -result {{model::write_params: unknown key "a5"} {model::write_params: no b3} {model::write_params: a3 is not a finite number: "NaN"}}

# parameters at elaboration

test elaborate-1.1 {each parameter is an iverilog -P option, g_c as its magnitude} -body {
    model::Overrides [model::read_params [case gain_negative]]
} -result {-Pmixer_model_tb.g_c=0.0125 -Pmixer_model_tb.a3=-0.5 -Pmixer_model_tb.z_t=400.0 -Pmixer_model_tb.f_p=1000000000000.0 -Pmixer_model_tb.f_p2=1000000000000.0 -Pmixer_model_tb.b3=0.0 -Pmixer_model_tb.isolation_db=63.25}

test elaborate-1.2 {one image a parameter set, reused while its parameters and sources stand} -body {
    set folder [file join $scratch images]
    set gain [model::read_params [case gain]]
    set first [model::compile $folder $gain]
    set again [model::compile $folder $gain]
    set other [model::compile $folder [model::read_params [case gain_doubled]]]
    list [expr {$first eq $again}] [expr {$first ne $other}] [file isfile $first] [file isfile $other]
} -result {1 1 1 1}

test elaborate-1.3 {an image whose kept options differ from the set asked for is built again} -body {
    set folder [file join $scratch images]
    set gain [model::read_params [case gain]]
    set image [model::compile $folder $gain]
    set stream [open $image.params w]
    puts -nonewline $stream [join [model::Overrides [model::read_params [case gain_doubled]]] \n]
    close $stream
    model::compile $folder $gain
    set stream [open $image.params]
    set kept [read $stream]
    close $stream
    expr {$kept eq [join [model::Overrides $gain] \n]}
} -result 1

test elaborate-1.4 {an image built without -P stops on its first sample} -body {
    set image [file join $scratch bare.vvp]
    exec iverilog -g2012 -o $image [file join $root model mixer_model.sv] [file join $root model mixer_model_tb.sv]
    set status [catch {exec vvp -n $image +out=[file join $scratch bare.txt] +f_lo=2.4e9 +steps=64 \
        +settle=2e-8 +window=1e-7 +sign=1 +tones=1 +f_1=2.42e9 +p_1=-30 2>@1} output]
    list $status [regexp -line {^FATAL: .*mixer_model_tb: the model's parameters were not set} $output] \
        [file exists [file join $scratch bare.txt]]
} -result {1 1 0}

# The checks stand in the Tcl that writes the options, so a bad file must fail before any image is
# built or run.
test elaborate-2.1 {every bad file fails before an image is built} -body {
    lmap name {no_such_file missing_key duplicate_key unknown_key garbled_value nan_value empty_value
            overflow_value octal_value no_equals zero_gain negative_pole negative_second_pole
            no_second_pole} {
        set folder [file join $scratch refused_$name]
        set status [catch {model::simulate [case $name] $folder -tones {{2.42e9 -30}}} message]
        list $name $status [string match "model::simulate: *" $message] \
            [llength [glob -nocomplain -directory $folder *.vvp]]
    }
} -result {{no_such_file 1 1 0} {missing_key 1 1 0} {duplicate_key 1 1 0} {unknown_key 1 1 0} {garbled_value 1 1 0} {nan_value 1 1 0} {empty_value 1 1 0} {overflow_value 1 1 0} {octal_value 1 1 0} {no_equals 1 1 0} {zero_gain 1 1 0} {negative_pole 1 1 0} {negative_second_pole 1 1 0} {no_second_pole 1 1 0}}

test elaborate-2.2 {the good files build and run} -body {
    lmap name {cubic layout} {
        set path [model::simulate [case $name] [file join $scratch good_$name] -tones {{2.42e9 -30}}]
        list $name [file isfile $path]
    }
} -result {{cubic 1} {layout 1}}

# settle time

test settle-1.1 {a lone pole takes twelve time constants, rounded up to 10 ns} -body {
    list [model::Settle {f_p 20e6 f_p2 1e12}] [model::Settle {f_p 149.8e6 f_p2 1e12}] \
        [model::Settle {f_p 1e12 f_p2 95.2e6}]
} -match within -result {{100e-9 20e-9 30e-9} 1e-15}

test settle-1.2 {two equal poles settle to the same residue, about 15.2 time constants} -body {
    set tau [expr {1.0 / (2.0 * acos(-1.0) * 98.37e6)}]
    set settle [model::Settle {f_p 98.37e6 f_p2 98.37e6}]
    list [expr {round($settle * 1e9)}] [expr {[model::Residue {f_p 98.37e6 f_p2 98.37e6} $settle] <= exp(-12.0)}] \
        [expr {[model::Residue {f_p 98.37e6 f_p2 98.37e6} [expr {12.0 * $tau}]] > 10 * exp(-12.0)}]
} -result {30 1 1}

test settle-1.3 {two poles apart lie between the lone and the double pole, in either order} -body {
    list [model::Settle {f_p 20e6 f_p2 40e6}] [model::Settle {f_p 40e6 f_p2 20e6}] [model::Settle {f_p 20e6 f_p2 20e6}]
} -match within -result {{110e-9 110e-9 120e-9} 1e-15}

test settle-1.4 {the residue of two poles apart is their analog step response} -body {
    set params {f_p 20e6 f_p2 60e6}
    set a [expr {2.0 * acos(-1.0) * 20e6}]
    set b [expr {3.0 * $a}]
    set time 50e-9
    expr {abs([model::Residue $params $time] - (1.5 * exp(-$a * $time) - 0.5 * exp(-$b * $time)))}
} -match within -result {0 1e-15}

file delete -force $scratch
cleanupTests
