# usage: tclsh scripts/noise.tcl ?--schematic?
# Estimate of the SSB and DSB noise figure at 20 MHz IF at every corner, with the LO stopped at
# points of its cycle (doc/notes/noise_estimate.rst), and the check of the kit's poly resistors
# against 4kTR, written to runs/noise.txt. Sourcing the file defines the noise procs alone.

source [file join [file dirname [file normalize [info script]]] .. measure measure.tcl]

namespace eval noise {
    variable corners {tt ss_cold ss_hot ff_hot}
    variable states 8
    variable widths {035 069 141 285 573}
    variable k_b 1.380649e-23
}

proc noise::Fail {message} {
    return -code error -errorcode NOISE "noise: $message"
}

proc noise::slurp {path} {
    if {![file isfile $path]} {
        Fail "no file $path"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

# Subcircuits of SPICE text as a dict of name to {ports ELEMENTS}, each element {name nodes}, with
# continuation lines joined and parameters dropped. The last word of an X line is its subcircuit.
proc noise::subckts {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set found {}
    set name ""
    foreach line $lines {
        set words [lmap word [regexp -all -inline {\S+} [string tolower $line]] {
            if {[string first = $word] >= 0} continue
            set word
        }]
        if {![llength $words]} {
            continue
        }
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            set name [lindex $words 1]
            dict set found $name [list [lrange $words 2 end] {}]
        } elseif {$first eq ".ends"} {
            set name ""
        } elseif {$name ne "" && [string index $first 0] in {x r}} {
            set elements [lindex [dict get $found $name] 1]
            lappend elements [list $first [lrange $words 1 end]]
            dict set found $name [list [lindex [dict get $found $name] 0] $elements]
        }
    }
    return $found
}

# Paths (as ngspice names noise contributions, ending in a dot) of every device inside the instance
# path of subcircuit cell that touches one of nets. Instances of subcircuits in the text are entered
# with their nets mapped. X instances of other subcircuits are the kit's devices, and all but its
# capacitors count, as do R elements.
proc noise::devices_on {subckts cell path nets} {
    if {![dict exists $subckts $cell]} {
        Fail "no subcircuit $cell"
    }
    lassign [dict get $subckts $cell] ports elements
    set found {}
    foreach element $elements {
        lassign $element name nodes
        if {[string index $name 0] eq "r"} {
            set terminals [lrange $nodes 0 1]
        } else {
            set model [lindex $nodes end]
            set terminals [lrange $nodes 0 end-1]
            if {[dict exists $subckts $model]} {
                set inner [lindex [dict get $subckts $model] 0]
                if {[llength $inner] != [llength $terminals]} {
                    Fail "$path$name has [llength $terminals] nodes against the [llength $inner] ports of $model"
                }
                set mapped {}
                foreach port $inner node $terminals {
                    if {$node in $nets} {
                        lappend mapped $port
                    }
                }
                if {[llength $mapped]} {
                    lappend found {*}[devices_on $subckts $model $path$name. $mapped]
                }
                continue
            }
            if {[string match *cap* $model]} {
                continue
            }
        }
        foreach node $terminals {
            if {$node in $nets} {
                lappend found $path$name.
                break
            }
        }
    }
    return $found
}

# DC level and LO phasor {re im} of the sources over the window of a noise_lo run, and the DC
# level of the drains
proc noise::lo_phasors {folder} {
    set stimulus [measure::read_table [file join $folder noise_lo_stimulus.dat]]
    foreach name {f_lo_hz t_from_s t_to_s} {
        set $name [lindex [measure::column $stimulus $name] 0]
    }
    set data [measure::read_table [file join $folder noise_lo.dat]]
    set time [measure::column $data time]
    set result {}
    foreach node {s_p s_n} {
        set values [measure::column $data v(xdut.$node)]
        lassign [measure::bin $time $values $f_lo_hz $t_from_s $t_to_s] re im
        dict set result ${node}_dc [measure::window_mean $time $values $t_from_s $t_to_s]
        dict set result ${node}_re $re
        dict set result ${node}_im $im
    }
    foreach node {d_p d_n} {
        dict set result ${node}_dc [measure::window_mean $time [measure::column $data v(xdut.$node)] $t_from_s $t_to_s]
    }
    return $result
}

# Densities of one noise_states run folder over its states, from the devices of the drain side
# (drain_side, path prefixes: the IF amplifier and every device on the drains, the pair and the
# drain loads among them) and the rest, the RF side. At the IF: the drain side's density at the
# output. At each RF sideband: the RF side's density and the source's at the drains, with the
# power gain from the source's EMF there. The source rrf and the bench's IF load rload are never
# added noise.
proc noise::state_densities {folder drain_side} {
    set stimulus [measure::read_table [file join $folder noise_states_stimulus.dat]]
    set count [lindex [measure::column $stimulus states_count] 0]
    if {![string is integer -strict [expr {int($count)}]] || $count < 2 || $count != int($count)} {
        Fail "$folder: states_count $count is not a whole number of at least 2"
    }
    set count [expr {int($count)}]
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        set table [measure::read_table [file join $folder noise_if_$k]]
        set devices [measure::noise_devices $table]
        lassign [measure::noise_split [dict remove $devices rrf rload] $drain_side] drain rf_side
        dict lappend result if_added $drain
        dict lappend result if_rf_side $rf_side

        set table [measure::read_table [file join $folder noise_rf_$k]]
        set freqs [measure::column $table real(frequency)]
        if {[llength $freqs] != 2} {
            Fail "$folder: noise_rf_$k holds [llength $freqs] frequencies, not the image and the RF"
        }
        foreach index {0 1} side {lower upper} {
            set devices [measure::noise_devices $table $index]
            lassign [measure::noise_split $devices rrf] source rest
            lassign [measure::noise_split [dict remove $devices rrf rload] $drain_side] drain rf_side
            set out [lindex [measure::column $table onoise_spectrum] $index]
            set in [lindex [measure::column $table inoise_spectrum] $index]
            if {!($in > 0)} {
                Fail "$folder: state $k has no input-referred density at the $side sideband"
            }
            dict lappend result ${side}_rf $rf_side
            dict lappend result ${side}_source $source
            dict lappend result ${side}_gain [expr {($out / $in) ** 2}]
        }
    }
    return $result
}

