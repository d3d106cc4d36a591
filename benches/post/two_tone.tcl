source [file join [file dirname [info script]] .. .. measure measure.tcl]

set folder $env(SIGNOFF_DIR)
set stimulus [measure::read_table [file join $folder two_tone_stimulus.dat]]
foreach name {f_lo_hz f_1_hz f_2_hz p_low p_high t_from_s t_to_s} {
    set $name [lindex [measure::column $stimulus $name] 0]
}

# odd-order part of a bin: half the difference of the normal and flipped runs
proc odd_bin {level freq} {
    global folder t_from_s t_to_s
    foreach sign {normal flipped} {
        set data [measure::read_table [file join $folder two_tone_${level}_$sign.dat]]
        set bin($sign) [measure::bin [measure::column $data time] [measure::column $data v_if] $freq $t_from_s $t_to_s]
    }
    measure::magnitude [measure::flip_combine $bin(normal) $bin(flipped)]
}

# lower side: im3 at 2 f1 - f2 against f1; upper side: 2 f2 - f1 against f2
set sides [dict create \
    lower [list [expr {$f_1_hz - $f_lo_hz}] [expr {2 * $f_1_hz - $f_2_hz - $f_lo_hz}]] \
    upper [list [expr {$f_2_hz - $f_lo_hz}] [expr {2 * $f_2_hz - $f_1_hz - $f_lo_hz}]]]

set iip3 {}
set withheld {}
dict for {side freqs} $sides {
    lassign $freqs f_fund f_im3
    set arguments {}
    foreach level {low high} pin [list $p_low $p_high] {
        lappend arguments $pin [odd_bin $level $f_fund] [odd_bin $level $f_im3]
    }
    set result [measure::iip3 {*}$arguments]
    measure::report im3_slope [dict get $result im3_slope]
    measure::report fund_slope [dict get $result fund_slope]
    if {[catch {measure::iip3_checked {*}$arguments} checked]} {
        lappend withheld "$side side: $checked"
    } else {
        lappend iip3 [dict get $checked iip3_dbm]
    }
}

# the worse side is the figure, and only when both slopes hold on both sides
if {[llength $withheld]} {
    puts "note: iip3 withheld, [join $withheld {; }]"
} else {
    measure::report iip3_dbm [measure::lowest $iip3]
}
