package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set pi [expr {acos(-1.0)}]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] aalder-posts-[pid]]
file delete -force $scratch
file mkdir $scratch

# synthetic run folders

proc folder {name} {
    global scratch
    set path [file join $scratch $name]
    file delete -force $path
    file mkdir $path
    return $path
}

# wrdata layout with wr_vecnames and wr_singlescale, fields of digits + 8 characters
proc write_table {path names rows {digits 12}} {
    set width [expr {$digits + 8}]
    set header [join [lmap name $names {format " %-*s" [expr {$width - 1}] $name}] ""]
    set pattern [string repeat "% .${digits}e " [llength $names]]
    set channel [open $path w]
    puts $channel $header
    foreach row $rows {
        puts $channel [format $pattern {*}$row]
    }
    close $channel
}

# ngspice writes .csparam values behind a scale column named yes
proc write_stimulus {path values} {
    write_table $path [list yes {*}[dict keys $values]] [list [list 1 {*}[dict values $values]]]
}

# if amplitude against a 20 mV source EMF, with lo feedthrough beside it
proc chain_run {name amplitude} {
    global pi
    set folder [folder $name]
    write_stimulus [file join $folder chain_stimulus.dat] {
        v_rf_emf 0.02 f_rf_hz 2.42e9 f_lo_hz 2.4e9 f_if_hz 2e7 t_from_s 1e-8 t_to_s 6e-8
    }
    set rows {}
    for {set k 0} {$k <= 2400} {incr k} {
        set t [expr {$k * 25e-12}]
        set lo [expr {cos(2 * $pi * 2.4e9 * $t)}]
        lappend rows [list $t [expr {0.9 + $amplitude * sin(2 * $pi * 2e7 * $t + 0.3) + 2e-3 * $lo}]]
    }
    write_table [file join $folder chain.dat] {time v_if} $rows
    return $folder
}

# options override the defaults below
proc oppoint_run {name args} {
    global pi
    set options [dict merge {
        offset 0.05 core_tail_ma 3 m1_vov_mv 60 m2_vov_mv 50 lo_dn 1.3 lo_dp 1.25
        core_tail_sat 0.2 lo_tail_sat 0.15 lo_tail_ma 6
    } $args]
    set folder [folder $name]
    write_stimulus [file join $folder oppoint_stimulus.dat] {
        v_rf_emf 0.02 f_rf_hz 2.42e9 f_lo_hz 2.4e9 f_if_hz 2e7 t_from_s 1e-8 t_to_s 6e-8
    }

    # ngspice puts the first vector of the op plot in front as its scale
    set quiescent {if_p 0.92}
    foreach key {core_tail_ma m1_vov_mv m2_vov_mv} {
        lappend quiescent $key [dict get $options $key]
    }
    lappend quiescent lo_tail_ma [dict get $options lo_tail_ma] core_tail_sat_mv 140 lo_tail_sat_mv 130 ota_tail_sat_mv 390 cmfb_tail_sat_mv 120
    lappend quiescent out_sink_sat_mv 210 out_drive_sat_mv 180 out_sink_ma 1.2 out_drive_ma 0.95 i_fb_ua 250
    write_table [file join $folder oppoint_op.dat] [dict keys $quiescent] [list [dict values $quiescent]]
    write_table [file join $folder oppoint_bias.dat] {if_p i_core_ref_ua i_lo_ref_ua v_g_v v_cm_lo_v v_ota_in_v r_in_ohm} \
        {{0.92 50 45 1.19 1.2 1.18 700}}

    # The pair current is a total carrying the rf tone, split by a share that the lo swings
    # by depth. The rf tone times the lo term puts 1e-4 * depth at the if, so steering reads
    # the depth and the smaller share bottoms out at 0.5 - depth - |offset|. Before the window
    # the lo steers harder, down to a share of 0.01, and every swing is deeper, which the
    # figures must leave out. The 25 ps grid meets the lo trough at 625 ps and every period after.
    set rows {}
    for {set k 0} {$k <= 2400} {incr k} {
        set t [expr {$k * 25e-12}]
        set lo [expr {cos(2 * $pi * 2.4e9 * $t)}]
        set early [expr {$k < 400}]
        set depth [expr {$early ? 0.44 : 0.4}]
        set swing [expr {$early ? 0.3 : 0.2}]
        set total [expr {3e-3 + 1e-4 * sin(2 * $pi * 2.42e9 * $t)}]
        set share [expr {0.5 + [dict get $options offset] + $depth * $lo}]
        set i_m1 [expr {$total * $share}]
        set i_m2 [expr {$total * (1 - $share)}]
        set i_coil [expr {$i_m1 + 2.5e-3 * cos(2 * $pi * 2.4e9 * $t + 0.6)}]
        set v_if [expr {0.9 + 0.02 * sin(2 * $pi * 2e7 * $t + 0.3) + 2e-3 * $lo}]
        set p_supply [expr {20 + 0.5 * sin(2 * $pi * 2e7 * $t) + ($early ? 5 : 0)}]
        set core_sat [expr {[dict get $options core_tail_sat] + 0.05 * $lo}]
        set lo_sat [expr {[dict get $options lo_tail_sat] - 0.03 * $lo + ($early ? -0.1 : 0)}]
        set lo_dn [expr {[dict get $options lo_dn] + $swing * $lo}]
        set lo_dp [expr {[dict get $options lo_dp] - $swing * $lo}]
        lappend rows [list $t $v_if $p_supply $i_m1 $i_m2 $i_coil $core_sat $lo_sat $lo_dn $lo_dp]
    }
    write_table [file join $folder oppoint.dat] \
        {time v_if p_supply_mw i_m1 i_m2 i_coil core_tail_sat lo_tail_sat lo_dn lo_dp} $rows
    return $folder
}

