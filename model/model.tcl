namespace eval model {
    variable here [file dirname [file normalize [info script]]]
    variable keys {g_c a3 z_t f_p f_p2 b3 isolation_db}
    variable pi [expr {acos(-1.0)}]

    # sampling
    variable f_lo 2.4e9
    variable steps 64
    variable window 100e-9

    # measurement tones
    variable f_gain 2.42e9
    variable p_gain -30
    variable f_1 2.42e9
    variable f_2 2.43e9
    variable p_low -30
    variable p_high -25

    # the IF band as if_band drives the transistors, and its window of one period of 5 MHz
    variable band_if {5e6 20e6 40e6 60e6 80e6}
    variable p_band -40
    variable band_window 200e-9

    # a pole this far beyond the sample rate is a plain gain, which is how f_p2 says there is none
    variable no_pole 1e12
}

source [file join $model::here .. measure measure.tcl]

# errors name the outermost model command in the call
proc model::Fail {message} {
    for {set level 1} {$level < [info level]} {incr level} {
        set name [namespace tail [lindex [info level $level] 0]]
        if {[string is lower -strict [string index $name 0]]
                && [namespace which -command ::model::$name] ne ""} {
            return -code error -errorcode MODEL "model::$name: $message"
        }
    }
    return -code error -errorcode MODEL "model: $message"
}

# parameter files

# Numbers are returned as new doubles, which print in Tcl's shortest exact form rather than
# as they were spelled, so a written file always reads back.
proc model::Decimal {value what} {
    if {![regexp "^$measure::number\$" $value] || [catch {expr {double($value) + 0.0}} number]
            || !(abs($number) <= $measure::largest)} {
        Fail "$what is not a finite decimal number: \"$value\""
    }
    return $number
}

proc model::Number {value what} {
    if {![string is double -strict $value] || [catch {expr {double($value) + 0.0}} number]
            || !(abs($number) <= $measure::largest)} {
        Fail "$what is not a finite number: \"$value\""
    }
    return $number
}

proc model::Positive {value what} {
    set number [Number $value $what]
    if {$number <= 0} {
        Fail "$what must be positive, got $value"
    }
    return $number
}

proc model::Check {params what} {
    if {[dict get $params g_c] == 0} {
        Fail "$what: g_c must not be zero"
    }
    foreach key {z_t f_p f_p2} {
        if {[dict get $params $key] <= 0} {
            Fail "$what: $key must be positive, got [dict get $params $key]"
        }
    }
}

