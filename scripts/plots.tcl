# usage: tclsh scripts/plots.tcl
# Plots from the last sign-off run (build/signoff/mixer) and the LO tail record (runs/lo_tail.txt)
# into doc/plots/, through gnuplot.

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
puts "plots: doc/plots/if_band.png doc/plots/lo_tail.png"