# conversion gains in dB at 5, 20, 40, 60 and 80 MHz
proc if_band_run {name gains} {
    global pi
    set folder [folder $name]
    set v_tone [expr {sqrt(8 * 50 * 1e-3 * 10 ** (-40 / 10.0))}]
    set freqs {5e6 2e7 4e7 6e7 8e7}
    write_stimulus [file join $folder if_band_stimulus.dat] [list \
        v_tone_emf $v_tone f_if1_hz 5e6 f_if2_hz 2e7 f_if3_hz 4e7 f_if4_hz 6e7 f_if5_hz 8e7 \
        t_from_s 5e-8 t_to_s 2.5e-7]

    set rows {}
    for {set k 0} {$k <= 1000} {incr k} {
        set t [expr {$k * 0.25e-9}]
        set v_if [expr {0.9 + 1e-4 * cos(2 * $pi * 1e7 * $t)}]
        foreach freq $freqs gain $gains phase {0.1 0.8 1.5 2.2 2.9} {
            set v_if [expr {$v_if + $v_tone / 2 * 10 ** ($gain / 20.0) * sin(2 * $pi * $freq * $t + $phase)}]
        }
        lappend rows [list $t $v_if]
    }
    write_table [file join $folder if_band.dat] {time v_if} $rows
    return $folder
}

# Each side is {iip3_dbm im3_slope fund_slope} at 0 dB gain, its lines drawn through reference dBm.
# levels maps each tone power to the name that its tables carry.
proc two_tone_run {name levels reference lower upper} {
    global pi
    set folder [folder $name]
    dict for {level level_name} $levels {
        foreach side {lower upper} figures [list $lower $upper] {
            lassign $figures iip3 im3_slope fund_slope
            set fund($side) [expr {10 ** (($reference + $fund_slope * ($level - $reference)) / 20.0)}]
            set im3($side) [expr {10 ** ((3 * $reference - 2 * $iip3 + $im3_slope * ($level - $reference)) / 20.0)}]
        }

        # odd-order products follow the rf sign; the even-order ones, f2 - f1 on the lower im3 at
        # 10 MHz and the second harmonic of 20 MHz on the upper one at 40 MHz, do not
        foreach run {normal flipped} sign {1 -1} {
            set rows {}
            for {set k 0} {$k <= 600} {incr k} {
                set t [expr {$k * 0.25e-9}]
                set odd [expr {$fund(lower) * sin(2 * $pi * 2e7 * $t + 0.2)
                    + $fund(upper) * sin(2 * $pi * 3e7 * $t + 0.5)
                    + $im3(lower) * sin(2 * $pi * 1e7 * $t + 1.1)
                    + $im3(upper) * sin(2 * $pi * 4e7 * $t - 0.4)}]
                set even [expr {0.9 + 1e-3 * sin(2 * $pi * 1e7 * $t + 2.0) + 1e-3 * cos(2 * $pi * 4e7 * $t + 0.7)
                    + 5e-4 * cos(2 * $pi * 5e7 * $t)}]
                lappend rows [list $t [expr {$sign * $odd + $even}]]
            }
            write_table [file join $folder two_tone_${level_name}_$run.dat] {time v_if} $rows
        }
    }
    return $folder
}

proc lo_leak_run {name {leak 0.01}} {
    global pi
    set folder [folder $name]
    write_stimulus [file join $folder lo_leak_stimulus.dat] {
        f_lo_hz 2.4e9 p_lo_dbm 3 t_from_s 2e-8 t_to_s 3e-8
    }
    set rows {}
    for {set k 0} {$k <= 1200} {incr k} {
        set t [expr {$k * 25e-12}]
        lappend rows [list $t [expr {1e-3 + $leak * cos(2 * $pi * 2.4e9 * $t + 0.8) + 3e-3 * cos(2 * $pi * 4.8e9 * $t)}]]
    }
    write_table [file join $folder lo_leak.dat] {time v(rf_in)} $rows
    return $folder
}

# lo amplitude at the port against 0 dBm available
proc core_leak_run {name amplitude} {
    global pi
    set folder [folder $name]
    write_stimulus [file join $folder core_leak_stimulus.dat] {
        f_lo_hz 2.4e9 p_lo_dbm 0 t_from_s 2e-8 t_to_s 3e-8
    }
    set rows {}
    for {set k 0} {$k <= 1200} {incr k} {
        set t [expr {$k * 25e-12}]
        lappend rows [list $t [expr {2e-4 + $amplitude * sin(2 * $pi * 2.4e9 * $t - 0.3) + 1e-3 * cos(2 * $pi * 4.8e9 * $t)}]]
    }
    write_table [file join $folder core_leak.dat] {time v(rf_in)} $rows
    return $folder
}