proc model::read_params {path} {
    variable keys
    if {![file isfile $path] || ![file readable $path]} {
        Fail "cannot read parameter file $path"
    }
    set channel [open $path r]
    try {
        set text [read $channel]
    } finally {
        close $channel
    }

    set found [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [lindex [split $line #] 0]]
        if {$line eq ""} {
            continue
        }
        set split [string first = $line]
        if {$split < 0} {
            Fail "$path line $number is not name = value: \"$line\""
        }
        set name [string trim [string range $line 0 $split-1]]
        set value [string trim [string range $line $split+1 end]]
        if {$name ni $keys} {
            Fail "$path line $number: unknown key \"$name\""
        }
        if {[dict exists $found $name]} {
            Fail "$path line $number: $name given twice"
        }
        dict set found $name [Decimal $value "$path line $number: $name"]
    }

    set params [dict create]
    foreach key $keys {
        if {![dict exists $found $key]} {
            Fail "$path has no $key"
        }
        dict set params $key [dict get $found $key]
    }
    Check $params $path
    return $params
}

proc model::write_params {path params} {
    variable keys
    if {[catch {dict size $params}]} {
        Fail "not a dict: \"$params\""
    }
    foreach key [dict keys $params] {
        if {$key ni $keys} {
            Fail "unknown key \"$key\""
        }
    }
    set checked [dict create]
    set lines {}
    foreach key $keys {
        if {![dict exists $params $key]} {
            Fail "no $key"
        }
        set number [Number [dict get $params $key] $key]
        dict set checked $key $number
        lappend lines "$key = $number"
    }
    Check $checked $path

    file mkdir [file dirname $path]
    set channel [open $path w]
    try {
        puts $channel [join $lines \n]
    } finally {
        close $channel
    }
    return $path
}

# simulation

# The parameters are set at elaboration, so an image holds one parameter set. It is named by the
# checksum of its -P options, which are kept beside it and compared in full before it is reused.
proc model::Overrides {params} {
    variable keys
    lmap key $keys {
        set value [dict get $params $key]
        # the fit gives g_c as a magnitude, and the model takes it so whatever its sign
        if {$key eq "g_c"} {
            set value [expr {abs($value)}]
        }
        string cat -Pmixer_model_tb.$key= $value
    }
}

proc model::compile {folder params} {
    variable here
    file mkdir $folder
    set overrides [Overrides $params]
    set text [join $overrides \n]
    set image [file join [file normalize $folder] mixer_model_[format %08x [zlib crc32 $text]].vvp]
    set sources [list [file join $here mixer_model.sv] [file join $here mixer_model_tb.sv]]

    set current [expr {[file isfile $image] && [file isfile $image.params]}]
    if {$current} {
        set stream [open $image.params]
        set kept [read $stream]
        close $stream
        set current [expr {$kept eq $text}]
    }
    foreach source $sources {
        if {$current && [file mtime $source] > [file mtime $image]} {
            set current 0
        }
    }
    if {$current} {
        return $image
    }

    # built under a name of its own, so a failed build never leaves an image behind
    set building $image.[pid]
    file delete $image $image.params
    if {[catch {exec iverilog -g2012 {*}$overrides -o $building {*}$sources 2>@1} output]} {
        file delete $building
        Fail "iverilog failed: [string trim $output]"
    }
    if {![file isfile $building]} {
        Fail "iverilog wrote no $building"
    }
    set stream [open $building.params w]
    puts -nonewline $stream $text
    close $stream
    file rename -force $building.params $image.params
    file rename -force $building $image
    return $image
}

proc model::Samples {span step what} {
    set count [expr {round($span / $step)}]
    if {$span <= 0 || abs($count * $step - $span) > 1e-6 * $step} {
        Fail "$what $span s is not a whole number of $step s steps"
    }
    return $count
}

# a run started in the background, as a dict of its pipe, output file and sample count
proc model::Start {params_path folder options} {
    variable f_lo
    variable steps
    variable window

    if {[catch {llength $options} length] || $length % 2} {
        Fail "options must come in pairs: $options"
    }
    set given $options
    set options [dict create -f_lo $f_lo -steps $steps -settle 20e-9 -window $window -sign 1 -name run]
    dict for {option value} $given {
        if {$option ne "-tones" && ![dict exists $options $option]} {
            Fail "unknown option $option (options: -tones, [join [dict keys $options] {, }])"
        }
        dict set options $option $value
    }
    if {![dict exists $options -tones]} {
        Fail "no -tones given"
    }
    set params [read_params $params_path]

    # stimulus
    set frequency [Positive [dict get $options -f_lo] -f_lo]
    set count [dict get $options -steps]
    if {![string is integer -strict $count] || $count < 8} {
        Fail "-steps must be an integer of at least 8, got $count"
    }
    set sign [dict get $options -sign]
    if {$sign ni {1 -1}} {
        Fail "-sign must be 1 or -1, got $sign"
    }
    set name [dict get $options -name]
    if {![regexp {^[A-Za-z0-9_.-]+$} $name]} {
        Fail "-name \"$name\" is not a plain file name"
    }
    set step [expr {1.0 / ($frequency * $count)}]
    set settle [Number [dict get $options -settle] -settle]
    set span [Number [dict get $options -window] -window]
    Samples $settle $step settle
    set expected [expr {[Samples $span $step window] + 1}]

    set tones [dict get $options -tones]
    if {[catch {llength $tones} length] || $length < 1 || $length > 8} {
        Fail "-tones must hold from 1 to 8 {frequency dbm} pairs"
    }
    set plusargs [list +tones=$length]
    set index 0
    foreach tone $tones {
        incr index
        if {[catch {llength $tone} length] || $length != 2} {
            Fail "tone $index is not a {frequency dbm} pair: \"$tone\""
        }
        lassign $tone f_tone p_tone
        lappend plusargs +f_$index=[Positive $f_tone "frequency of tone $index"] \
            +p_$index=[Number $p_tone "power of tone $index"]
    }

    # launch
    set image [compile $folder $params]
    set out [file join [file normalize $folder] $name.txt]
    file delete $out
    set command [list vvp -n $image +out=$out \
        +f_lo=$frequency +steps=$count +settle=$settle +window=$span +sign=$sign {*}$plusargs]
    set channel [open |[concat $command [list 2>@1]] r]
    return [dict create channel $channel out $out expected $expected]
}

proc model::Finish {run} {
    dict with run {}
    set output [read $channel]
    if {[catch {close $channel}]} {
        Fail "vvp failed: [string trim $output]"
    }
    if {[regexp -line {^(FATAL|ERROR)\y.*} $output line]} {
        Fail "vvp reported: $line"
    }
    if {![regexp {mixer_model_tb: (\d+) samples written} $output -> written] || $written != $expected} {
        Fail "vvp did not report $expected samples written: [string trim $output]"
    }

    # output
    if {![file isfile $out]} {
        Fail "vvp wrote no $out"
    }
    set stream [open $out r]
    try {
        set lines [split [string trimright [read $stream] \n] \n]
    } finally {
        close $stream
    }
    if {[lindex $lines 0] ne "time v_if rf_lo"} {
        Fail "$out does not begin with the header \"time v_if rf_lo\""
    }
    if {[llength $lines] - 1 != $expected} {
        Fail "$out holds [expr {[llength $lines] - 1}] samples, $expected expected"
    }
    return $out
}

proc model::simulate {params_path folder args} {
    return [Finish [Start $params_path $folder $args]]
}

# Runs go eight at a time. After a failure the pipes still open are closed, which waits for
# their vvp to end, and the first error is raised.
proc model::Batch {params_path folder runs} {
    set started {}
    set paths {}
    set next 0
    try {
        while {[llength $paths] < [llength $runs]} {
            while {$next < [llength $runs] && [llength $started] < 8} {
                lappend started [Start $params_path $folder [lindex $runs $next]]
                incr next
            }
            set run [lindex $started 0]
            set started [lrange $started 1 end]
            lappend paths [Finish $run]
        }
    } on error {message options} {
        foreach run $started {
            catch {close [dict get $run channel]}
        }
        return -options $options $message
    }
    return $paths
}

# measurement

# The poles' transient must be gone when the window opens, so the settle time is where the step
# response of the two poles in cascade is within e^-12 (6e-6) of its end, rounded up to whole 10 ns
# and never under 20 ns. A lone pole takes twelve time constants. Two equal poles leave a residue of
# (1 + t/tau) e^(-t/tau), 13 times a lone pole's at 12 tau, which read about -106 dBc of the
# fundamental in the 10 MHz IM3 bin (doc/notes/model_sweep_settle.rst), so they take some 15.
proc model::Residue {params time} {
    variable pi
    set low [expr {2.0 * $pi * min([dict get $params f_p], [dict get $params f_p2])}]
    set high [expr {2.0 * $pi * max([dict get $params f_p], [dict get $params f_p2])}]
    if {$high - $low <= 1e-9 * $low} {
        return [expr {(1.0 + $low * $time) * exp(-$low * $time)}]
    }
    return [expr {($high * exp(-$low * $time) - $low * exp(-$high * $time)) / ($high - $low)}]
}

proc model::Settle {params} {
    variable pi
    set f_p [expr {min([dict get $params f_p], [dict get $params f_p2])}]
    set least [expr {12.0 / (2.0 * $pi * $f_p)}]
    set residue [expr {exp(-12.0)}]

    # bisection between twelve and thirty time constants of the lower pole
    set span $least
    if {[Residue $params $least] > $residue} {
        set below $least
        set above [expr {2.5 * $least}]
        for {set step 0} {$step < 60} {incr step} {
            set middle [expr {($below + $above) / 2.0}]
            if {[Residue $params $middle] > $residue} {
                set below $middle
            } else {
                set above $middle
            }
        }
        set span $above
    }

    set span [expr {max(20e-9, $span)}]
    set settle [expr {10e-9 * ceil($span / 10e-9 - 1e-6)}]
    if {$settle > 10e-6} {
        Fail "a pole at $f_p Hz needs [format %.3g $settle] s to settle, more than 10 us"
    }
    return $settle
}

proc model::Amplitude {dbm} {
    return [expr {sqrt(2.0 * 50.0 * 1e-3 * 10.0 ** ($dbm / 10.0))}]
}

# the normal and sign-flipped runs of one two-tone level
proc model::TwoToneRuns {settle name dbm} {
    variable f_1
    variable f_2
    set tones [list [list $f_1 $dbm] [list $f_2 $dbm]]
    return [list \
        [list -tones $tones -sign 1 -settle $settle -name ${name}_normal] \
        [list -tones $tones -sign -1 -settle $settle -name ${name}_flipped]]
}

# lower side: im3 at 2 f1 - f2 against f1; upper side: 2 f2 - f1 against f2
proc model::Sides {} {
    variable f_lo
    variable f_1
    variable f_2
    return [dict create \
        lower [list [expr {$f_1 - $f_lo}] [expr {2 * $f_1 - $f_2 - $f_lo}]] \
        upper [list [expr {$f_2 - $f_lo}] [expr {2 * $f_2 - $f_1 - $f_lo}]]]
}

# odd-order magnitudes of both sides, as {side {fundamental im3} ...}
proc model::OddBins {settle normal_path flipped_path} {
    variable window
    set t1 [expr {$settle + $window}]
    foreach run {normal flipped} path [list $normal_path $flipped_path] {
        set table [measure::read_table $path]
        set data($run) [list [measure::column $table time] [measure::column $table v_if]]
    }

    set bins [dict create]
    dict for {side freqs} [Sides] {
        foreach freq $freqs {
            set normal [measure::bin {*}$data(normal) $freq $settle $t1]
            set flipped [measure::bin {*}$data(flipped) $freq $settle $t1]
            dict lappend bins $side [measure::magnitude [measure::flip_combine $normal $flipped]]
        }
    }
    return $bins
}

proc model::measure {params_path folder} {
    variable f_lo
    variable window
    variable f_gain
    variable p_gain
    variable p_low
    variable p_high

    set params [read_params $params_path]
    set settle [Settle $params]
    set t1 [expr {$settle + $window}]
    set runs [list [list -tones [list [list $f_gain $p_gain]] -settle $settle -name gain] \
        {*}[TwoToneRuns $settle two_tone_low $p_low] {*}[TwoToneRuns $settle two_tone_high $p_high]]
    lassign [Batch $params_path $folder $runs] gain low_normal low_flipped high_normal high_flipped
    set result [dict create]

    # conversion gain and isolation
    set table [measure::read_table $gain]
    set times [measure::column $table time]
    set v_if [measure::bin $times [measure::column $table v_if] [expr {$f_gain - $f_lo}] $settle $t1]
    set v_s [expr {2.0 * [Amplitude $p_gain]}]
    dict set result cg_db [measure::cg_db [measure::magnitude $v_if] $v_s]
    set leak [measure::bin $times [measure::column $table rf_lo] $f_lo $settle $t1]
    dict set result isolation_db [measure::isolation_db [measure::magnitude $leak] 50 0]

    # two-tone intercept
    set low [OddBins $settle $low_normal $low_flipped]
    set high [OddBins $settle $high_normal $high_flipped]
    set iip3 {}
    set failed {}
    foreach side {lower upper} {
        lassign [dict get $low $side] fund_low im3_low
        lassign [dict get $high $side] fund_high im3_high
        set arguments [list $p_low $fund_low $im3_low $p_high $fund_high $im3_high]
        if {[catch {measure::iip3 {*}$arguments} figures]} {
            lappend failed "$side side: $figures"
            continue
        }
        dict set result iip3_dbm_$side [dict get $figures iip3_dbm]
        dict set result im3_slope_$side [dict get $figures im3_slope]
        dict set result fund_slope_$side [dict get $figures fund_slope]
        if {[catch {measure::iip3_checked {*}$arguments} message]} {
            lappend failed "$side side: $message"
        } else {
            lappend iip3 [dict get $figures iip3_dbm]
        }
    }
    if {[llength $failed]} {
        Fail "no iip3, [join $failed {; }]"
    }
    dict set result iip3_dbm [measure::lowest $iip3]
    return $result
}

# gain at each tone of the IF band, all driven at once, and the -3 dB point against the first
proc model::band {params_path folder} {
    variable f_lo
    variable band_if
    variable p_band
    variable band_window

    set params [read_params $params_path]
    set settle [Settle $params]
    set tones [lmap freq $band_if {list [expr {$f_lo + $freq}] $p_band}]
    set path [simulate $params_path $folder -tones $tones -settle $settle -window $band_window -name band]

    set table [measure::read_table $path]
    set times [measure::column $table time]
    set v_if [measure::column $table v_if]
    set t1 [expr {$settle + $band_window}]
    set v_s [expr {2.0 * [Amplitude $p_band]}]
    set result [dict create]
    set freqs {}
    set gains {}
    foreach freq $band_if {
        set gain [measure::cg_db [measure::magnitude [measure::bin $times $v_if $freq $settle $t1]] $v_s]
        dict set result gain_[expr {round($freq / 1e6)}]mhz_db $gain
        lappend freqs [expr {$freq / 1e6}]
        lappend gains $gain
    }
    set bandwidth [measure::bandwidth $freqs $gains]
    dict set result bw_mhz [dict get $bandwidth bw_mhz]
    dict set result bw_bound [dict get $bandwidth bound]
    return $result
}

# output fundamental and IM3 of both sides against the power of each tone, in dB against 1 V peak
proc model::sweep {params_path folder powers} {
    set params [read_params $params_path]
    set settle [Settle $params]
    if {[catch {llength $powers} length] || !$length} {
        Fail "powers is not a non-empty list"
    }
    set powers [lmap dbm $powers {Number $dbm "power $dbm"}]

    set runs {}
    set index 0
    foreach dbm $powers {
        lappend runs {*}[TwoToneRuns $settle sweep_$index $dbm]
        incr index
    }
    set paths [Batch $params_path $folder $runs]

    set rows {}
    foreach dbm $powers {normal flipped} $paths {
        set bins [OddBins $settle $normal $flipped]
        set row [dict create pin_dbm $dbm]
        foreach side {lower upper} {
            lassign [dict get $bins $side] fund im3
            dict set row fund_dbv_$side [measure::db $fund]
            dict set row im3_dbv_$side [measure::db $im3]
        }
        lappend rows $row
    }
    return $rows
}

# command line

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv command params_path folder
    set powers [lrange $argv 3 end]
    if {!(($command in {measure band} && $folder ne "" && ![llength $powers])
            || ($command eq "sweep" && [llength $powers]))} {
        puts stderr "usage: tclsh model/model.tcl measure PARAMS FOLDER"
        puts stderr "       tclsh model/model.tcl band PARAMS FOLDER"
        puts stderr "       tclsh model/model.tcl sweep PARAMS FOLDER DBM..."
        exit 2
    }

    if {$command in {measure band}} {
        if {[catch {model::$command $params_path $folder} result]} {
            puts stderr $result
            exit 1
        }
        dict for {name value} $result {
            if {$name eq "bw_bound"} {
                if {$value eq "lower"} {
                    puts "note: every tone is within 3 dB, so bw_mhz is a lower bound"
                }
                continue
            }
            measure::report $name $value
        }
    } else {
        if {[catch {model::sweep $params_path $folder $powers} rows]} {
            puts stderr $rows
            exit 1
        }
        puts [join [dict keys [lindex $rows 0]] " "]
        foreach row $rows {
            puts [join [lmap value [dict values $row] {format %.6g $value}] " "]
        }
    }
}
