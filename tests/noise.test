package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts noise.tcl]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] aalder-noise-[pid]]
file delete -force $scratch
file mkdir $scratch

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

set k_t0_50 [expr {4.0 * 1.380649e-23 * 290.0 * 50.0}]

# cycle

test states-1.1 {phases at the middle of equal shares, weights summing to one} -match within -body {
    set states [measure::cycle_states 4]
    set pi [expr {acos(-1.0)}]
    concat {*}[lmap state $states {list [expr {[lindex $state 0] / $pi}] [lindex $state 1]}]
} -result {{0.25 0.25 0.75 0.25 1.25 0.25 1.75 0.25} 1e-12}

test states-1.2 {the average of cos^2 over the cycle is 1/2, and of |cos| is 2/pi within the rule's error} -match within -body {
    set states [measure::cycle_states 8]
    set weights [lmap state $states {lindex $state 1}]
    list [measure::cycle_average [lmap state $states {expr {cos([lindex $state 0]) ** 2}}] $weights] \
        [measure::cycle_average [lmap state $states {expr {abs(cos([lindex $state 0]))}}] $weights]
} -result {{0.5 0.6366} 0.02}

test states-2.1 {fewer than two states} -body {
    measure::cycle_states 1
} -returnCodes error -result {measure::cycle_states: count must be an integer of at least 2, got "1"}

test average-1.1 {unequal weights} -match within -body {
    measure::cycle_average {1 3} {0.25 0.75}
} -result {2.5 1e-12}

test average-2.1 {weights that do not sum to one} -body {
    measure::cycle_average {1 3} {0.5 0.6}
} -returnCodes error -result {measure::cycle_average: weights sum to 1.1, not 1}

test average-2.2 {a negative density} -body {
    measure::cycle_average {1 -3} {0.5 0.5}
} -returnCodes error -result {measure::cycle_average: power density -3.0 is negative}

test average-2.3 {a garbled density} -body {
    measure::cycle_average {1 3e} {0.5 0.5}
} -returnCodes error -result {measure::cycle_average: values element 1 is not a finite number: "3e"}

test average-2.4 {more weights than densities} -body {
    measure::cycle_average {1 3} {0.5 0.25 0.25}
} -returnCodes error -result {measure::cycle_average: 3 weights against 2 values}

# referral

test referred-1.1 {the ratio of the averages, not the average of the ratios} -match within -body {
    # a state that steers no signal to the output still passes its noise there
    measure::input_referred {2.0 2.0} {4.0 0.0} {0.5 0.5}
} -result {1.0 1e-12}

test referred-1.2 {the same states in the other order} -match within -body {
    measure::input_referred {2.0 2.0} {0.0 4.0} {0.5 0.5}
} -result {1.0 1e-12}

test referred-2.1 {no gain in any state} -body {
    measure::input_referred {2.0 2.0} {0.0 0.0} {0.5 0.5}
} -returnCodes error -result {measure::input_referred: no signal gain in any state}

# noise figure

test figure-1.1 {a noiseless mixer: DSB 0 dB, SSB 3 dB with the image's source noise} -match within -body {
    set result [measure::mixer_noise_figure 0 0 0 12]
    list [dict get $result dsb_db] [dict get $result ssb_db]
} -result {{0 3.0103} 1e-4}

test figure-1.2 {RF noise equal to the source's in both sidebands doubles the DSB factor} -match within -body {
    set result [measure::mixer_noise_figure 0 $k_t0_50 $k_t0_50 12]
    list [dict get $result dsb_db] [dict get $result ssb_db] [dict get $result rf_share]
} -result {{3.0103 6.0206 0.5} 1e-4}

test figure-1.3 {IF noise equal to the source's output noise in both sidebands, and the gain it is set against} -match within -body {
    set gain2 [expr {(10 ** (6.0 / 20.0) / 2.0) ** 2}]
    set result [measure::mixer_noise_figure [expr {2.0 * $gain2 * $k_t0_50}] 0 0 6.0]
    list [dict get $result dsb_db] [dict get $result if_share] [expr {[dict get $result source_v2_hz] / $gain2 / $k_t0_50}]
} -result {{3.0103 0.5 1.0} 1e-4}

test figure-1.4 {IF noise counts 6 dB less against 6 dB more gain} -match within -body {
    set low [measure::mixer_noise_figure 1e-16 0 0 6.0]
    set high [measure::mixer_noise_figure 1e-16 0 0 12.0]
    expr {10 ** ([dict get $low dsb_db] / 10.0) - 1 - 10 ** 0.6 * (10 ** ([dict get $high dsb_db] / 10.0) - 1)}
} -result {0 1e-6}

test figure-2.1 {a negative density} -body {
    measure::mixer_noise_figure 0 -1e-18 0 12
} -returnCodes error -result {measure::mixer_noise_figure: rf_upper -1e-18 is negative}

test figure-2.2 {a garbled gain} -body {
    measure::mixer_noise_figure 0 0 0 1x2
} -returnCodes error -result {measure::mixer_noise_figure: cg_db is not a finite number: "1x2"}

# device tables

proc table {names values} {
    set table {}
    foreach name $names value $values {
        dict set table $name [list $value]
    }
    return $table
}