# gain / ((1 + jf/pole1) (1 + jf/pole2)) as {re im}
proc two_pole {gain pole1 pole2 f} {
    set x1 [expr {$f / $pole1}]
    set x2 [expr {$f / $pole2}]
    set denominator_re [expr {1.0 - $x1 * $x2}]
    set denominator_im [expr {$x1 + $x2}]
    set norm [expr {$denominator_re ** 2 + $denominator_im ** 2}]
    return [list [expr {$gain * $denominator_re / $norm}] [expr {-$gain * $denominator_im / $norm}]]
}

# each loop as {gain pole1 pole2}, on the deck's grid of 40 points a decade from 100 kHz
proc ota_loop_run {name dm cm} {
    set folder [folder $name]
    set rows {}
    for {set k 0} {$k <= 200} {incr k} {
        set f [expr {1e5 * 10 ** ($k / 40.0)}]
        lappend rows [list $f {*}[two_pole {*}$dm $f] {*}[two_pole {*}$cm $f]]
    }
    write_table [file join $folder ota_loop.dat] {frequency loop_dm loop_dm loop_cm loop_cm} $rows 8
    return $folder
}

# port impedances as {r x} at 2.40, 2.44 and 2.48 GHz
proc s11_run {name impedances} {
    global pi
    set folder [folder $name]
    write_stimulus [file join $folder s11_stimulus.dat] {
        f_rf1_hz 2.4e9 f_rf2_hz 2.44e9 f_rf3_hz 2.48e9 t_from_s 1e-8 t_to_s 6e-8
    }

    # the lo, 20 MHz below the rf, leaks out of the port into the 50 ohm source
    foreach run {1 2 3} freq {2.4e9 2.44e9 2.48e9} impedance $impedances {
        lassign $impedance r x
        set magnitude [expr {hypot($r, $x)}]
        set angle [expr {atan2($x, $r)}]
        set rows {}
        for {set k 0} {$k <= 2400} {incr k} {
            set t [expr {$k * 25e-12}]
            set lo [expr {cos(2 * $pi * ($freq - 2e7) * $t)}]
            set v [expr {0.01 * cos(2 * $pi * $freq * $t + 0.4) + 2e-3 * $lo}]
            set i [expr {0.01 / $magnitude * cos(2 * $pi * $freq * $t + 0.4 - $angle) - 2e-3 / 50 * $lo}]
            lappend rows [list $t $v $i]
        }
        write_table [file join $folder s11_$run.dat] {time v(rf_in) i_port} $rows
    }
    return $folder
}

proc bias_table {path rows} {
    write_table $path {time iref istart} $rows 8
}

# supply ramp into a settling reference; drift lifts the last 2 us by that fraction
proc bias_ramp {path stop step ramp final leak drift} {
    set rows {}
    for {set k 0} {$k <= round($stop / $step)} {incr k} {
        set t [expr {$k * $step}]
        set rise [expr {min(1.0, $t / $ramp) * (1 - exp(-$t / 3e-7))}]
        set late [expr {max(0.0, $t - ($stop - 2e-6)) / 2e-6}]
        lappend rows [list $t [expr {$final * $rise * (1 + $drift * $late)}] [expr {4e-5 * exp(-$t / 2e-7) + $leak}]]
    }
    bias_table $path $rows
}

# options override the defaults below; ramps maps each ramp to its final current
proc bias_start_run {name args} {
    set options [dict merge {
        forced 2e-5 forced_step 1e-8 zero 1e-12 zero_start 0
        ramps {10n 1.98e-5 1u 2.04e-5 100u 1.9e-5} leak 5e-9 drift {}
    } $args]
    set folder [folder $name]

    set rows {}
    set step [dict get $options forced_step]
    for {set k 0} {$k <= round(1e-5 / $step)} {incr k} {
        set t [expr {$k * $step}]
        lappend rows [list $t [expr {[dict get $options forced] * (1 + 0.05 * exp(-$t / 2e-7))}] 1e-11]
    }
    bias_table [file join $folder bias_start_forced.dat] $rows

    set rows {}
    for {set k 0} {$k <= 50} {incr k} {
        lappend rows [list [expr {[dict get $options zero_start] + $k * 4e-11}] [dict get $options zero] 0]
    }
    bias_table [file join $folder bias_start_zero.dat] $rows

    foreach {ramp seconds stop step} {10n 1e-8 10.01e-6 1e-8 1u 1e-6 11e-6 1e-8 100u 1e-4 110e-6 1e-7} {
        set drift [expr {[dict exists $options drift $ramp] ? [dict get $options drift $ramp] : 0}]
        bias_ramp [file join $folder bias_start_ramp_$ramp.dat] $stop $step $seconds \
            [dict get $options ramps $ramp] [dict get $options leak] $drift
    }
    return $folder
}

# damage to a written file

proc read_lines {path} {
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    return $lines
}

