# usage: tclsh scripts/im3_sweep.tcl [--out DIR] [--keep] [--record-only] [-j N]
#        tclsh scripts/im3_sweep.tcl --restate
# IM3 against tone power from the chain's two_tone deck and the model's core fit on the extracted
# core, at two time steps, written to runs/im3_sweep.txt. --keep reuses the runs already finished in
# DIR, and --record-only writes the record from them and simulates nothing. --restate rewrites the
# scope paragraph of runs/im3_sweep.txt from the record's own tables, for a record whose run folders
# are not kept, and leaves the rest of it as it stands.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root measure measure.tcl]

set config scripts/config/im3_sweep.toml
set levels [lmap step {0 1 2 3 4 5 6 7 8 9 10} {expr {-35 + 2.5 * $step}}]
set steps_ps {2.5 5}
set span_db 5

# top of the floor fit, where two tones at +5 dBm IIP3 compress each fundamental by under 0.1 dB
set fit_top_dbm -20

# name, corner, LO amplitude and description, in the order of the record
set setups {
    {ff_hot_lo_strong ff_hot 0.631 "ff_hot with the LO 3 dB strong"}
    {tt tt 0.447 tt}
    {ss_cold ss_cold 0.447 ss_cold}
    {ff_hot ff_hot 0.447 "ff_hot with the LO at 0 dBm"}
}

# The runs that decided the level method, which is all that the sweep runs. The rest of the grid
# would take some ten CPU-hours for a method already chosen.
set scope {
    ff_hot_lo_strong {-35 -32.5 -30 -27.5 -25 -20 -15 -10}
    tt {-35 -32.5 -30 -27.5 -25 -20 -15 -10}
}
set scope_reason "Those runs showed that fixed pairs of levels read their slopes on the numerical floor, and that pairs which follow the run's own intercept hold, which is how both benches now choose their levels. The rest would not change that choice, so it is not run. The step and settling at the other corners are judged at the benches' own pairs instead (doc/notes/model_core_floor.rst and doc/notes/bench_time.rst)."

# the highest intercept and typical run first and side by side, so their answer comes early
set batches {{ff_hot_lo_strong tt} {ss_cold ff_hot}}

# bench of the sweep's configuration and the bench script whose levels it follows
set decks {
    chain {bench im3_chain script benches/two_tone.tcl space two_tone deck benches/two_tone.sp
        params two_tone_params.spice}
    core {bench im3_core script benches/model.tcl space core deck benches/model_core.sp
        params model_core_params.spice}
}