# the figures of one corner from its densities, the conversion gain and the temperature of the run
proc noise::figures {densities cg_db temp_c} {
    variable k_b
    set count [llength [dict get $densities if_added]]
    set weights [lmap state [measure::cycle_states $count] {lindex $state 1}]
    set if_added [measure::cycle_average [dict get $densities if_added] $weights]
    foreach side {lower upper} {
        set gains [dict get $densities ${side}_gain]
        set rf($side) [measure::input_referred [dict get $densities ${side}_rf] $gains $weights]
        set source($side) [measure::input_referred [dict get $densities ${side}_source] $gains $weights]
    }

    # the source resistor of the run, at the run's temperature, is the known answer of the referral
    set expected [expr {4.0 * $k_b * ($temp_c + 273.15) * 50.0}]
    foreach side {lower upper} {
        if {abs($source($side) - $expected) > 0.02 * $expected} {
            Fail "the source referred to its EMF at the $side sideband reads [format %.4g $source($side)] V^2/Hz against 4kTR [format %.4g $expected]"
        }
    }
    set result [measure::mixer_noise_figure $if_added $rf(upper) $rf(lower) $cg_db]
    dict set result if_added $if_added
    dict set result rf_upper $rf(upper)
    dict set result rf_lower $rf(lower)
    dict set result source_check [expr {$source(upper) / $expected}]
    return $result
}

# the poly check: each width's density over 4kTR (Rs / (R + Rs))^2
proc noise::poly_ratios {folder temp_c} {
    variable widths
    variable k_b
    set stimulus [measure::read_table [file join $folder noise_poly_stimulus.dat]]
    set r_source [lindex [measure::column $stimulus r_source_ohm] 0]
    set result {}
    foreach width $widths {
        set table [measure::read_table [file join $folder noise_poly_$width]]
        set out [lindex [measure::column $table onoise_spectrum] 0]
        set in [lindex [measure::column $table inoise_spectrum] 0]
        set gain [expr {$out / $in}]
        if {!($gain > 0 && $gain < 1)} {
            Fail "noise_poly_$width: gain $gain is not that of a divider"
        }
        set ohms [expr {$r_source * $gain / (1.0 - $gain)}]
        set expected [expr {4.0 * $k_b * ($temp_c + 273.15) * $ohms * (1.0 - $gain) ** 2}]
        dict set result $width [list $ohms [expr {$out * $out / $expected}]]
    }
    return $result
}

if {![info exists argv0] || [file normalize $argv0] ne [file normalize [info script]]} {
    return
}

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

proc fail {output message} {
    puts $output
    puts stderr "noise: $message"
    exit 1
}