proc write_lines {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# a letter O in place of the third digit of a field, as in 1.5O0e-03
proc put_letter {path line field} {
    set lines [read_lines $path]
    set text [lindex $lines $line-1]
    set start [lindex [regexp -all -indices -inline {\S+} $text] $field 0]
    lset lines $line-1 [string replace $text $start+3 $start+3 O]
    write_lines $path $lines
}

proc drop_field {path line} {
    set lines [read_lines $path]
    lset lines $line-1 [regsub {\s+\S+\s*$} [lindex $lines $line-1] ""]
    write_lines $path $lines
}

# running a post script or a command bench

# exit status, printed figures as name value pairs, other lines, standard error
proc run_script {arguments} {
    global root scratch
    set errors [file join $scratch stderr.txt]
    set here [pwd]
    cd $root
    set channel [open |[list [info nameofexecutable] {*}$arguments 2> $errors] r]
    cd $here
    set output [read $channel]
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }

    set figures {}
    set notes {}
    foreach line [split [string trimright $output \n] \n] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$} $line -> name value]} {
            lappend figures $name $value
        } elseif {$line ne ""} {
            lappend notes $line
        }
    }
    set channel [open $errors r]
    set text [string trim [read $channel]]
    close $channel
    return [list $status $figures $notes $text]
}

proc post {bench folder} {
    global env
    set env(SIGNOFF_DIR) $folder
    set result [run_script [list [file join benches post $bench.tcl]]]
    unset env(SIGNOFF_DIR)
    return $result
}

# a command bench on the tables already in folder
proc from {bench folder} {
    run_script [list [file join benches $bench.tcl] --from $folder]
}

# a clean exit with the figures in order, expected as {figures tolerance ?notes?}
proc printed {expected actual} {
    lassign $expected figures tolerance notes
    lassign $actual status printed_figures printed_notes errors
    if {$status != 0 || $errors ne "" || [llength $figures] != [llength $printed_figures]} {
        return 0
    }
    foreach {name value} $figures {printed_name number} $printed_figures {
        if {$name ne $printed_name || [catch {expr {abs($number - $value) <= $tolerance}} ok] || !$ok} {
            return 0
        }
    }
    return [string match $notes [join $printed_notes \n]]
}
customMatch printed printed

# exit 1 with nothing on standard output, the first line of standard error matching a pattern
proc refused {pattern actual} {
    lassign $actual status figures notes errors
    expr {$status == 1 && ![llength $figures] && ![llength $notes]
        && [string match $pattern [lindex [split $errors \n] 0]]}
}
customMatch refused refused

# chain

test chain-1.1 {20 mV at the if against a 20 mV source EMF} -match printed -body {
    post chain [chain_run chain-1.1 0.02]
} -result {{cg_db 6.0206} 1e-4}

test chain-1.2 {half the if amplitude reads 6 dB lower} -match printed -body {
    post chain [chain_run chain-1.2 0.01]
} -result {{cg_db 0} 1e-4}

test chain-2.1 {missing transient file} -match refused -body {
    set folder [chain_run chain-2.1 0.02]
    file delete [file join $folder chain.dat]
    post chain $folder
} -result {measure::read_table: cannot read */chain.dat}

test chain-2.2 {letter in the if voltage} -match refused -body {
    set folder [chain_run chain-2.2 0.02]
    put_letter [file join $folder chain.dat] 1201 1
    post chain $folder
} -result {*/chain.dat line 1201 holds a non-numeric field*}

test chain-2.3 {short row in the transient file} -match refused -body {
    set folder [chain_run chain-2.3 0.02]
    drop_field [file join $folder chain.dat] 900
    post chain $folder
} -result {*/chain.dat line 900 has 1 fields, the first row 2*}

test chain-2.4 {letter in the source EMF} -match refused -body {
    set folder [chain_run chain-2.4 0.02]
    put_letter [file join $folder chain_stimulus.dat] 2 1
    post chain $folder
} -result {*/chain_stimulus.dat line 2 holds a non-numeric field*}

# operating point

set oppoint_names {cg_db supply_mw rf_ms steering zt_ohm lo_source_ma min_drain_ratio lo_drain_v lo_drain_min_v
    core_tail_ma lo_tail_ma eta pair_vov_mv core_tail_sat_mv lo_tail_sat_mv ota_tail_sat_mv cmfb_tail_sat_mv
    out_sink_sat_mv out_drive_sat_mv out_sink_ma out_drive_ma i_fb_ua i_core_ref_ua i_lo_ref_ua v_g_v v_cm_lo_v v_ota_in_v r_in_ohm core_tail_sat_min_mv lo_tail_sat_min_mv}

proc oppoint_figures {values} {
    global oppoint_names
    set figures {}
    foreach name $oppoint_names value $values {
        lappend figures $name $value
    }
    return $figures
}

test oppoint-1.1 {budget and margins, the smaller share, overdrive and drain on the second side} -match printed -body {
    post oppoint [oppoint_run oppoint-1.1]
} -result [list [oppoint_figures {6.0206 20 10 0.4 500 2.5 0.05 1.25 1.05 3 6 0.654498 50 140 130 390 120 210 180 1.2 0.95 250 50 45 1.19 1.2 1.18 700 150 120}] 1e-4]

test oppoint-1.2 {the same with every worse side on the first device} -match printed -body {
    post oppoint [oppoint_run oppoint-1.2 offset -0.05 m1_vov_mv 50 m2_vov_mv 60 lo_dn 1.25 lo_dp 1.3]
} -result [list [oppoint_figures {6.0206 20 10 0.4 500 2.5 0.05 1.25 1.05 3 6 0.654498 50 140 130 390 120 210 180 1.2 0.95 250 50 45 1.19 1.2 1.18 700 150 120}] 1e-4]

