# usage: tclsh scripts/plots.tcl
# Plots from the last sign-off run (build/signoff/mixer) and the records runs/lo_tail.txt,
# runs/model_sweep.txt and runs/lo_power.txt into doc/plots/, through gnuplot.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

proc slurp {path} {
    if {![file exists $path]} {
        fail "no $path"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

proc gnuplot {script} {
    if {[catch {exec gnuplot << $script 2>@1} message]} {
        fail "gnuplot: $message"
    }
}

file mkdir doc/plots build/plots

# if response at every corner
set corners {tt ss_cold ss_hot ff_hot}
foreach corner $corners {
    set text [slurp build/signoff/mixer/spec/if_band/$corner/post.log]
    set rows {}
    foreach freq {5 20 40 60 80} {
        if {![regexp "(?n)^gain_${freq}mhz_db = (\\S+)$" $text -> gain] || ![string is double -strict $gain]} {
            fail "no gain_${freq}mhz_db at $corner"
        }
        lappend rows "$freq $gain"
    }
    set stream [open build/plots/if_band_$corner.dat w]
    puts $stream [join $rows \n]
    close $stream
}
set curves [lmap corner $corners {format {'build/plots/if_band_%s.dat' with linespoints title '%s'} $corner $corner}]
gnuplot "set terminal pngcairo size 640,400 font ',10'
set termoption noenhanced
set output 'doc/plots/if_band.png'
set xlabel 'IF frequency (MHz)'
set ylabel 'conversion gain (dB)'
set grid
set key bottom left
plot \[0:85\] \[\] [join $curves {, }]
"

# conversion gain against lo tail current
set rows {}
foreach line [split [slurp runs/lo_tail.txt] \n] {
    if {[regexp {^lo_tail_(\d+): cg_db=(\S+) steering=(\S+)} $line -> percent gain steering]} {
        lappend rows "$percent $gain $steering"
    }
}
if {[llength $rows] != 5} {
    fail "runs/lo_tail.txt does not hold five points"
}
set stream [open build/plots/lo_tail.dat w]
puts $stream [join $rows \n]
close $stream
gnuplot "set terminal pngcairo size 640,400 font ',10'
set termoption noenhanced
set output 'doc/plots/lo_tail.png'
set xlabel 'LO buffer tail current (percent of nominal)'
set ylabel 'conversion gain (dB)'
set y2label 'steering'
set ytics nomirror
set y2tics
set grid
set key bottom right
plot \[40:160\] 'build/plots/lo_tail.dat' using 1:2 with linespoints title 'cg_db', \
     '' using 1:3 axes x1y2 with linespoints title 'steering'
"

# model sweep beside the transistor points
set record runs/model_sweep.txt
if {![file exists $record]} {
    fail "no $record, which make model_sweep writes"
}
set sweep {}
set corner ""
foreach line [split [slurp $record] \n] {
    if {[regexp {^## (\S+)$} $line -> corner]} {
        continue
    }
    if {[regexp {^model: cg_db=[^,]+, iip3_dbm=(\S+)$} $line -> iip3]} {
        dict set sweep $corner iip3 $iip3
    } elseif {[regexp {^extrapolated (lower|upper): iip3_dbm=([^,]+), oip3_dbv=([^,]+),} $line -> side iip3 oip3]} {
        dict set sweep $corner $side [list $iip3 $oip3]
    } elseif {[regexp {^(model|transistor)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)$} $line -> source pin fund_lower im3_lower fund_upper im3_upper]} {
        lappend points($corner,$source) [dict create pin $pin fund_lower $fund_lower im3_lower $im3_lower \
            fund_upper $fund_upper im3_upper $im3_upper]
    }
}
# a corner where the model bench gave no parameters is left out and named on the plot
set worst ""
set missing {}
foreach corner $corners {
    if {![dict exists $sweep $corner iip3] || ![string is double -strict [dict get $sweep $corner iip3]]} {
        lappend missing $corner
        continue
    }
    if {$worst eq "" || [dict get $sweep $corner iip3] < [dict get $sweep $worst iip3]} {
        set worst $corner
    }
}
if {$worst eq "" || "tt" in $missing} {
    fail "$record has no model iip3_dbm at tt"
}

# each corner on the side of its lower extrapolated IIP3
set shown tt
if {$worst ne "tt"} {
    lappend shown $worst
}
set curves {}
set labels {}
set right 15
set colors {#1f4e9c #c0392b}
foreach corner $shown color [lrange $colors 0 [llength $shown]-1] {
    foreach side {lower upper} {
        if {![dict exists $sweep $corner $side]
                || ![string is double -strict [lindex [dict get $sweep $corner $side] 0]]
                || ![string is double -strict [lindex [dict get $sweep $corner $side] 1]]} {
            fail "$record has no extrapolated IIP3 of the $side side at $corner"
        }
    }
    set side [expr {[lindex [dict get $sweep $corner lower] 0] <= [lindex [dict get $sweep $corner upper] 0] ? "lower" : "upper"}]
    lassign [dict get $sweep $corner $side] iip3 oip3
    set right [expr {max($right, 5 * int(ceil(($iip3 + 3) / 5.0)))}]
    foreach source {model transistor} {
        if {![info exists points($corner,$source)]} {
            fail "$record has no $source points at $corner"
        }
        set stream [open build/plots/model_sweep_${corner}_$source.dat w]
        foreach row $points($corner,$source) {
            puts $stream "[dict get $row pin] [dict get $row fund_$side] [dict get $row im3_$side]"
        }
        close $stream
    }

    # slopes 1 and 3 from the lowest power to the intercept
    set low [dict get [lindex $points($corner,model) 0] pin]
    set stream [open build/plots/model_sweep_${corner}_intercept.dat w]
    puts $stream "$low [expr {$oip3 + $low - $iip3}]\n$iip3 $oip3\n\n$low [expr {$oip3 + 3 * ($low - $iip3)}]\n$iip3 $oip3"
    close $stream

    lappend curves \
        "'build/plots/model_sweep_${corner}_model.dat' using 1:2 with lines lw 2 lc rgb '$color' title '$corner model ($side side)'" \
        "'' using 1:3 with lines lw 2 lc rgb '$color' notitle" \
        "'build/plots/model_sweep_${corner}_transistor.dat' using 1:2 with points pt 7 ps 1.2 lc rgb '$color' title '$corner transistor'" \
        "'' using 1:3 with points pt 7 ps 1.2 lc rgb '$color' notitle" \
        "'build/plots/model_sweep_${corner}_intercept.dat' using 1:2 with lines dt 2 lc rgb '$color' title '$corner model IIP3 [format %.1f $iip3] dBm'"
    lappend labels "set label at $iip3,$oip3 point pt 6 ps 1.5 lc rgb '$color'"
}
gnuplot "set terminal pngcairo size 640,400 font ',10'
set termoption noenhanced
set output 'doc/plots/model_sweep.png'
[expr {[llength $missing] ? "set title 'no model parameters at [join $missing {, }]'" : ""}]
set xlabel 'input power per tone (dBm)'
set ylabel 'IF output (dBV)'
set grid
set key bottom right
[join $labels \n]
plot \[-50:$right\] \[\] [join $curves {, }]
"

# gain and IIP3 against LO power
set record runs/lo_power.txt
if {![file exists $record]} {
    fail "no $record, which make lo_power writes, so doc/plots/lo_power.png is not drawn"
}
set sweep {}
set corner ""
foreach line [split [slurp $record] \n] {
    if {[string match "## *" $line]} {
        set corner ""
        regexp {^## (\w+), vdd = } $line -> corner
    } elseif {$corner ne "" && [regexp {^([+-]?[0-9.]+)\s+\S+\s+(\S+)\s+(\S+)\s} $line -> power gain iip3]} {
        dict lappend sweep $corner [list $power $gain $iip3]
    }
}

# failed and withheld points are left out of the curves, never drawn as zero
foreach corner $corners {
    if {![dict exists $sweep $corner]} {
        fail "$record has no LO powers at $corner"
    }
    set rows {}
    set found {}
    foreach row [dict get $sweep $corner] {
        lassign $row power gain iip3
        foreach name {gain iip3} {
            if {[string is double -strict [set $name]]} {
                dict set found $name 1
            } else {
                set $name NaN
            }
        }
        lappend rows "$power $gain $iip3"
    }
    foreach name {gain iip3} {
        if {![dict exists $found $name]} {
            fail "$record has no $name figure at $corner"
        }
    }
    set stream [open build/plots/lo_power_$corner.dat w]
    puts $stream [join $rows \n]
    close $stream
}
set gains [lmap corner $corners {format {'build/plots/lo_power_%s.dat' using 1:2 with linespoints title '%s'} $corner $corner}]
set intercepts [lmap corner $corners {format {'build/plots/lo_power_%s.dat' using 1:3 with linespoints notitle} $corner}]
gnuplot "set terminal pngcairo size 640,400 font ',10'
set termoption noenhanced
set output 'doc/plots/lo_power.png'
set multiplot layout 1,2
set offsets 0.5, 0.5, 0, 0
set xlabel 'LO power (dBm)'
set grid
set key bottom right
set ylabel 'conversion gain (dB)'
plot [join $gains {, }]
set ylabel 'IIP3 (dBm)'
plot [join $intercepts {, }]
unset multiplot
"
puts "plots: doc/plots/if_band.png doc/plots/lo_tail.png doc/plots/model_sweep.png doc/plots/lo_power.png"