set netlist_option {}
if {$argv eq "--schematic"} {
    set netlist_option --schematic
} elseif {[llength $argv]} {
    puts stderr "usage: tclsh scripts/noise.tcl ?--schematic?"
    exit 1
}

# A design-run configuration from signoff/mixer.toml with its rows left out, so that its cells,
# netlists and benches are those of the tree, and the noise benches beside them.
set kept {}
set keep 1
foreach line [split [noise::slurp signoff/mixer.toml] \n] {
    if {[regexp {^\s*\[\[?(\w+)\]\]?\s*$} $line -> section]} {
        set keep [expr {$section ni {spec goal fault}}]
    }
    if {$keep} {
        lappend kept $line
    }
}
foreach bench {noise_lo noise_states noise_poly} {
    lappend kept "" "\[\[bench\]\]" "name = \"$bench\"" "deck = \"benches/$bench.sp\""
}
set out build/noise
file delete -force $out
file mkdir $out
set config $out/noise.toml
set stream [open $config w]
puts $stream "# generated by scripts/noise.tcl from signoff/mixer.toml, a design run, not a sign-off"
puts $stream [join $kept \n]
close $stream

# corner temperatures from the locked limits
set temps {}
set name ""
foreach line [split [noise::slurp signoff/mixer.limits.toml] \n] {
    if {[regexp {^\s*\[\[(\w+)\]\]} $line]} {
        set name ""
    }
    regexp {^\s*name\s*=\s*"(\w+)"} $line -> name
    if {$name ne "" && [regexp {^\s*temp\s*=\s*(-?[0-9.]+)} $line -> temp]} {
        dict set temps $name $temp
    }
}

proc simulate {arguments} {
    # signoff sim ends non-zero on a missed row, so each caller checks its figures
    catch {exec signoff sim {*}$arguments 2>@1} output
    return $output
}