test oppoint-1.3 {negative margins and overdrive keep their sign} -match printed -body {
    post oppoint [oppoint_run oppoint-1.3 m1_vov_mv -5 core_tail_sat -0.02 lo_tail_sat -0.04]
} -result [list [oppoint_figures {6.0206 20 10 0.4 500 2.5 0.05 1.25 1.05 3 6 0.654498 -5 140 130 390 120 210 180 1.2 0.95 250 50 45 1.19 1.2 1.18 700 -70 -70}] 1e-4]

test oppoint-1.4 {eta falls as the LO tail rises} -match printed -body {
    post oppoint [oppoint_run oppoint-1.4 lo_tail_ma 10]
} -result [list [oppoint_figures {6.0206 20 10 0.4 500 2.5 0.05 1.25 1.05 3 10 0.392699 50 140 130 390 120 210 180 1.2 0.95 250 50 45 1.19 1.2 1.18 700 150 120}] 1e-4]

test oppoint-2.7 {no LO tail current} -match refused -body {
    post oppoint [oppoint_run oppoint-2.7 lo_tail_ma 0]
} -result {oppoint: LO tail current 0 mA, so eta has no meaning}

test oppoint-2.1 {quiescent tail current unlike the pair's current under the lo} -match refused -body {
    post oppoint [oppoint_run oppoint-2.1 core_tail_ma 2]
} -result {oppoint: quiescent core tail 2 mA against 3 mA in the pair under the lo}

test oppoint-2.2 {missing operating point file} -match refused -body {
    set folder [oppoint_run oppoint-2.2]
    file delete [file join $folder oppoint_op.dat]
    post oppoint $folder
} -result {measure::read_table: cannot read */oppoint_op.dat}

test oppoint-2.6 {missing bias file} -match refused -body {
    set folder [oppoint_run oppoint-2.6]
    file delete [file join $folder oppoint_bias.dat]
    post oppoint $folder
} -result {measure::read_table: cannot read */oppoint_bias.dat}

test oppoint-2.3 {letter in a tail margin} -match refused -body {
    set folder [oppoint_run oppoint-2.3]
    put_letter [file join $folder oppoint.dat] 1500 7
    post oppoint $folder
} -result {*/oppoint.dat line 1500 holds a non-numeric field*}

test oppoint-2.4 {short row in the transient file} -match refused -body {
    set folder [oppoint_run oppoint-2.4]
    drop_field [file join $folder oppoint.dat] 700
    post oppoint $folder
} -result {*/oppoint.dat line 700 has 9 fields, the first row 10*}

test oppoint-2.5 {letter in the pair overdrive} -match refused -body {
    set folder [oppoint_run oppoint-2.5]
    put_letter [file join $folder oppoint_op.dat] 2 3
    post oppoint $folder
} -result {*/oppoint_op.dat line 2 holds a non-numeric field*}

# if band

test if_band-1.1 {-3 dB point between the 40 and 60 MHz tones} -match printed -body {
    post if_band [if_band_run if_band-1.1 {12 11.8 10.5 8 6.5}]
} -result {{gain_5mhz_db 12 gain_20mhz_db 11.8 gain_40mhz_db 10.5 gain_60mhz_db 8 gain_80mhz_db 6.5 bw_mhz 52} 1e-4}

test if_band-1.2 {gain within 3 dB at every tone gives 80 MHz as a lower bound} -match printed -body {
    post if_band [if_band_run if_band-1.2 {12 11.6 11 10.2 9.4}]
} -result {{gain_5mhz_db 12 gain_20mhz_db 11.6 gain_40mhz_db 11 gain_60mhz_db 10.2 gain_80mhz_db 9.4 bw_mhz 80} 1e-4
    {note: every tone is within 3 dB, so bw_mhz is a lower bound}}

test if_band-2.1 {missing stimulus file} -match refused -body {
    set folder [if_band_run if_band-2.1 {12 11.8 10.5 8 6.5}]
    file delete [file join $folder if_band_stimulus.dat]
    post if_band $folder
} -result {measure::read_table: cannot read */if_band_stimulus.dat}

test if_band-2.2 {letter in the if voltage} -match refused -body {
    set folder [if_band_run if_band-2.2 {12 11.8 10.5 8 6.5}]
    put_letter [file join $folder if_band.dat] 600 1
    post if_band $folder
} -result {*/if_band.dat line 600 holds a non-numeric field*}

test if_band-2.3 {short row in the transient file} -match refused -body {
    set folder [if_band_run if_band-2.3 {12 11.8 10.5 8 6.5}]
    drop_field [file join $folder if_band.dat] 400
    post if_band $folder
} -result {*/if_band.dat line 400 has 1 fields, the first row 2*}

# two tone

# The first level is -15 dBm. An estimate of +3.75 dBm puts the pair at -20 and -15 dBm, +9 dBm
# at the top pair of -15 and -10 dBm, and -5 dBm at -30 and -25 dBm.
set pair_20 {-15 m15 -20 m20}
set pair_top {-15 m15 -10 m10}
set pair_30 {-15 m15 -30 m30 -25 m25}