proc slurp {path} {
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

proc level_key {dbm} {
    format %g $dbm
}

# numbers that a bench script sets in its namespace, such as the first level, top and bottom of
# the rule that picks its pair
proc bench_variables {path space names} {
    set text [slurp $path]
    if {![regexp "namespace eval $space \\{(\[^\}\]*)\\}" $text -> body]} {
        error "$path has no namespace $space"
    }
    set result {}
    foreach name $names {
        if {![regexp "(?n)^\\s*variable $name (\\S+)\\s*$" $body -> value]
                || ![string is double -strict $value]} {
            error "$path sets no $name in namespace $space"
        }
        lappend result $value
    }
    return $result
}

# the .param lines of a params file as a dict
proc run_params {text} {
    set params {}
    foreach line [split $text \n] {
        if {[regexp {^\.param (\w+)=(\S+)\s*$} $line -> name value]} {
            dict set params $name $value
        }
    }
    return $params
}

# the run's step, settling and window against those the sweep asks for, empty where they agree
proc params_differ {params wanted} {
    set differ {}
    dict for {name value} $wanted {
        if {![dict exists $params $name]} {
            lappend differ "no $name"
        } elseif {![string is double -strict [dict get $params $name]]
                || abs([dict get $params $name] - $value) > 1e-6 * abs($value)} {
            lappend differ "$name=[dict get $params $name] where $value is wanted"
        }
    }
    join $differ ", "
}

# odd and even parts of one level's bins, as written by scripts/im3_sweep_bench.tcl
proc level_parts {bins} {
    set parts {}
    foreach side {lower upper} {
        foreach what {fund im3} {
            foreach sign {normal flipped} {
                if {![dict exists $bins $sign $side $what]} {
                    error "no $sign $side $what bin"
                }
            }
            set normal [dict get $bins normal $side $what]
            set flipped [dict get $bins flipped $side $what]
            dict set parts $side odd_$what [measure::flip_combine $normal $flipped]
            dict set parts $side even_$what [measure::scale [measure::sub $normal [measure::scale $flipped -1]] 0.5]
        }
    }
    return $parts
}

# fundamental and IM3 in dB of the odd part, IM3 and the even part at the IM3 bin in dBc
proc level_figures {parts} {
    set figures {}
    foreach side {lower upper} {
        set fund [measure::db [measure::magnitude [dict get $parts $side odd_fund]]]
        set im3 [measure::db [measure::magnitude [dict get $parts $side odd_im3]]]
        set even [measure::db [measure::magnitude [dict get $parts $side even_im3]]]
        dict set figures $side [dict create fund_db $fund im3_db $im3 im3_dbc [expr {$im3 - $fund}] \
            even_dbc [expr {$even - $fund}]]
    }
    return $figures
}

# the part of the odd IM3 bin that changes with the step, in dBc of the odd fundamental of the
# finer step, which tracks the numerical floor where it grows with the step squared
proc step_change {parts fine_parts} {
    set change {}
    foreach side {lower upper} {
        set fund [measure::magnitude [dict get $fine_parts $side odd_fund]]
        set moved [measure::magnitude [measure::sub [dict get $parts $side odd_im3] [dict get $fine_parts $side odd_im3]]]
        dict set change $side [expr {$moved > 0 ? [measure::db $moved] - [measure::db $fund] : "-inf"}]
    }
    return $change
}

# Least-squares fit of the odd IM3 bin over its fundamental, r = c A^2 + f, on one side of the levels
# up to top_dbm, where A is the amplitude of the incident wave. f is a floor that grows with the
# signal, as a settling residue or a step error does, and 1 / |c| is A^2 at the intercept.
proc floor_fit {measured side top_dbm} {
    set points {}
    dict for {level bins} $measured {
        if {$level <= $top_dbm + 1e-6} {
            lassign [dict get $bins $side] fund im3
            lassign $fund fr fi
            lassign $im3 mr mi
            set norm [expr {$fr * $fr + $fi * $fi}]
            if {$norm == 0} {
                error "the $side fundamental at [level_key $level] dBm is zero"
            }
            set x [expr {2.0 * 50.0 * 1e-3 * 10.0 ** ($level / 10.0)}]
            lappend points $x [expr {($mr * $fr + $mi * $fi) / $norm}] [expr {($mi * $fr - $mr * $fi) / $norm}]
        }
    }
    set count [expr {[llength $points] / 3}]
    if {$count < 3} {
        error "$count levels up to [level_key $top_dbm] dBm, at least 3 needed"
    }
    set mean_x 0.0
    set mean_re 0.0
    set mean_im 0.0
    foreach {x re im} $points {
        set mean_x [expr {$mean_x + $x / $count}]
        set mean_re [expr {$mean_re + $re / $count}]
        set mean_im [expr {$mean_im + $im / $count}]
    }
    set spread 0.0
    set c_re 0.0
    set c_im 0.0
    foreach {x re im} $points {
        set dx [expr {$x - $mean_x}]
        set spread [expr {$spread + $dx * $dx}]
        set c_re [expr {$c_re + $dx * ($re - $mean_re)}]
        set c_im [expr {$c_im + $dx * ($im - $mean_im)}]
    }
    set c_re [expr {$c_re / $spread}]
    set c_im [expr {$c_im / $spread}]
    set f_re [expr {$mean_re - $c_re * $mean_x}]
    set f_im [expr {$mean_im - $c_im * $mean_x}]
    if {$c_re == 0 && $c_im == 0} {
        error "no IM3 that grows with the square of the amplitude"
    }

    # worst misfit in dB of the IM3 bin
    set misfit 0.0
    foreach {x re im} $points {
        set fitted [expr {hypot($c_re * $x + $f_re, $c_im * $x + $f_im)}]
        set miss [expr {abs(20.0 * log10(hypot($re, $im) / $fitted))}]
        set misfit [expr {max($misfit, $miss)}]
    }
    set floor [expr {hypot($f_re, $f_im)}]
    dict create iip3_dbm [expr {10.0 * log10(1.0 / hypot($c_re, $c_im) / (2.0 * 50.0) / 1e-3)}] \
        floor_dbc [expr {$floor > 0 ? 20.0 * log10($floor) : "-inf"}] misfit_db $misfit levels $count
}

# the odd bins of a level in the form that measure::two_tone_levels takes
proc odd_bins {parts} {
    set bins {}
    foreach side {lower upper} {
        dict set bins $side [list [dict get $parts $side odd_fund] [dict get $parts $side odd_im3]]
    }
    return $bins
}

# callback of measure::two_tone_levels: the sweep's own bins at the requested level
proc sweep_level {measured dbm} {
    dict for {level bins} $measured {
        if {abs($level - $dbm) < 1e-6} {
            return $bins
        }
    }
    error "the sweep has no run at [level_key $dbm] dBm"
}

# slopes and intercept of each side between two levels, with the bench's slope check
proc pair_figures {measured low high} {
    set result {}
    foreach side {lower upper} {
        set arguments {}
        foreach level [list $low $high] {
            lappend arguments $level {*}[lmap z [dict get [sweep_level $measured $level] $side] {
                measure::magnitude $z
            }]
        }
        set figures [measure::iip3 {*}$arguments]
        if {[catch {measure::iip3_checked {*}$arguments} message]} {
            regsub {^measure::\S+: } $message "" message
        } else {
            set message ""
        }
        dict set figures check $message
        dict set result $side $figures
    }
    return $result
}

proc pair_iip3 {figures} {
    measure::lowest [lmap side {lower upper} {dict get $figures $side iip3_dbm}]
}

proc pair_holds {figures} {
    expr {[dict get $figures lower check] eq "" && [dict get $figures upper check] eq ""}
}

# Pairs 5 dB apart whose slopes hold on both sides, as the run of neighbours around the chosen
# pair, or the longest such run where the chosen pair is missing or fails.
proc region {pairs chosen} {
    set runs {}
    set run {}
    foreach {low figures} $pairs {
        if {[pair_holds $figures]} {
            lappend run $low
        } elseif {[llength $run]} {
            lappend runs $run
            set run {}
        }
    }
    if {[llength $run]} {
        lappend runs $run
    }
    set best {}
    foreach run $runs {
        if {$chosen ne "" && [lsearch -real $run $chosen] >= 0} {
            return $run
        }
        if {[llength $run] > [llength $best]} {
            set best $run
        }
    }
    return $best
}

proc in_scope {scope setup level} {
    expr {[dict exists $scope $setup] && [lsearch -exact -real [dict get $scope $setup] $level] >= 0}
}

proc spoken_list {words} {
    if {[llength $words] < 2} {
        return [join $words]
    }
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}

# The scope paragraph of the record. counts holds the runs of the full grid (grid_runs), those of
# the scope (scope_runs), those that stand with the sweep's timing (finished) and with another one
# (other_timing), and the CPU-hours of the runs that stand (cpu_hours).
proc scope_text {setups levels scope counts reason} {
    foreach key {grid_runs scope_runs finished other_timing cpu_hours} {
        if {![dict exists $counts $key] || ![string is double -strict [dict get $counts $key]]} {
            error "no count of $key"
        }
    }
    dict with counts {}
    set run {}
    set left_out {}
    foreach setup $setups {
        lassign $setup name - - description
        if {[dict exists $scope $name]} {
            lappend run $description
        } else {
            lappend left_out $description
        }
    }
    set first [lindex [dict keys $scope] 0]
    set missing [lmap level $levels {
        if {[in_scope $scope $first $level]} continue
        set level
    }]
    set standing [expr {$finished + $other_timing}]
    set text "Scope: the sweep runs the $scope_runs runs that decided how the benches choose their levels, at [spoken_list $run], for both decks and both steps, at [spoken_list [lmap level [dict get $scope $first] {level_key $level}]] dBm a tone."
    if {$standing < $scope_runs} {
        append text " [expr {$scope_runs - $standing}] of them have not finished, and running the script again with --keep makes them."
    }
    append text " $standing runs stand: $finished with the settling, window and reltol given below"
    if {$other_timing > 0} {
        append text ", and $other_timing with another settling, which the tables leave out and Failed runs lists"
    }
    append text "."
    set rest [expr {$grid_runs - $scope_runs}]
    if {$rest > 0} {
        set parts {}
        if {[llength $missing]} {
            lappend parts "[spoken_list [lmap level $missing {level_key $level}]] dBm at those setups"
        }
        if {[llength $left_out]} {
            lappend parts "every level at [spoken_list $left_out]"
        }
        append text " The other $rest runs of the grid are not run ([join $parts {, and }]), about [format %.0f [expr {$cpu_hours / $standing * $rest}]] CPU-hours at the mean time of the runs that stand. $reason"
    }
    return $text
}

# the counts of scope_text from a record's own tables: a level row with figures stands, and each
# run with other timing is listed under Failed runs
proc record_counts {text grid scope} {
    set finished 0
    foreach line [split $text \n] {
        if {[regexp {^-?[0-9.]+\s+\|\s+-?[0-9]} $line]} {
            incr finished
        }
    }
    set other_timing [regexp -all -line {^\S+: run with other timing: } $text]
    if {![regexp -line {^Total ([0-9.]+) CPU-hours} $text -> cpu_hours]} {
        error "the record has no total of CPU-hours"
    }
    if {$finished + $other_timing == 0} {
        error "the record holds no run"
    }
    dict create grid_runs $grid scope_runs $scope finished $finished other_timing $other_timing cpu_hours $cpu_hours
}

# the record with its scope paragraph, or the partial-record line that stood in its place, replaced
proc restated {text paragraph} {
    set lines [split $text \n]
    set index [lsearch -regexp $lines {^(Scope: |Partial record: )}]
    if {$index < 0} {
        error "the record has no scope paragraph"
    }
    join [lreplace $lines $index $index $paragraph] \n
}

if {![info exists argv0] || [file normalize $argv0] ne [file normalize [info script]]} {
    return
}

cd $root

proc fail {message} {
    puts stderr "im3_sweep: $message"
    exit 1
}

set grid_count [expr {[llength $setups] * [llength $levels] * [dict size $decks] * [llength $steps_ps]}]
set scope_count [expr {[llength [concat {*}[dict values $scope]]] * [dict size $decks] * [llength $steps_ps]}]

if {$argv eq "--restate"} {
    if {[catch {
        set text [string trimright [slurp runs/im3_sweep.txt] \n]
        set counts [record_counts $text $grid_count $scope_count]
        set text [restated $text [scope_text $setups $levels $scope $counts $scope_reason]]
    } message]} {
        fail $message
    }
    set stream [open runs/im3_sweep.txt w]
    puts $stream $text
    close $stream
    puts "im3_sweep: scope of runs/im3_sweep.txt restated, [dict get $counts finished] runs with figures and [dict get $counts other_timing] with other timing"
    exit 0
}

set out build/records/im3_sweep
set keep 0
set record_only 0
set jobs_at_once 4
for {set index 0} {$index < [llength $argv]} {incr index} {
    switch -- [lindex $argv $index] {
        --out {
            set out [lindex $argv [incr index]]
        }
        --keep {
            set keep 1
        }
        --record-only {
            set keep 1
            set record_only 1
        }
        -j {
            set jobs_at_once [lindex $argv [incr index]]
        }
        default {
            fail "usage: tclsh scripts/im3_sweep.tcl \[--out DIR\] \[--keep\] \[--record-only\] \[-j N\]"
        }
    }
}
if {$out eq "" || ![string is integer -strict $jobs_at_once] || $jobs_at_once < 1} {
    fail "usage: tclsh scripts/im3_sweep.tcl \[--out DIR\] \[--keep\] \[--record-only\] \[-j N\]"
}

source [file join $root scripts corners.tcl]
set supplies [corner_supplies signoff/mixer.limits.toml]
foreach setup $setups {
    if {![dict exists $supplies [lindex $setup 1]]} {
        fail "signoff/mixer.limits.toml has no corner [lindex $setup 1]"
    }
}
# the benches' rule and timing, read once, so that every run of the sweep shares them
set rules {}
set timing {}
dict for {deck settings} $decks {
    if {[catch {
        dict set rules $deck [bench_variables [dict get $settings script] [dict get $settings space] \
            {first_dbm top_dbm bottom_dbm}]
        lassign [bench_variables [dict get $settings script] [dict get $settings space] \
            {t_settle t_window}] t_settle t_window
    } message]} {
        fail $message
    }
    if {![regexp {(?n)^\.options reltol=(\S+)\s*$} [slurp [dict get $settings deck]] -> reltol]} {
        fail "[dict get $settings deck] sets no reltol"
    }
    dict set timing $deck [dict create t_settle $t_settle t_window $t_window reltol $reltol]
}

# one run a level, deck, setup and step; the levels of the 5 dB grid through the first level go
# first, because the pair is picked from those
set first [lindex [dict get $rules chain] 0]
set grid {}
set between {}
foreach level $levels {
    set offset [expr {($level - $first) / 5.0}]
    if {abs($offset - round($offset)) < 1e-9} {
        lappend grid $level
    } else {
        lappend between $level
    }
}
set grid [lsort -command {apply {{a b} {
    global first
    set da [expr {abs($a - $first)}]
    set db [expr {abs($b - $first)}]
    expr {$da < $db ? -1 : $da > $db ? 1 : $a > $b ? -1 : 1}
}}} $grid]

set queue {}
foreach batch $batches {
    foreach level [concat $grid $between] {
        foreach name $batch {
            set setup [lsearch -inline -index 0 $setups $name]
            if {$setup eq ""} {
                fail "no setup $name"
            }
            lassign $setup name corner v_lo
            foreach deck [dict keys $decks] {
                foreach step $steps_ps {
                    set job ${deck}_${name}_${step}ps_[string map {- m . p} [level_key $level]]
                    lappend queue [dict create job $job deck $deck setup $name corner $corner \
                        v_lo $v_lo level $level step $step]
                }
            }
        }
    }
}
if {[llength $queue] != [llength $setups] * [llength $levels] * [dict size $decks] * [llength $steps_ps]} {
    fail "the batches do not hold every setup once"
}

proc run_folder {job} {
    global out decks
    set bench [dict get $decks [dict get $job deck] bench]
    set folders [glob -nocomplain -types d [file join $out [dict get $job job] run spec $bench *]]
    if {[llength $folders] != 1} {
        return ""
    }
    return [lindex $folders 0]
}

# results of one run: its bins, or the failure that signoff sim and the bench reported. The bench
# script reads its settling and window from the bench when it starts, so a run whose params differ
# from the sweep's, after the bench changed, counts as failed and is run again under --keep.
proc collect {job} {
    global out decks timing
    set base [file join $out [dict get $job job]]
    set result [dict create]
    if {[file exists [file join $base status.txt]]} {
        set result [slurp [file join $base status.txt]]
    }
    set folder [run_folder $job]
    if {$folder ne "" && [file exists [file join $folder bins.txt]]} {
        set deck [dict get $job deck]
        set wanted [dict create t_step [expr {[dict get $job step] * 1e-12}] \
            t_settle [dict get $timing $deck t_settle] t_window [dict get $timing $deck t_window]]
        set params [file join $folder [dict get $decks $deck params]]
        if {![file exists $params]} {
            dict set result failed "no [dict get $decks $deck params]"
        } elseif {[set differ [params_differ [run_params [slurp $params]] $wanted]] ne ""} {
            dict set result failed "run with other timing: $differ"
        } elseif {[catch {
            set parts [level_parts [string trim [slurp [file join $folder bins.txt]]]]
            dict set result parts $parts
            dict set result figures [level_figures $parts]
        } message]} {
            dict set result failed "bins.txt of the run does not read: $message"
        }
    } elseif {![dict exists $result failed]} {
        set reason "no bins.txt"
        if {$folder ne "" && [file exists [file join $folder command.log]]} {
            set lines [split [string trim [slurp [file join $folder command.log]]] \n]
            if {[llength $lines]} {
                append reason ", command.log ends: [lindex $lines end]"
            }
        }
        dict set result failed $reason
    }
    return $result
}

# pool of signoff sim runs, each one level with both signs, at most jobs_at_once at a time. signoff
# sim takes only a folder of its own for --out, so the times and status sit beside it.
set results [dict create]
set running 0
set waiting {}
set started [clock milliseconds]

proc launch {job} {
    global config out decks running
    set base [file join $out [dict get $job job]]
    file delete -force $base
    file mkdir $base
    set command [list signoff sim $config [dict get $decks [dict get $job deck] bench] \
        --corner [dict get $job corner] --at tone_dbm=[level_key [dict get $job level]] \
        --at step_ps=[dict get $job step] --at v_lo=[dict get $job v_lo] -j 1 --out [file join $base run]]
    set times [file join $base time.txt]
    set stream [open |[list /usr/bin/time -f "%e %U %S" -o $times {*}$command 2>@1] r]
    fconfigure $stream -blocking 0
    fileevent $stream readable [list drain $stream $job [clock milliseconds]]
    incr running
}

proc drain {stream job began} {
    global out running results
    set base [file join $out [dict get $job job]]
    append ::output($stream) [read $stream]
    if {![eof $stream]} {
        return
    }
    fconfigure $stream -blocking 1
    set status [catch {close $stream} message]
    set output $::output($stream)
    unset ::output($stream)
    set ended [clock milliseconds]
    set result [dict create wall_s [expr {($ended - $began) / 1000.0}] began_ms $began ended_ms $ended]
    if {![catch {slurp [file join $base time.txt]} times]
            && [regexp {(?n)^([0-9.]+) ([0-9.]+) ([0-9.]+)\s*$} $times -> wall user system]} {
        dict set result cpu_s [expr {$user + $system}]
    }
    foreach line [split $output \n] {
        if {[regexp {^Not a sign-off\. (.*); runs in } $line -> netlists]} {
            dict set result netlists $netlists
        }
    }
    set folder [run_folder $job]
    if {$folder eq "" || ![file exists [file join $folder bins.txt]]} {
        set lines [lmap line [split [string trim $output] \n] {
            if {[regexp {^(Not a sign-off|\s*$)} $line]} continue
            string trim $line
        }]
        dict set result failed [expr {[llength $lines] ? [join [lrange $lines end-2 end] { | }] : "signoff sim printed nothing (exit status $status)"}]
    }
    set stream [open [file join $base status.txt] w]
    puts $stream $result
    close $stream
    dict set results [dict get $job job] [collect $job]
    incr running -1
    puts "[dict get $job job]: [expr {[dict exists $result failed] ? "failed, [dict get $result failed]" : "done"}] in [format %.0f [dict get $result wall_s]] s"
    start_next

    # the record of the runs so far, which must not stop the pool
    if {[catch write_record message]} {
        puts "im3_sweep: partial record not written: $message"
    }
}

proc start_next {} {
    global waiting running jobs_at_once
    while {$running < $jobs_at_once && [llength $waiting]} {
        set job [lindex $waiting 0]
        set waiting [lrange $waiting 1 end]
        launch $job
    }
    if {$running == 0 && ![llength $waiting]} {
        set ::done 1
    }
}

# tables of the record

proc figure_cell {result side key} {
    if {![dict exists $result figures $side $key]} {
        return "-"
    }
    format %.2f [dict get $result figures $side $key]
}

proc job_of {deck setup step level} {
    global queue
    foreach job $queue {
        if {[dict get $job deck] eq $deck && [dict get $job setup] eq $setup
                && [dict get $job step] eq $step && abs([dict get $job level] - $level) < 1e-6} {
            return $job
        }
    }
    error "no run of $deck $setup $step ps at $level dBm"
}

# odd bins of every level that has them, keyed by level
proc measured {deck setup step} {
    global levels results
    set measured [dict create]
    foreach level $levels {
        set name [dict get [job_of $deck $setup $step $level] job]
        if {[dict exists $results $name parts]} {
            dict set measured $level [odd_bins [dict get $results $name parts]]
        }
    }
    return $measured
}

# every pair 5 dB apart that the sweep holds, keyed by its lower level
proc pairs {measured} {
    global levels span_db
    set pairs {}
    foreach low $levels {
        set high [expr {$low + $span_db}]
        if {[dict exists $measured $low] && [lsearch -real [dict keys $measured] $high] >= 0} {
            dict set pairs $low [pair_figures $measured $low $high]
        }
    }
    return $pairs
}

# the pair that the bench's rule picks from the sweep's levels, or the reason it picks none
proc chosen {deck measured} {
    global rules
    lassign [dict get $rules $deck] first top bottom
    if {[catch {measure::two_tone_levels [list sweep_level $measured] $first $top $bottom} result]} {
        regsub {^measure::\S+: } $result "" result
        return [dict create failed $result]
    }
    return $result
}

proc timing_words {deck} {
    global timing
    dict with timing $deck {
        format "%g ns settling, %g ns window, reltol %s" [expr {$t_settle * 1e9}] [expr {$t_window * 1e9}] $reltol
    }
}

proc write_record {} {
    global root out levels steps_ps setups decks results queue started span_db
    set count [llength $queue]
    set netlists {}
    foreach name [dict keys $results] {
        if {[dict exists $results $name netlists]} {
            dict set netlists [dict get $results $name netlists] 1
        }
    }
    set netlists [dict keys $netlists]
    if {$netlists eq {{Schematic of bias, if_ota}}} {
        set described "extracted rf_core beside the schematic bias and if_ota"
    } elseif {![llength $netlists]} {
        set described "netlists not yet reported by signoff sim"
    } else {
        set described "rf_core extracted, signoff sim reporting [join $netlists { and }]"
    }
    set lines [list "# generated by scripts/im3_sweep.tcl (make im3_sweep): $described, the two_tone deck of the chain and the model_core deck of the core fit at tone powers from [level_key [lindex $levels 0]] to [level_key [lindex $levels end]] dBm in 2.5 dB steps, time steps of [join $steps_ps { and }] ps"]
    set finished 0
    set other_timing 0
    set cpu 0.0
    dict for {name result} $results {
        if {[dict exists $result parts]} {
            incr finished
        } elseif {[dict exists $result failed] && [string match "run with other timing: *" [dict get $result failed]]} {
            incr other_timing
        } else {
            continue
        }
        if {[dict exists $result cpu_s]} {
            set cpu [expr {$cpu + [dict get $result cpu_s]}]
        }
    }
    if {$finished + $other_timing > 0} {
        lappend lines "" [scope_text $setups $levels $::scope [dict create grid_runs $count scope_runs $::scope_count \
            finished $finished other_timing $other_timing cpu_hours [expr {$cpu / 3600.0}]] $::scope_reason]
    }
    lappend lines "" "Each level is one run of the deck, normal and with the RF sign flipped, with the settling, window and reltol of its bench (chain: [timing_words chain]; core: [timing_words core]). Every corner runs at its own supply with ib_sel = 10. The odd part of a bin is half the difference of the two runs and the even part half their sum. The fundamental and IM3 are odd parts in dB against 1 V of v_if = v(if_p) - v(if_n) for the chain and 1 A of the drain-pin current i_pin for the core. IM3 and the even part at the IM3 bin are in dBc of the odd fundamental of the same side. The lower side is the fundamental at 20 MHz with IM3 at 10 MHz, the upper side 30 MHz with IM3 at 40 MHz. The step column of a coarser step is the magnitude of the change of the odd IM3 bin against the same level at [lindex $steps_ps 0] ps, in dBc, and a numerical floor that grows with the step squared gives about 3/4 of the coarser step's own floor there."
    lappend lines "" "Slopes and intercepts are those of measure::iip3 between two levels $span_db dB apart, the intercept taken at the lower level, and a pair holds where both sides keep the IM3 slope within 3 +/- 0.3 and the fundamental slope within 1 +/- 0.1. The chosen pair is the one that measure::two_tone_levels picks with the bench's own first level, top and bottom when it is given the sweep's bins, and its IIP3 is the lower of the two sides, as the benches take it."

    # summary
    set summary {}
    set verdicts {}
    set regions {}
    dict for {deck settings} $decks {
        foreach setup $setups {
            set name [lindex $setup 0]
            set picks {}
            foreach step $steps_ps {
                set measured [measured $deck $name $step]
                set pick [chosen $deck $measured]
                dict set picks $step $pick
                dict set regions $deck $name $step [list $measured [pairs $measured] $pick]
            }
            set reference [dict get $picks [lindex $steps_ps 0]]
            foreach step $steps_ps {
                set pick [dict get $picks $step]
                if {[dict exists $pick failed]} {
                    lappend summary [format "%-6s %-17s %-5s %s" $deck $name $step "no pair: [dict get $pick failed]"]
                    continue
                }
                lassign [dict get $pick levels] low high
                set sides [dict get $pick sides]
                set difference "-"
                if {$step ne [lindex $steps_ps 0] && ![dict exists $reference failed]} {
                    lassign [dict get $reference levels] reference_low reference_high
                    set pairs [lindex [dict get $regions $deck $name $step] 1]
                    if {[dict exists $pairs $reference_low]} {
                        set same [dict get $pairs $reference_low]
                        set difference [format %+.3f [expr {[pair_iip3 $same] - [pair_iip3 [dict get $reference sides]]}]]
                        dict set verdicts $deck $name [list $difference [pair_holds $same] \
                            [expr {[dict get $pick levels] eq [dict get $reference levels]}]]
                    }
                }
                set checks [lmap side {lower upper} {
                    expr {[dict get $sides $side check] eq "" ? "held" : "$side: [dict get $sides $side check]"}
                }]
                lappend summary [format "%-6s %-17s %-5s %-12s %-9s %-16s %-16s %-16s %-10s %s" $deck $name $step \
                    "[level_key $low]/[level_key $high]" [format %+.2f [dict get $pick iip3_dbm]] \
                    "[format %+.2f [dict get $sides lower iip3_dbm]] [format %+.2f [dict get $sides upper iip3_dbm]]" \
                    "[format %.3f [dict get $sides lower im3_slope]] [format %.3f [dict get $sides upper im3_slope]]" \
                    "[format %.4f [dict get $sides lower fund_slope]] [format %.4f [dict get $sides upper fund_slope]]" \
                    $difference [join [lsort -unique $checks] {; }]]
            }
        }
    }
    lappend lines "" "## Chosen pairs" ""
    lappend lines [format "%-6s %-17s %-5s %-12s %-9s %-16s %-16s %-16s %-10s %s" deck setup "ps" "pair dBm" "IIP3 dBm" \
        "IIP3 low/up" "IM3 slope l/u" "fund slope l/u" "vs 2.5 ps" "slope checks"]
    lappend lines {*}$summary
    lappend lines "" "The column vs 2.5 ps is the IIP3 of this step at the pair chosen at 2.5 ps, less the IIP3 of 2.5 ps there."

    # step verdict
    lappend lines "" "## Time step" ""
    dict for {deck settings} $decks {
        set worst ""
        set missing {}
        set outside {}
        foreach setup $setups {
            set name [lindex $setup 0]
            if {![dict exists $verdicts $deck $name]} {
                lappend missing $name
                continue
            }
            lassign [dict get $verdicts $deck $name] difference holds same
            if {$worst eq "" || abs($difference) > abs($worst)} {
                set worst $difference
            }
            if {abs($difference) > 0.2 || !$holds} {
                lappend outside "$name ($difference dB[expr {$holds ? "" : ", slopes out of band at 5 ps"}])"
            }
            if {!$same} {
                lappend outside "$name (5 ps picks another pair)"
            }
        }
        if {[llength $missing]} {
            lappend lines "$deck: not decided, no comparison at [join $missing {, }]."
        } elseif {[llength $outside]} {
            lappend lines "$deck: 5 ps does not hold every IIP3 within 0.2 dB of 2.5 ps, at [join $outside {, }]; the largest difference is $worst dB."
        } else {
            lappend lines "$deck: 5 ps holds every IIP3 within 0.2 dB of 2.5 ps at the same pair, the largest difference being $worst dB, with both slopes in band and the same pair picked at every setup."
        }
    }

    # floor fit
    lappend lines "" "## Floor under the IM3" ""
    lappend lines "The odd IM3 bin over its fundamental is fitted by least squares as c A^2 + f over the levels up to $::fit_top_dbm dBm, A being the amplitude of the incident wave, on each side. The fitted IIP3 is where |c| A^2 = 1, the floor |f| is in dBc, and the misfit is the worst difference in dB between a fitted and a measured IM3 bin."
    lappend lines "" [format "%-6s %-17s %-5s | %-9s %-9s %-7s | %-9s %-9s %-7s" deck setup ps "IIP3 dBm" "floor dBc" "misfit" "IIP3 dBm" "floor dBc" "misfit"]
    dict for {deck settings} $decks {
        foreach setup $setups {
            set name [lindex $setup 0]
            foreach step $steps_ps {
                set measured [lindex [dict get $regions $deck $name $step] 0]
                set cells {}
                foreach side {lower upper} {
                    if {[catch {floor_fit $measured $side $::fit_top_dbm} fit]} {
                        lappend cells - - -
                    } else {
                        lappend cells [format %+.2f [dict get $fit iip3_dbm]] [format %.1f [dict get $fit floor_dbc]] \
                            [format %.2f [dict get $fit misfit_db]]
                    }
                }
                lappend lines [format "%-6s %-17s %-5s | %-9s %-9s %-7s | %-9s %-9s %-7s" $deck $name $step {*}$cells]
            }
        }
    }

    # 3:1 region
    lappend lines "" "## Region of 3:1 slopes" ""
    dict for {deck settings} $decks {
        foreach setup $setups {
            set name [lindex $setup 0]
            foreach step $steps_ps {
                lassign [dict get $regions $deck $name $step] measured pairs pick
                set low ""
                if {![dict exists $pick failed]} {
                    set low [lindex [dict get $pick levels] 0]
                }
                set run [region $pairs $low]
                set label "$deck $name $step ps:"
                if {![llength $run]} {
                    lappend lines "$label no pair holds both slopes."
                    continue
                }
                set text "$label pairs from [level_key [lindex $run 0]]/[level_key [expr {[lindex $run 0] + $span_db}]] to [level_key [lindex $run end]]/[level_key [expr {[lindex $run end] + $span_db}]] dBm hold"
                set keys [dict keys $pairs]
                set below [lsearch -real $keys [lindex $run 0]]
                set above [lsearch -real $keys [lindex $run end]]
                if {$below > 0} {
                    set under [lindex $keys [expr {$below - 1}]]
                    set figures [dict get $pairs $under]
                    append text ", below them [level_key $under]/[level_key [expr {$under + $span_db}]] reads IM3 slopes [format %.2f [dict get $figures lower im3_slope]] and [format %.2f [dict get $figures upper im3_slope]] and fundamental slopes [format %.3f [dict get $figures lower fund_slope]] and [format %.3f [dict get $figures upper fund_slope]]"
                } else {
                    append text ", down to the lowest pair measured"
                }
                if {$above < [llength $keys] - 1} {
                    set over [lindex $keys [expr {$above + 1}]]
                    set figures [dict get $pairs $over]
                    append text ", above them [level_key $over]/[level_key [expr {$over + $span_db}]] reads IM3 slopes [format %.2f [dict get $figures lower im3_slope]] and [format %.2f [dict get $figures upper im3_slope]] and fundamental slopes [format %.3f [dict get $figures lower fund_slope]] and [format %.3f [dict get $figures upper fund_slope]]"
                } else {
                    append text ", up to the highest pair measured"
                }
                lappend lines "$text."
            }
        }
    }

    # per level and pair
    set failures {}
    dict for {deck settings} $decks {
        foreach setup $setups {
            lassign $setup name corner v_lo
            foreach step $steps_ps {
                lappend lines "" "## $deck, $name ($corner, vdd = [dict get $::supplies $corner] V, v_lo = $v_lo V), $step ps" ""
                lappend lines [format "%-7s | %-8s %-8s %-8s %-9s %-8s | %-8s %-8s %-8s %-9s %-8s" "dBm" \
                    "fund dB" "IM3 dB" "IM3 dBc" "even dBc" "step dBc" "fund dB" "IM3 dB" "IM3 dBc" "even dBc" "step dBc"]
                foreach level $levels {
                    set job [job_of $deck $name $step $level]
                    set result {}
                    if {[dict exists $results [dict get $job job]]} {
                        set result [dict get $results [dict get $job job]]
                    }
                    if {[dict exists $result failed]} {
                        lappend failures "[dict get $job job]: [dict get $result failed]"
                        lappend lines [format "%-7s | failed" [level_key $level]]
                        continue
                    }
                    if {![dict exists $result figures]} {
                        lappend lines [format "%-7s | not run" [level_key $level]]
                        continue
                    }
                    set change {}
                    set fine_job [dict get [job_of $deck $name [lindex $steps_ps 0] $level] job]
                    if {$step ne [lindex $steps_ps 0] && [dict exists $results $fine_job parts]} {
                        set change [step_change [dict get $result parts] [dict get $results $fine_job parts]]
                    }
                    set cells {}
                    foreach side {lower upper} {
                        foreach key {fund_db im3_db im3_dbc even_dbc} {
                            lappend cells [figure_cell $result $side $key]
                        }
                        if {[dict exists $change $side]} {
                            lappend cells [format %.2f [dict get $change $side]]
                        } else {
                            lappend cells -
                        }
                    }
                    lappend lines [format "%-7s | %-8s %-8s %-8s %-9s %-8s | %-8s %-8s %-8s %-9s %-8s" \
                        [level_key $level] {*}$cells]
                }
                set pairs [lindex [dict get $regions $deck $name $step] 1]
                lappend lines "" [format "%-13s | %-9s %-10s %-9s %-5s | %-9s %-10s %-9s %-5s" "pair dBm" \
                    "IM3 slope" "fund slope" "IIP3 dBm" "holds" "IM3 slope" "fund slope" "IIP3 dBm" "holds"]
                dict for {low figures} $pairs {
                    set cells {}
                    foreach side {lower upper} {
                        lappend cells [format %.3f [dict get $figures $side im3_slope]] \
                            [format %.4f [dict get $figures $side fund_slope]] \
                            [format %+.2f [dict get $figures $side iip3_dbm]] \
                            [expr {[dict get $figures $side check] eq "" ? "yes" : "no"}]
                    }
                    lappend lines [format "%-13s | %-9s %-10s %-9s %-5s | %-9s %-10s %-9s %-5s" \
                        "[level_key $low]/[level_key [expr {$low + $span_db}]]" {*}$cells]
                }
            }
        }
    }
    if {[llength $failures]} {
        lappend lines "" "## Failed runs" "" {*}$failures
    }

    # run times
    set totals {}
    foreach job $queue {
        set name [dict get $job job]
        if {![dict exists $results $name cpu_s]} {
            continue
        }
        set key "[dict get $job deck] [dict get $job step]"
        dict lappend totals $key [dict get $results $name cpu_s]
    }
    lappend lines "" "## Run times" ""
    lappend lines "CPU seconds of one run (both signs, with the extraction that signoff sim makes first), over the runs finished:"
    dict for {key times} $totals {
        set mean [expr {[tcl::mathop::+ {*}$times] / [llength $times]}]
        lappend lines [format "%-12s %3d runs, mean %4.0f s, from %4.0f to %4.0f s" "$key ps" [llength $times] $mean \
            [tcl::mathfunc::min {*}$times] [tcl::mathfunc::max {*}$times]]
    }
    set all [concat {*}[dict values $totals]]
    set began {}
    set ended {}
    dict for {name result} $results {
        if {[dict exists $result began_ms]} {
            lappend began [dict get $result began_ms]
            lappend ended [dict get $result ended_ms]
        }
    }
    if {[llength $all]} {
        lappend lines [format "Total %.1f CPU-hours, %.1f wall hours from the first run's start to the last one's end, with at most %d runs at a time." \
            [expr {[tcl::mathop::+ {*}$all] / 3600.0}] \
            [expr {([tcl::mathfunc::max {*}$ended] - [tcl::mathfunc::min {*}$began]) / 3.6e6}] $::jobs_at_once]
    }

    set stream [open [file join $root runs im3_sweep.txt] w]
    puts $stream [join $lines \n]
    close $stream
}

# earlier runs are reused only where asked for
set waiting {}
foreach job $queue {
    if {![in_scope $scope [dict get $job setup] [dict get $job level]]} {
        continue
    }
    set status [file join $out [dict get $job job] status.txt]
    set result {}
    if {$keep && [file exists $status]} {
        set result [collect $job]
    }
    if {[dict exists $result parts] || ($record_only && [file exists $status])} {
        dict set results [dict get $job job] $result
    } elseif {!$record_only} {
        lappend waiting $job
    }
}
if {!$keep} {
    file delete -force $out
}
file mkdir $out runs

if {[llength $waiting]} {
    puts "im3_sweep: [llength $waiting] runs, $jobs_at_once at a time, in $out"
    set done 0
    start_next
    vwait done
}
write_record
puts "im3_sweep: runs/im3_sweep.txt written, [dict size $results] of [llength $queue] runs, [format %.1f [expr {([clock milliseconds] - $started) / 60000.0}]] minutes"
