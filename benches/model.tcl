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

    # Levels 5 dB apart on a 2.5 dB grid through the first one, never above top or under bottom.
    # The core's floor lies near -77 dBc at 5 ps, so on a 5 dB grid a pair whose lower level sits
    # 28 dB under the intercept read 0.4 dB high at ss_cold, and 4 ps with the finer grid holds it
    # within 0.11 dB of 2.5 ps. The first level is the lower one of the top pair, so that every
    # core above +5.5 dBm reuses it and none runs three levels.
    variable first_dbm -17.5
    variable top_dbm -12.5
    variable bottom_dbm -45
    variable grid_db 2.5

    variable t_settle 20e-9
    variable t_window 100e-9
    variable t_step 4e-12
}

namespace eval amplifier {
    variable f_a 20e6
    variable f_b 30e6

    # Output levels in dB against 1 V peak a tone, the same whatever the gain. The chain's output
    # at the core fit's levels lies from -17 to -8 dBV across the corners, but at -10 dBV the
    # amplifier's fifth-order term bends the IM3 slope to 3.25 at ss_cold, so the top is -15 dBV.
    variable first_dbv -15
    variable top_dbv -15
    variable bottom_dbv -45

    variable t_window 100e-9
    variable t_step 50e-12
    variable least_settle 50e-9

    # set from the ac run
    variable z_drive
    variable t_settle

    # largest change of a bin between the two windows of any level
    variable settling 0.0
}

namespace eval band {
    variable f_lo 2.4e9

    # if_band's tones less 5 MHz, whose period would quadruple the window
    variable tones {20e6 40e6 60e6 80e6}
    variable p_tone_dbm -40
    variable t_settle 10e-9
    variable t_window 50e-9
    variable t_step 10e-12

    # largest misfit of one pole before a second is fitted
    variable tolerance_db 0.2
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
    command::level_run model_core $prefix {model_core_op.dat model_core_normal.dat model_core_flipped.dat} \
        [dict create p_tone_dbm $dbm t_step $t_step t_settle $t_settle t_window $t_window]
    command::two_tone_bins $prefix i_pin [expr {$f_1 - $f_lo}] [expr {$f_2 - $f_lo}] \
        $t_settle [expr {$t_settle + $t_window}]
}

proc amplifier::params {analysis_ac i_tone t_settle} {
    variable t_window
    variable t_step
    dict create analysis_ac $analysis_ac i_tone $i_tone t_settle $t_settle t_window $t_window t_step $t_step
}

# twenty time constants of the drive's -3 dB point, rounded up to whole 10 ns
proc amplifier::settle {f_drive} {
    variable least_settle
    set span [expr {max($least_settle, 20.0 / (2.0 * acos(-1.0) * $f_drive))}]
    expr {10e-9 * ceil($span / 10e-9 - 1e-6)}
}

# magnitude of a transimpedance of the ac run at one of its tones
proc amplifier::transimpedance {table freq name} {
    foreach f [measure::column $table frequency] re [measure::column $table real($name)] \
            im [measure::column $table imag($name)] {
        if {abs($f - $freq) <= 1e-6 * $freq} {
            return [expr {hypot($re, $im)}]
        }
    }
    fail "model_if: no $name at [expr {$freq / 1e6}] MHz in the ac run"
}

proc amplifier::current {dbv} {
    variable z_drive
    expr {10 ** ($dbv / 20.0) / $z_drive}
}

# The odd bins of the later of two windows at one output level. The earlier window must agree
# with it within 1 % of the larger IM3 bin, which shows that the amplifier's slowest time
# constant has died away before the later one opens.
proc amplifier::level {dbv} {
    variable f_a
    variable f_b
    variable t_settle
    variable t_window
    variable settling
    set prefix model_if_[command::level_name $dbv]
    command::spice model_if {model_if_normal.dat model_if_flipped.dat} [params 0 [current $dbv] $t_settle]
    foreach sign {normal flipped} {
        file rename -force [file join $command::folder model_if_$sign.dat] \
            [file join $command::folder ${prefix}_$sign.dat]
    }
    set t_1 [expr {$t_settle + $t_window}]
    set early [command::two_tone_bins $prefix v_if $f_a $f_b $t_settle $t_1]
    set late [command::two_tone_bins $prefix v_if $f_a $f_b $t_1 [expr {$t_1 + $t_window}]]
    set change [measure::settling $early $late]
    set settling [expr {max($settling, $change)}]
    if {$change > 0.01} {
        fail "model_if: at $dbv dBV a bin moves by [format %.3g $change] of the IM3 between the windows, so the amplifier has not settled in [format %.3g $t_settle] s"
    }
    return $late
}

proc band::params {} {
    variable tones
    variable p_tone_dbm
    variable t_settle
    variable t_window
    variable t_step
    set params [dict create p_tone_dbm $p_tone_dbm t_step $t_step t_settle $t_settle t_window $t_window]
    set index 0
    foreach freq $tones {
        dict set params f_if[incr index] $freq
    }
    return $params
}