test two_tone-1.1 {lower side worse} -match printed -body {
    from two_tone [two_tone_run two_tone-1.1 $pair_20 -20 {4 3.1 1} {7 2.9 0.96}]
} -result {{p_low_dbm -20 p_high_dbm -15 estimate_dbm 3.75 im3_slope 3.1 fund_slope 1
    im3_slope 2.9 fund_slope 0.96 iip3_dbm 4} 1e-4}

test two_tone-1.2 {upper side worse} -match printed -body {
    from two_tone [two_tone_run two_tone-1.2 $pair_20 -20 {7 2.9 0.96} {4 3.1 1}]
} -result {{p_low_dbm -20 p_high_dbm -15 estimate_dbm 3.75 im3_slope 2.9 fund_slope 0.96
    im3_slope 3.1 fund_slope 1 iip3_dbm 4} 1e-4}

test two_tone-1.3 {a high intercept takes the top pair and reuses the first level} -match printed -body {
    from two_tone [two_tone_run two_tone-1.3 $pair_top -15 {11 3 1} {9 3 1}]
} -result {{p_low_dbm -15 p_high_dbm -10 estimate_dbm 9 im3_slope 3 fund_slope 1
    im3_slope 3 fund_slope 1 iip3_dbm 9} 1e-4}

test two_tone-1.4 {a low intercept moves both levels under the first} -match printed -body {
    from two_tone [two_tone_run two_tone-1.4 $pair_30 -30 {-5 3 1} {-3 3 1}]
} -result {{p_low_dbm -30 p_high_dbm -25 estimate_dbm -5 im3_slope 3 fund_slope 1
    im3_slope 3 fund_slope 1 iip3_dbm -5} 1e-4}

test two_tone-1.5 {IM3 slope of 2 on one side withholds the intercept} -match printed -body {
    from two_tone [two_tone_run two_tone-1.5 $pair_20 -20 {4 3 1} {7 2 1}]
} -result {{p_low_dbm -20 p_high_dbm -15 estimate_dbm 4 im3_slope 3 fund_slope 1 im3_slope 2 fund_slope 1} 1e-4
    {note: iip3 withheld, upper side: im3_slope 2 is outside 3 +/- 0.3}}

test two_tone-1.6 {both sides out of their bands, each named} -match printed -body {
    from two_tone [two_tone_run two_tone-1.6 $pair_20 -20 {4 3 0.8} {7 3.5 1}]
} -result {{p_low_dbm -20 p_high_dbm -15 estimate_dbm 3.5 im3_slope 3 fund_slope 0.8 im3_slope 3.5 fund_slope 1} 1e-4
    {note: iip3 withheld, lower side: fund_slope 0.8 is outside 1 +/- 0.1; upper side: im3_slope 3.5 is outside 3 +/- 0.3}}

test two_tone-2.1 {missing flipped run at the lower level of the pair} -match refused -body {
    set folder [two_tone_run two_tone-2.1 $pair_30 -30 {-5 3 1} {-3 3 1}]
    file delete [file join $folder two_tone_m30_flipped.dat]
    from two_tone $folder
} -result {two_tone: measure::*: cannot read */two_tone_m30_flipped.dat}

test two_tone-2.2 {missing normal run at the top level} -match refused -body {
    set folder [two_tone_run two_tone-2.2 $pair_top -15 {11 3 1} {9 3 1}]
    file delete [file join $folder two_tone_m10_normal.dat]
    from two_tone $folder
} -result {two_tone: measure::*: cannot read */two_tone_m10_normal.dat}

test two_tone-2.3 {tables at the -30 dBm pair only, without the first level} -match refused -body {
    set folder [two_tone_run two_tone-2.3 {-30 m30 -25 m25} -30 {-5 3 1} {-3 3 1}]
    from two_tone $folder
} -result {two_tone: measure::*: cannot read */two_tone_m15_normal.dat}

test two_tone-2.4 {letter in the normal run at the lower level} -match refused -body {
    set folder [two_tone_run two_tone-2.4 $pair_20 -20 {4 3 1} {7 3 1}]
    put_letter [file join $folder two_tone_m20_normal.dat] 350 1
    from two_tone $folder
} -result {two_tone: */two_tone_m20_normal.dat line 350 holds a non-numeric field*}

test two_tone-2.5 {short row in the flipped run at the first level} -match refused -body {
    set folder [two_tone_run two_tone-2.5 $pair_20 -20 {4 3 1} {7 3 1}]
    drop_field [file join $folder two_tone_m15_flipped.dat] 500
    from two_tone $folder
} -result {two_tone: */two_tone_m15_flipped.dat line 500 has 1 fields, the first row 2*}

test two_tone-2.6 {no folder named} -match refused -body {
    run_script [list [file join benches two_tone.tcl] --from]
} -result {two_tone: usage: tclsh benches/two_tone.tcl *}

# lo leakage

test lo_leak-1.1 {10 mV of lo at the port against 3 dBm available} -match printed -body {
    post lo_leak [lo_leak_run lo_leak-1.1]
} -result {{leak_dbm -30 isolation_db 33} 1e-4}

