source [file join [file dirname [info script]] .. .. measure measure.tcl]

set folder $env(SIGNOFF_DIR)
set stimulus [measure::read_table [file join $folder if_band_stimulus.dat]]
foreach name {v_tone_emf t_from_s t_to_s} {
    set $name [lindex [measure::column $stimulus $name] 0]
}
set data [measure::read_table [file join $folder if_band.dat]]
set time [measure::column $data time]
set v_if [measure::column $data v_if]

set freqs {}
set gains {}
foreach tone {1 2 3 4 5} {
    set freq [lindex [measure::column $stimulus f_if${tone}_hz] 0]
    set gain [measure::cg_db [measure::magnitude [measure::bin $time $v_if $freq $t_from_s $t_to_s]] $v_tone_emf]
    measure::report gain_[expr {round($freq / 1e6)}]mhz_db $gain
    lappend freqs [expr {$freq / 1e6}]
    lappend gains $gain
}

set band [measure::bandwidth $freqs $gains]
if {[dict get $band bound] eq "lower"} {
    puts "note: every tone is within 3 dB, so bw_mhz is a lower bound"
}
measure::report bw_mhz [dict get $band bw_mhz]
