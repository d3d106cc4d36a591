# usage: tclsh benches/model.tcl, from the project's root, with the SIGNOFF_ variables of a command bench

source [file join [pwd] benches command.tcl]
source [file join $command::root model model.tcl]

set folder [command::start model]

proc fail {message} {
    command::fail $message
}

namespace eval core {
    variable f_lo 2.4e9
    variable f_1 2.42e9
    variable f_2 2.43e9

    # levels on a 5 dB grid through the first one, never above top or under bottom
    variable first_dbm -15
    variable top_dbm -10
    variable bottom_dbm -45

    variable t_settle 20e-9
    variable t_window 100e-9
    variable t_step 2.5e-12
}

# the odd bins of the drain-pin current at one level
proc core::level {dbm} {
    variable f_lo
    variable f_1
    variable f_2
    variable t_settle
    variable t_window
    variable t_step
    set prefix model_core_[command::level_name $dbm]
    command::spice model_core {model_core_op.dat model_core_normal.dat model_core_flipped.dat} \
        [dict create p_tone_dbm $dbm t_step $t_step t_settle $t_settle t_window $t_window]
    foreach sign {normal flipped} {
        file rename -force [file join $command::folder model_core_$sign.dat] \
            [file join $command::folder ${prefix}_$sign.dat]
    }
    command::two_tone_bins $prefix i_pin [expr {$f_1 - $f_lo}] [expr {$f_2 - $f_lo}] \
        $t_settle [expr {$t_settle + $t_window}]
}

# cubic of each side at the lower level; the side of larger IM3 sets the figure and must hold
# both slope checks, while the other side may sit in a cancellation notch
proc two_tone_fit {result amplitude} {
    set low [dict get $result bins low]
    lassign [dict get $low lower] fund_1 im3_lower
    lassign [dict get $low upper] fund_2 im3_upper
    set fits [dict create \
        lower [measure::cubic $amplitude $fund_1 $fund_2 $im3_lower] \
        upper [measure::cubic $amplitude $fund_2 $fund_1 $im3_upper]]
    set size [measure::largest_magnitude [lmap side {lower upper} {dict get $fits $side c3_size}]]
    foreach side {lower upper} {
        if {[dict get $fits $side c3_size] == $size} {
            set check [dict get $result sides $side check]
            if {$check ne ""} {
                fail "$side side of the IM3 sets the fit and misses its check: $check"
            }
            return [dict create side $side fit [dict get $fits $side] gain [dict get $fits lower gain]]
        }
    }
}

# the configured netlists and the project's SPICE levels
command::cells model_cells {spice/passives.spice spice/if_feedback.spice}

# rf_core: g_c and a3 against the incident wave, from levels that follow its own intercept
if {[catch {measure::two_tone_levels core::level $core::first_dbm $core::top_dbm $core::bottom_dbm} levels]} {
    fail "model_core: $levels"
}
lassign [dict get $levels levels] p_low p_high
set core [two_tone_fit $levels [model::Amplitude $p_low]]
set g_c [dict get $core gain]
set im3_mhz [expr {[dict get $core side] eq "lower" ? 10 : 40}]
if {[dict get $core fit sign] == 0} {
    fail "model_core: IM3 at $im3_mhz MHz lies [format %.1f [dict get $core fit phase_deg]] deg from its fundamentals' phase, so the sign of a3 is undecided"
}
set a3 [expr {[dict get $core fit sign] * [dict get $core fit c3_size]}]

# the LO leak is even in the rf, so the sum of the two signs keeps it
set prefix model_core_[command::level_name $p_low]
set t_to [expr {$core::t_settle + $core::t_window}]
set leak [measure::flip_combine [command::bin ${prefix}_normal.dat v_rf $core::f_lo $core::t_settle $t_to] \
    [measure::scale [command::bin ${prefix}_flipped.dat v_rf $core::f_lo $core::t_settle $t_to] -1]]
set isolation_db [measure::isolation_db [measure::magnitude $leak] 50 0]

# IF amplifier: Z_T and f_p from the pin current, b3 from two tones at IF
command::write [file join $folder model_pins.spice] [format ".param v_pin_p=%.9g v_pin_n=%.9g\n" \
    [command::first model_core_op.dat v_pin_p] [command::first model_core_op.dat v_pin_n]]
command::spice model_if {model_if_stimulus.dat model_if_ac.dat model_if_low_normal.dat model_if_low_flipped.dat
    model_if_high_normal.dat model_if_high_flipped.dat}
foreach name {f_a_hz f_b_hz i_low_a i_high_a t_from_s t_to_s} {
    set $name [command::first model_if_stimulus.dat $name]
}
set ac [command::table model_if_ac.dat]
set pole [measure::pole [measure::column $ac frequency] [measure::column $ac real(z_t)] \
    [measure::column $ac imag(z_t)]]

# both levels of the amplifier's own fit, named by the tone current in dB against 1 A
set amplifier_levels [dict create sides {} bins {}]
foreach level {low high} current [list $i_low_a $i_high_a] {
    set bins [command::two_tone_bins model_if_$level v_if $f_a_hz $f_b_hz $t_from_s $t_to_s]
    dict set amplifier_levels bins $level $bins
}
foreach side {lower upper} {
    set arguments {}
    foreach level {low high} current [list $i_low_a $i_high_a] {
        lappend arguments [expr {20 * log10($current)}] \
            {*}[lmap z [dict get $amplifier_levels bins $level $side] {measure::magnitude $z}]
    }
    set figures [measure::iip3 {*}$arguments]
    dict set figures check [expr {[catch {measure::iip3_checked {*}$arguments} message] ? $message : ""}]
    dict set amplifier_levels sides $side $figures
}
set amplifier [two_tone_fit $amplifier_levels $i_low_a]

# The loop's memory can turn the amplifier's IM3 near quadrature to its fundamentals. Its sign
# is then taken as that of a3, so that the two terms add, which is the pessimistic choice.
set b3 [expr {[dict get $amplifier fit c3_size] / [dict get $amplifier gain] ** 2}]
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
measure::report core_p_low_dbm $p_low
measure::report core_p_high_dbm $p_high
foreach side {lower upper} {
    measure::report core_im3_slope_$side [dict get $levels sides $side im3_slope]
    measure::report core_fund_slope_$side [dict get $levels sides $side fund_slope]
}
measure::report core_im3_mhz $im3_mhz
foreach side {lower upper} {
    measure::report if_im3_slope_$side [dict get $amplifier_levels sides $side im3_slope]
}
foreach name {im3_slope_lower im3_slope_upper} {
    if {[dict exists $result $name]} {
        measure::report model_$name [dict get $result $name]
    }
}
measure::report cg_db [dict get $result cg_db]
measure::report iip3_dbm [dict get $result iip3_dbm]
