# usage: tclsh benches/model.tcl, from the project's root, with the SIGNOFF_ variables of a command bench

set root [pwd]
source [file join $root measure measure.tcl]
source [file join $root model model.tcl]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

# SPICE_USERINIT_DIR holds the sign-off's .spiceinit (compatibility mode, one thread), so the run
# folder must not hold one of its own
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SPICE_USERINIT_DIR} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set folder $env(SIGNOFF_DIR)
if {![file readable [file join $env(SPICE_USERINIT_DIR) .spiceinit]]} {
    fail "no .spiceinit in $env(SPICE_USERINIT_DIR)"
}
file delete [file join $folder .spiceinit]
foreach path [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}

proc write {path text} {
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
}

proc first {table name} {
    lindex [measure::column $table $name] 0
}

# one deck of benches/ in the run folder, one thread
# ngspice ends 0 after most errors, so its log and the tables it must write decide.
proc spice {deck outputs} {
    global root folder
    file copy -force [file join $root benches $deck.sp] [file join $folder $deck.sp]
    foreach output $outputs {
        file delete [file join $folder $output]
    }
    set status [catch {exec sh -c "cd '$folder' && ngspice -b $deck.sp -o $deck.log" 2>@1} message]
    set stream [open [file join $folder $deck.log]]
    set log [read $stream]
    close $stream
    if {$status} {
        fail "$deck: ngspice failed: $message"
    }
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*(error|fatal)\M|doAnalyses|simulation\(s\) aborted|timestep too small} $line]} {
            fail "$deck: $line"
        }
    }
    foreach output $outputs {
        if {![file exists [file join $folder $output]]} {
            fail "$deck wrote no $output"
        }
    }
}

# each table is read once, because every bin of a run comes from the same file
proc table {path} {
    global tables
    if {![info exists tables($path)]} {
        set tables($path) [measure::read_table $path]
    }
    return $tables($path)
}

# odd-order part of one bin: half the difference of the normal and flipped runs
proc odd_bin {prefix level column freq} {
    global folder t_from t_to
    foreach sign {normal flipped} {
        set data [table [file join $folder ${prefix}_${level}_$sign.dat]]
        set bin($sign) [measure::bin [measure::column $data time] [measure::column $data $column] $freq $t_from $t_to]
    }
    measure::flip_combine $bin(normal) $bin(flipped)
}

# cubic of each side at the lower level; the side of larger IM3 sets the figure and must hold
# both slope checks, while the other side may sit in a cancellation notch
proc two_tone_fit {prefix column levels amplitude fund_1 fund_2} {
    set im3_lower [expr {2 * $fund_1 - $fund_2}]
    set im3_upper [expr {2 * $fund_2 - $fund_1}]
    foreach level {low high} {
        foreach freq [list $fund_1 $fund_2 $im3_lower $im3_upper] {
            dict set bins $level $freq [odd_bin $prefix $level $column $freq]
        }
    }
    set sides {}
    foreach {fund_a fund_b im3} [list $fund_1 $fund_2 $im3_lower $fund_2 $fund_1 $im3_upper] {
        set arguments {}
        foreach level {low high} dbm $levels {
            lappend arguments $dbm [measure::magnitude [dict get $bins $level $fund_a]] \
                [measure::magnitude [dict get $bins $level $im3]]
        }
        set side [measure::iip3 {*}$arguments]
        dict set side arguments $arguments
        dict set side im3_mhz [expr {$im3 / 1e6}]
        dict set side fit [measure::cubic $amplitude \
            [dict get $bins low $fund_a] [dict get $bins low $fund_b] [dict get $bins low $im3]]
        lappend sides $side
    }
    set size [measure::largest_magnitude [lmap side $sides {dict get $side fit c3_size}]]
    foreach side $sides {
        if {[dict get $side fit c3_size] == $size} {
            if {[catch {measure::iip3_checked {*}[dict get $side arguments]} message]} {
                fail "$prefix: IM3 at [dict get $side im3_mhz] MHz: $message"
            }
            return [dict create sides $sides fit [dict get $side fit] im3_mhz [dict get $side im3_mhz]]
        }
    }
}

# project's spice files and the configured netlists
write [file join $folder model_cells.spice] [join [list \
    ".include $env(SIGNOFF_HEADER)" \
    ".include $env(SIGNOFF_NETLIST)" \
    ".include [file join $root spice passives.spice]" \
    ".include [file join $root spice if_feedback.spice]" ""] \n]

# rf_core: g_c and a3 against the incident wave, and the LO leak at rf_in
spice model_core {model_core_stimulus.dat model_core_op.dat model_core_low_normal.dat
    model_core_low_flipped.dat model_core_high_normal.dat model_core_high_flipped.dat}