set lines {}
set netlists ""
set poly_lines {}
set worst {}
foreach corner $noise::corners {
    if {![dict exists $temps $corner]} {
        fail "" "no temperature of $corner in signoff/mixer.limits.toml"
    }
    set temp [dict get $temps $corner]
    set folder $out/$corner

    # the LO's swing at the sources, the chain's gain and the poly check
    set output [simulate [list $config noise_lo chain noise_poly --corner $corner -j 3 --out $folder/first {*}$netlist_option]]
    if {![regexp -line "^chain $corner: .*\\mcg_db=(\[-+0-9.eE\]+)" $output -> cg_db]} {
        fail $output "chain printed no cg_db at $corner"
    }
    foreach bench {noise_lo noise_poly} {
        if {![regexp -line "^$bench $corner: \\w+=" $output]} {
            fail $output "$bench printed no figures at $corner"
        }
    }
    if {$netlists eq "" && [regexp {(?n)^Not a sign-off\. ([^;]+);} $output -> words]} {
        set netlists $words
    }
    if {[catch {noise::lo_phasors $folder/first/spec/noise_lo/$corner} phasors]} {
        fail $output $phasors
    }
    if {[catch {noise::poly_ratios $folder/first/spec/noise_poly/$corner $temp} ratios]} {
        fail $output $ratios
    }
    lappend poly_lines "$corner [join [lmap {width pair} $ratios {format "%s.%s um %.0f ohm %.4f" [string index $width 0] [string range $width 1 end] {*}$pair}] {, }]"

    # the frozen states
    set at {}
    dict for {name value} $phasors {
        lappend at --at [format %s=%.6g [string map {s_p sp s_n sn d_p dp d_n dn} $name] $value]
    }
    set output [simulate [list $config noise_states --corner $corner -j 1 --out $folder/states {*}$at {*}$netlist_option]]
    if {![regexp -line "^noise_states $corner\[^:\]*: states_run=(\\d+)" $output -> run] || $run != $noise::states} {
        fail $output "noise_states did not run its $noise::states states at $corner"
    }
    set runs [glob -nocomplain -types d $folder/states/spec/noise_states/*]
    if {[llength $runs] != 1} {
        fail $output "noise_states left [llength $runs] run folders at $corner, not one"
    }
    set run [lindex $runs 0]

    # the drain loads, whose noise is counted at the IF alone
    if {[catch {
        set subckts [noise::subckts "[noise::slurp $run/run.sp]\n[noise::slurp $run/cells.spice]"]
        set drain_side [list xdut.xamp. {*}[noise::devices_on $subckts mixer_top xdut. {d_p d_n}]]
        set densities [noise::state_densities $run $drain_side]
        set figures [noise::figures $densities $cg_db $temp]
    } message]} {
        fail $output $message
    }
    if {[llength $drain_side] < 3} {
        fail $output "no drain load was found on d_p and d_n at $corner"
    }
    dict set figures cg_db $cg_db
    dict set figures drain_side $drain_side
    dict set figures phasors $phasors
    dict set results $corner $figures
    puts [format "noise %s: ssb_db=%.2f dsb_db=%.2f cg_db=%s" $corner [dict get $figures ssb_db] [dict get $figures dsb_db] $cg_db]
}

# record
set commit [exec git rev-parse --short HEAD]
# the records in runs/ that other targets rewrite are no change to the circuit
if {[exec git status --porcelain --untracked-files=no -- . :(exclude)runs] ne ""} {
    append commit " with uncommitted changes"
}
set words [expr {$netlist_option eq "" ? "the netlists of signoff/mixer.toml, extracted where it lists a layout (signoff: \"$netlists\")" : "the schematic netlists (--schematic)"}]
set worst_ssb ""
dict for {corner figures} $results {
    if {$worst_ssb eq "" || [dict get $figures ssb_db] > [lindex $worst_ssb 1]} {
        set worst_ssb [list $corner [dict get $figures ssb_db]]
    }
}
lappend lines "# generated by scripts/noise.tcl (make noise) at commit $commit: signoff sim of noise_lo, chain, noise_states and noise_poly at [join $noise::corners {, }] on $words, ib_sel = 10, LO at 0 dBm" ""
lappend lines [join [list \
    "An estimate, not a periodic noise analysis (doc/notes/noise_estimate.rst)." \
    "The LO is stopped at $noise::states points of its cycle, evenly spaced in phase and equally weighted: the sources s_p and s_n are held through 1 H chokes at the level of the LO's swing there (DC and fundamental from noise_lo), the drains d_p and d_n at their mean over the cycle in the same way, and the LO sources at the same point." \
    "The devices fall in two groups: the drain side (the IF amplifier and every device on d_p or d_n, the pair M1/M2 and the drain loads among them, listed below) and the RF side (every other device of the chain, the LO source's 50 ohm included)." \
    "At 20 MHz the drain side's density at the IF output is averaged over the cycle." \
    "At 2.42 GHz and at its image, 2.38 GHz, the RF side's density at the drains d_p - d_n is referred to the source EMF as the ratio of its average over the cycle to the average power gain, and carried to the IF by cg_db of the chain at the same corner (v_if over half the EMF)." \
    "The bench's 10 kohm IF load is not counted." \
    "The source is taken at 290 K. DSB counts the signal and the source noise in both sidebands. SSB counts the signal in one and the source noise in both." \
    "source_check is the source resistor's own density referred the same way over 4kTR at the run's temperature, the known answer of the referral."]]
lappend lines "" "## Noise figure" "" [format "%-9s %-8s %-8s %-8s %-13s %-13s %-13s %-9s %s" corner ssb_db dsb_db cg_db if_added rf_upper rf_lower rf_share source_check]
dict for {corner figures} $results {
    lappend lines [format "%-9s %-8.2f %-8.2f %-8.3f %-13.4g %-13.4g %-13.4g %-9.3f %.4f" $corner \
        [dict get $figures ssb_db] [dict get $figures dsb_db] [dict get $figures cg_db] [dict get $figures if_added] \
        [dict get $figures rf_upper] [dict get $figures rf_lower] [dict get $figures rf_share] [dict get $figures source_check]]
}
lappend lines "" "if_added is in V^2/Hz at the IF output, rf_upper and rf_lower in V^2/Hz at the source EMF, and rf_share is the RF side's part of the output noise. The highest SSB figure is [format %.2f [lindex $worst_ssb 1]] dB at [lindex $worst_ssb 0]."
lappend lines "" "## Drain side" "" "Left out at RF, counted at the IF: [join [dict get $results tt drain_side] {, }]"
lappend lines "" "## LO at the sources and the drains' mean" ""
dict for {corner figures} $results {
    lappend lines "$corner [join [lmap {name value} [dict get $figures phasors] {format %s=%.4f $name $value}] {, }]"
}
lappend lines "" "## Poly resistors" "" \
    "Each drawn width of res_high_po at l = 10 um, loading a noiseless 1 kohm at 20 MHz (noise_poly): the resistance from the gain and the density over 4kTR at the run's temperature." ""
lappend lines {*}$poly_lines
file mkdir runs
set stream [open runs/noise.txt w]
puts $stream [join $lines \n]
close $stream
puts "noise: wrote runs/noise.txt"