test lo_leak-1.2 {a leak under the 1 uV floor reads as bounds at the floor, with a note} -match printed -body {
    post lo_leak [lo_leak_run lo_leak-1.2 1e-9]
} -result {{leak_dbm -110 isolation_db 113} 1e-4 {note: the lo bin at rf_in, 1e-09 V, lies under the simulator's floor of 1e-06 V (vntol), so leak_dbm is an upper and isolation_db a lower bound}}

test lo_leak-1.3 {a leak just above the floor reads as measured} -match printed -body {
    post lo_leak [lo_leak_run lo_leak-1.3 2e-6]
} -result {{leak_dbm -103.979 isolation_db 106.979} 1e-3}

test lo_leak-2.1 {missing transient file} -match refused -body {
    set folder [lo_leak_run lo_leak-2.1]
    file delete [file join $folder lo_leak.dat]
    post lo_leak $folder
} -result {measure::read_table: cannot read */lo_leak.dat}

test lo_leak-2.2 {letter in the port voltage} -match refused -body {
    set folder [lo_leak_run lo_leak-2.2]
    put_letter [file join $folder lo_leak.dat] 1000 1
    post lo_leak $folder
} -result {*/lo_leak.dat line 1000 holds a non-numeric field*}

test lo_leak-2.3 {short row in the transient file} -match refused -body {
    set folder [lo_leak_run lo_leak-2.3]
    drop_field [file join $folder lo_leak.dat] 1000
    post lo_leak $folder
} -result {*/lo_leak.dat line 1000 has 1 fields, the first row 2*}

# core leakage

test core_leak-1.1 {1 mV of lo at the port against 0 dBm available} -match printed -body {
    post core_leak [core_leak_run core_leak-1.1 1e-3]
} -result {{leak_dbm -50 isolation_db 50} 1e-4}

test core_leak-1.2 {twice the amplitude reads 6 dB less isolation} -match printed -body {
    post core_leak [core_leak_run core_leak-1.2 2e-3]
} -result {{leak_dbm -43.9794 isolation_db 43.9794} 1e-4}

test core_leak-2.1 {missing stimulus file} -match refused -body {
    set folder [core_leak_run core_leak-2.1 1e-3]
    file delete [file join $folder core_leak_stimulus.dat]
    post core_leak $folder
} -result {measure::read_table: cannot read */core_leak_stimulus.dat}

test core_leak-2.2 {letter in the port voltage} -match refused -body {
    set folder [core_leak_run core_leak-2.2 1e-3]
    put_letter [file join $folder core_leak.dat] 1000 1
    post core_leak $folder
} -result {*/core_leak.dat line 1000 holds a non-numeric field*}

test core_leak-2.3 {short row in the transient file} -match refused -body {
    set folder [core_leak_run core_leak-2.3 1e-3]
    drop_field [file join $folder core_leak.dat] 1000
    post core_leak $folder
} -result {*/core_leak.dat line 1000 has 1 fields, the first row 2*}

# ota loop

# the differential loop crosses at its 100 MHz pole, the common-mode loop at 10 MHz
set loop_dm [list [expr {sqrt(2) * hypot(1, 100)}] 1e6 1e8]
set loop_cm [list [expr {hypot(1, 20) * hypot(1, 0.5)}] 5e5 2e7]

test ota_loop-1.1 {two-pole loops of known margin} -match printed -body {
    post ota_loop [ota_loop_run ota_loop-1.1 $loop_dm $loop_cm]
} -result {{pm_dm_deg 45.5729 xover_dm_mhz 100 pm_cm_deg 66.2974 xover_cm_mhz 10} 1e-3}

test ota_loop-2.1 {missing AC file} -match refused -body {
    set folder [ota_loop_run ota_loop-2.1 $loop_dm $loop_cm]
    file delete [file join $folder ota_loop.dat]
    post ota_loop $folder
} -result {measure::read_table: cannot read */ota_loop.dat}

test ota_loop-2.2 {letter in the common-mode loop} -match refused -body {
    set folder [ota_loop_run ota_loop-2.2 $loop_dm $loop_cm]
    put_letter [file join $folder ota_loop.dat] 150 4
    post ota_loop $folder
} -result {*/ota_loop.dat line 150 holds a non-numeric field*}

test ota_loop-2.3 {short row in the AC file} -match refused -body {
    set folder [ota_loop_run ota_loop-2.3 $loop_dm $loop_cm]
    drop_field [file join $folder ota_loop.dat] 100
    post ota_loop $folder
} -result {*/ota_loop.dat line 100 has 4 fields, the first row 5*}

# s11

test s11-1.1 {worst match at 2.40 GHz} -match printed -body {
    post s11 [s11_run s11-1.1 {{50 50} {75 0} {25 0}}]
} -result {{s11_db -6.9897 s11_db -13.9794 s11_db -9.54243} 1e-4}

test s11-1.2 {worst match at 2.48 GHz} -match printed -body {
    post s11 [s11_run s11-1.2 {{25 0} {75 0} {50 50}}]
} -result {{s11_db -9.54243 s11_db -13.9794 s11_db -6.9897} 1e-4}

test s11-2.1 {missing run at 2.48 GHz} -match refused -body {
    set folder [s11_run s11-2.1 {{25 0} {75 0} {50 50}}]
    file delete [file join $folder s11_3.dat]
    post s11 $folder
} -result {measure::read_table: cannot read */s11_3.dat}

test s11-2.2 {letter in the port current at 2.44 GHz} -match refused -body {
    set folder [s11_run s11-2.2 {{25 0} {75 0} {50 50}}]
    put_letter [file join $folder s11_2.dat] 1500 2
    post s11 $folder
} -result {*/s11_2.dat line 1500 holds a non-numeric field*}

test s11-2.3 {short row in the run at 2.48 GHz} -match refused -body {
    set folder [s11_run s11-2.3 {{25 0} {75 0} {50 50}}]
    drop_field [file join $folder s11_3.dat] 1500
    post s11 $folder
} -result {*/s11_3.dat line 1500 has 2 fields, the first row 3*}

# bias start-up

test bias_start-1.1 {current ratios of the three ramps} -match printed -body {
    post bias_start [bias_start_run bias_start-1.1]
} -result {{current_ratio 0.99 current_ratio 1.02 current_ratio 0.95} 1e-6}

test bias_start-1.2 {current ratios with the lowest at the fastest ramp} -match printed -body {
    post bias_start [bias_start_run bias_start-1.2 ramps {10n 1.9e-5 1u 2.04e-5 100u 1.98e-5}]
} -result {{current_ratio 0.95 current_ratio 1.02 current_ratio 0.99} 1e-6}

test bias_start-2.1 {zero state carrying a twentieth of the forced current} -match printed -body {
    post bias_start [bias_start_run bias_start-2.1 zero 1e-6]
} -result {{} 0 {note: the forced run carries 2e-05 A against 1e-06 A in the zero state, so no current_ratio is printed}}

test bias_start-2.2 {reference that stays off after the 1 us ramp, its figure printed} -match printed -body {
    post bias_start [bias_start_run bias_start-2.2 ramps {10n 1.98e-5 1u 1e-13 100u 1.9e-5}]
} -result {{current_ratio 0.99 current_ratio 5e-9 current_ratio 0.95} 1e-6 {note: the reference stays in its zero state after the 1u ramp}}

test bias_start-2.4 {start-up device still on after a good start} -match printed -body {
    post bias_start [bias_start_run bias_start-2.4 leak 5e-7]
} -result {{} 0 {note: the start-up device carries * A against * A after the 10n ramp, so no current_ratio is printed}}

test bias_start-2.3 {reference still rising at the end of the 100 us ramp} -match printed -body {
    post bias_start [bias_start_run bias_start-2.3 drift {100u 0.01}]
} -result {{} 0 {note: the reference current of run ramp_100u still moves at * s, so no current_ratio is printed}}

test bias_start-1.3 {the same runs under bias_ramp's name} -match printed -body {
    set folder [bias_start_run bias_start-1.3]
    foreach file [glob -directory $folder bias_start_*.dat] {
        file rename $file [file join $folder [string map {bias_start_ bias_ramp_} [file tail $file]]]
    }
    set env(SIGNOFF_DIR) $folder
    set result [run_script [list [file join benches post bias_start.tcl] bias_ramp]]
    unset env(SIGNOFF_DIR)
    set result
} -result {{current_ratio 0.99 current_ratio 1.02 current_ratio 0.95} 1e-6}

test bias_start-3.5 {bias_ramp's name on a folder of bias_start runs} -match refused -body {
    set env(SIGNOFF_DIR) [bias_start_run bias_start-3.5]
    set result [run_script [list [file join benches post bias_start.tcl] bias_ramp]]
    unset env(SIGNOFF_DIR)
    set result
} -result {measure::read_table: cannot read */bias_ramp_*.dat}

test bias_start-3.1 {missing 1 us ramp} -match refused -body {
    set folder [bias_start_run bias_start-3.1]
    file delete [file join $folder bias_start_ramp_1u.dat]
    post bias_start $folder
} -result {measure::read_table: cannot read */bias_start_ramp_1u.dat}

test bias_start-3.2 {letter in the forced run} -match refused -body {
    set folder [bias_start_run bias_start-3.2]
    put_letter [file join $folder bias_start_forced.dat] 500 1
    post bias_start $folder
} -result {*/bias_start_forced.dat line 500 holds a non-numeric field*}

test bias_start-3.3 {short row in the 100 us ramp} -match refused -body {
    set folder [bias_start_run bias_start-3.3]
    drop_field [file join $folder bias_start_ramp_100u.dat] 800
    post bias_start $folder
} -result {*/bias_start_ramp_100u.dat line 800 has 2 fields, the first row 3*}

test bias_start-3.4 {zero-state run that does not start at 0 s} -match refused -body {
    post bias_start [bias_start_run bias_start-3.4 zero_start 1e-9]
} -result {bias_start: the zero-state run does not start at its operating point}

test bias_start-3.5 {forced run of nine samples} -match refused -body {
    post bias_start [bias_start_run bias_start-3.5 forced_step 1.25e-6]
} -result {bias_start: run forced holds only 9 samples}

test bias_start-3.6 {garbled 100 us ramp behind a 10 ns ramp that stays off} -match refused -body {
    set folder [bias_start_run bias_start-3.6 ramps {10n 1e-13 1u 2.04e-5 100u 1.9e-5}]
    put_letter [file join $folder bias_start_ramp_100u.dat] 800 1
    post bias_start $folder
} -result {*/bias_start_ramp_100u.dat line 800 holds a non-numeric field*}

file delete -force $scratch
cleanupTests