set stimulus [measure::read_table [file join $folder model_core_stimulus.dat]]
foreach name {f_lo_hz f_1_hz f_2_hz p_low p_high t_from_s t_to_s} {
    set $name [first $stimulus $name]
}
set t_from $t_from_s
set t_to $t_to_s
set amplitudes [lmap dbm [list $p_low $p_high] {expr {sqrt(2 * 50 * 1e-3 * 10 ** ($dbm / 10.0))}}]
set core [two_tone_fit model_core i_pin [list $p_low $p_high] [lindex $amplitudes 0] \
    [expr {$f_1_hz - $f_lo_hz}] [expr {$f_2_hz - $f_lo_hz}]]
set g_c [dict get [lindex [dict get $core sides] 0] fit gain]
if {[dict get $core fit sign] == 0} {
    fail "model_core: IM3 at [dict get $core im3_mhz] MHz lies [format %.1f [dict get $core fit phase_deg]] deg from its fundamentals' phase, so the sign of a3 is undecided"
}
set a3 [expr {[dict get $core fit sign] * [dict get $core fit c3_size]}]

# the LO leak is even in the rf, so the sum of the two signs keeps it
foreach sign {normal flipped} {
    set data [table [file join $folder model_core_low_$sign.dat]]
    set leak_bin($sign) [measure::bin [measure::column $data time] [measure::column $data v_rf] $f_lo_hz $t_from $t_to]
}
set leak [measure::flip_combine $leak_bin(normal) [measure::scale $leak_bin(flipped) -1]]
set isolation_db [measure::isolation_db [measure::magnitude $leak] 50 0]

# IF amplifier: Z_T and f_p from the pin current, b3 from two tones at IF
set op [measure::read_table [file join $folder model_core_op.dat]]
write [file join $folder model_pins.spice] [format ".param v_pin_p=%.9g v_pin_n=%.9g\n" \
    [first $op v_pin_p] [first $op v_pin_n]]
spice model_if {model_if_stimulus.dat model_if_ac.dat model_if_low_normal.dat model_if_low_flipped.dat
    model_if_high_normal.dat model_if_high_flipped.dat}
set stimulus [measure::read_table [file join $folder model_if_stimulus.dat]]
foreach name {f_a_hz f_b_hz i_low_a i_high_a t_from_s t_to_s} {
    set $name [first $stimulus $name]
}
set t_from $t_from_s
set t_to $t_to_s
set ac [measure::read_table [file join $folder model_if_ac.dat]]
set pole [measure::pole [measure::column $ac frequency] [measure::column $ac real(z_t)] \
    [measure::column $ac imag(z_t)]]
set levels [lmap current [list $i_low_a $i_high_a] {expr {20 * log10($current)}}]
set amplifier [two_tone_fit model_if v_if $levels $i_low_a $f_a_hz $f_b_hz]
# The loop's memory can turn the amplifier's IM3 near quadrature to its fundamentals. Its sign
# is then taken as that of a3, so that the two terms add, which is the pessimistic choice.
set b3 [expr {[dict get $amplifier fit c3_size] / [dict get $amplifier fit gain] ** 2}]
if {[dict get $amplifier fit sign] != 0} {
    set b3 [expr {[dict get $amplifier fit sign] * $b3}]
} elseif {$a3 < 0} {
    set b3 [expr {-$b3}]
}

# the model at the specification's tones
set params [dict create g_c $g_c a3 $a3 z_t [dict get $pole z_t] f_p [dict get $pole f_p] \
    b3 $b3 isolation_db $isolation_db]
set params_path [file join $folder model.params]
if {[catch {
    model::write_params $params_path $params
    set result [model::measure $params_path [file join $folder icarus]]
} message]} {
    fail $message
}

measure::report g_c_ms [expr {1e3 * $g_c}]
measure::report a3 $a3
measure::report core_iip3_dbm [expr {10 * log10(4.0 / (3 * abs($a3)) / (2 * 50) / 1e-3)}]
measure::report z_t_ohm [dict get $pole z_t]
measure::report f_p_mhz [expr {[dict get $pole f_p] / 1e6}]
measure::report b3 $b3
measure::report b3_phase_deg [dict get $amplifier fit phase_deg]
measure::report a3_phase_deg [dict get $core fit phase_deg]
measure::report isolation_db $isolation_db
foreach side [dict get $core sides] name {lower upper} {
    measure::report core_im3_slope_$name [dict get $side im3_slope]
    measure::report core_fund_slope_$name [dict get $side fund_slope]
}
measure::report core_im3_mhz [dict get $core im3_mhz]
foreach side [dict get $amplifier sides] name {lower upper} {
    measure::report if_im3_slope_$name [dict get $side im3_slope]
}
foreach name {im3_slope_lower im3_slope_upper} {
    if {[dict exists $result $name]} {
        measure::report model_$name [dict get $result $name]
    }
}
measure::report cg_db [dict get $result cg_db]
measure::report iip3_dbm [dict get $result iip3_dbm]