test devices-1.1 {totals of top-level and inner devices, components left out} -body {
    set table [table {inoise_spectrum onoise_spectrum onoise_rrf onoise_rrf_thermal onoise_r.xdut.xrf.xrd1.x0.rbody
        onoise_r.xdut.xrf.xrd1.x0.rbody_thermal onoise.m.xdut.xamp.xm1.msky130_fd_pr__nfet_01v8
        onoise.m.xdut.xamp.xm1.msky130_fd_pr__nfet_01v8.id} {1 5 3 3 4 4 0 0}]
    lsort -stride 2 [measure::noise_devices $table]
} -result {rrf 9.0 xdut.xamp.xm1.msky130_fd_pr__nfet_01v8 0.0 xdut.xrf.xrd1.x0.rbody 16.0}

test devices-2.1 {totals that do not add up to the spectrum} -body {
    measure::noise_devices [table {onoise_spectrum onoise_rrf onoise_rrf_thermal} {5 3 3}]
} -returnCodes error -match glob -result {measure::noise_devices: device contributions add up to 9 V^2/Hz against onoise_spectrum 25}

test devices-2.2 {no spectrum} -body {
    measure::noise_devices [table {onoise_rrf onoise_rrf_thermal} {5 5}]
} -returnCodes error -result {measure::noise_devices: table has no onoise_spectrum}

test devices-2.3 {a garbled density} -body {
    measure::noise_devices [table {onoise_spectrum onoise_rrf onoise_rrf_thermal} {5 5x 5}]
} -returnCodes error -result {measure::noise_devices: onoise_rrf is not a finite number: "5x"}

test split-1.1 {devices by path prefix, in either order of the prefixes} -body {
    set devices {rrf 1.0 xdut.xamp.xm1.m 2.0 xdut.xrf.xcore.xrd1.r 4.0 xdut.xrf.xlo.xm3.m 8.0}
    list [measure::noise_split $devices {xdut.xamp. xdut.xrf.xcore.xrd1.}] [measure::noise_split $devices {xdut.xrf.xcore.xrd1. xdut.xamp.}]
} -result {{6.0 9.0} {6.0 9.0}}

# the method's known answer: a matched 6 dB pad, whose noise figure is its loss

test attenuator-1.1 {a matched 6 dB pad at 290 K reads a DSB figure of 6.02 dB and an SSB figure of 9.03 dB} -match within -body {
    set folder [file join $scratch attenuator]
    file mkdir $folder
    exec sh -c "cd '$folder' && ngspice -b '[file join $cases noise_attenuator.sp]'" >& [file join $folder run.log]
    set table [measure::read_table [file join $folder noise_attenuator]]
    set weights {0.5 0.5}
    foreach index {0 1} side {lower upper} {
        set devices [measure::noise_devices $table $index]
        lassign [measure::noise_split $devices rrf] source added
        set out [lindex [dict get $table onoise_spectrum] $index]
        set in [lindex [dict get $table inoise_spectrum] $index]
        set gain [expr {($out / $in) ** 2}]
        # two equal states, as the frozen LO would give for a circuit that does not move
        set referred($side) [measure::input_referred [list $added $added] [list $gain $gain] $weights]
        set source_check($side) [expr {[measure::input_referred [list $source $source] [list $gain $gain] $weights] / $k_t0_50}]
    }
    set cg_db [expr {20.0 * log10(2.0 * 0.25)}]
    set result [measure::mixer_noise_figure 0 $referred(upper) $referred(lower) $cg_db]
    list [dict get $result dsb_db] [dict get $result ssb_db] $source_check(lower) $source_check(upper)
} -result {{6.0206 9.0309 1 1} 1e-3}

# netlist

set netlist {
.subckt top vdd vss d_p d_n
Xrf vdd vss d_p d_n core
Xamp d_p d_n out amp
Cw d_p vss 25f
.ends top
.subckt core vdd vss d_p d_n
XM1 d_p g s_p vss sky130_fd_pr__nfet_01v8 L=0.15 W=40
+ nf=8
XRD1 d_p vdd vss sky130_fd_pr__res_high_po_5p73 L=3.97
XRD2 vdd d_n vss sky130_fd_pr__res_high_po_5p73 L=3.97
XCD d_p d_n sky130_fd_pr__cap_mim_m3_1 W=24.75 L=24.75
XRG g g_bias vss sky130_fd_pr__res_high_po_0p69 L=10.04
R9 d_n vss 1k
.ends core
.subckt amp in_p in_n out
Rin in_p out 1k
.ends amp
}

test walk-1.1 {every device on the nets, through the hierarchy, and no capacitor or device off them} -body {
    noise::devices_on [noise::subckts $netlist] top xdut. {d_p d_n}
} -result {xdut.xrf.xm1. xdut.xrf.xrd1. xdut.xrf.xrd2. xdut.xrf.r9. xdut.xamp.rin.}

test walk-2.1 {an instance with too few nodes for its subcircuit} -body {
    noise::devices_on [noise::subckts [string map {{Xrf vdd vss d_p d_n core} {Xrf vdd d_p d_n core}} $netlist]] top xdut. {d_p d_n}
} -returnCodes error -result {noise: xdut.xrf has 3 nodes against the 4 ports of core}

test walk-2.2 {no such subcircuit} -body {
    noise::devices_on [noise::subckts $netlist] mixer_top xdut. {d_p d_n}
} -returnCodes error -result {noise: no subcircuit mixer_top}

file delete -force $scratch
cleanupTests