# pin current over the incident wave at one tone
proc band::g_c {freq} {
    variable p_tone_dbm
    variable t_settle
    variable t_window
    set bin [command::bin model_band.dat i_pin $freq $t_settle [expr {$t_settle + $t_window}]]
    expr {[measure::magnitude $bin] / [model::Amplitude $p_tone_dbm]}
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
command::cells model_cells {spice/passives.spice}
command::write [file join $folder core_fit.spice] \
    ".include [file join $command::root benches core_fit.spice]\n"

# rf_core: g_c and a3 against the incident wave, from levels that follow its own intercept
if {[catch {measure::two_tone_levels core::level $core::first_dbm $core::top_dbm $core::bottom_dbm \
        $core::grid_db} levels]} {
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

# IF amplifier: the transimpedance from the ac run, b3 from two tones at IF whose output levels
# follow the amplifier's own intercept and whose drive follows its gain
command::write [file join $folder model_pins.spice] [format ".param v_pin_p=%.9g v_pin_n=%.9g\n" \
    [command::first model_core_op.dat v_pin_p] [command::first model_core_op.dat v_pin_n]]
command::spice model_if {model_if_ac.dat model_if_tones.dat} [amplifier::params 1 0 $amplifier::least_settle]
set ac [command::table model_if_ac.dat]
set drive [measure::pole [measure::column $ac frequency] [measure::column $ac real(z_drive)] \
    [measure::column $ac imag(z_drive)]]
set amplifier::t_settle [amplifier::settle [dict get $drive f_p]]
set tones [command::table model_if_tones.dat]
set amplifier::z_drive [amplifier::transimpedance $tones $amplifier::f_a z_drive]

if {[catch {measure::two_tone_levels amplifier::level $amplifier::first_dbv $amplifier::top_dbv \
        $amplifier::bottom_dbv} amplifier_levels]} {
    fail "model_if: $amplifier_levels"
}
lassign [dict get $amplifier_levels levels] if_low if_high
set amplifier [two_tone_fit $amplifier_levels [amplifier::current $if_low]]

# b3 is referred to the output, so it is the fit's c3 over the square of the fit's own gain. The
# loop's memory can turn the amplifier's IM3 near quadrature to its fundamentals. Its sign is then
# taken as that of a3, so that the two terms add, which is the pessimistic choice.
set b3 [expr {[dict get $amplifier fit c3_size] / [dict get $amplifier fit gain] ** 2}]
if {[dict get $amplifier fit sign] != 0} {
    set b3 [expr {[dict get $amplifier fit sign] * $b3}]
} elseif {$a3 < 0} {
    set b3 [expr {-$b3}]
}

# conversion poles from g_c across the band and the amplifier's transimpedance at the same tones,
# with g_c taken over its value at the core fit's own tone
command::spice model_band model_band.dat [band::params]
set f_fit [expr {$core::f_1 - $core::f_lo}]
set g_band [lmap freq $band::tones {band::g_c $freq}]
set z_band [lmap freq $band::tones {amplifier::transimpedance $tones $freq z_t}]
if {[catch {measure::band_response $band::tones $z_band $g_band $f_fit} response]} {
    fail "model_band: $response"
}

# one pole where it fits, else the pair where it fits better; a response already past its first
# pole at 20 MHz has no one-pole fit at all
set one_failed [catch {measure::pole_fit $band::tones $response} one]
set pair_failed [catch {measure::pole_pair_fit $band::tones $response} pair]
if {!$one_failed && ([dict get $one error_db] <= $band::tolerance_db
        || $pair_failed || [dict get $pair error_db] >= [dict get $one error_db])} {
    set conversion $one
    set f_p2 $model::no_pole
} elseif {!$pair_failed} {
    set conversion $pair
    set f_p2 [dict get $pair f_p2]
} else {
    fail "model_band: no pole fits the conversion ($one; $pair)"
}

# the model at the specification's tones and across the IF band
set params [dict create g_c $g_c a3 $a3 z_t [dict get $conversion z_t] f_p [dict get $conversion f_p] \
    f_p2 $f_p2 b3 $b3 isolation_db $isolation_db]
set params_path [file join $folder model.params]
if {[catch {
    model::write_params $params_path $params
    set result [model::measure $params_path [file join $folder icarus]]
    set band [model::band $params_path [file join $folder icarus]]
} message]} {
    fail $message
}

measure::report g_c_ms [expr {1e3 * $g_c}]
measure::report a3 $a3
measure::report core_iip3_dbm [expr {10 * log10(4.0 / (3 * abs($a3)) / (2 * 50) / 1e-3)}]
measure::report z_t_ohm [dict get $conversion z_t]
measure::report f_p_mhz [expr {[dict get $conversion f_p] / 1e6}]
if {$f_p2 != $model::no_pole} {
    measure::report f_p2_mhz [expr {$f_p2 / 1e6}]
}
measure::report pole_fit_error_db [dict get $conversion error_db]
foreach freq [lrange $band::tones 1 end] g [lrange $g_band 1 end] {
    measure::report g_c_[expr {round($freq / 1e6)}]mhz_db [expr {20 * log10($g / [lindex $g_band 0])}]
}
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
measure::report if_drive_pole_mhz [expr {[dict get $drive f_p] / 1e6}]
measure::report if_settle_ns [expr {1e9 * $amplifier::t_settle}]
measure::report if_settle_change $amplifier::settling
measure::report if_p_low_dbv $if_low
measure::report if_p_high_dbv $if_high
foreach side {lower upper} {
    measure::report if_im3_slope_$side [dict get $amplifier_levels sides $side im3_slope]
    measure::report if_fund_slope_$side [dict get $amplifier_levels sides $side fund_slope]
}
foreach name {im3_slope_lower im3_slope_upper} {
    if {[dict exists $result $name]} {
        measure::report model_$name [dict get $result $name]
    }
}
foreach tone {5 20 40 60 80} {
    measure::report gain_${tone}mhz_db [dict get $band gain_${tone}mhz_db]
}
if {[dict get $band bw_bound] eq "lower"} {
    puts "note: every tone is within 3 dB, so bw_mhz is a lower bound"
}
measure::report bw_mhz [dict get $band bw_mhz]
measure::report cg_db [dict get $result cg_db]
measure::report iip3_dbm [dict get $result iip3_dbm]
