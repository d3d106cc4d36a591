package require tcltest 2.5
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts configs.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] aalder-configs-[pid]]
file delete -force $scratch

# a tree whose signoff/ holds the given files
proc tree {name files} {
    global scratch
    set path [file join $scratch $name]
    file mkdir [file join $path signoff]
    foreach file $files {
        close [open [file join $path signoff $file] w]
    }
    return $path
}

test configs-1.1 {every configuration, sorted, without the locked limits or other files} -body {
    signoff_configs [tree mixed {rf_core.toml mixer.limits.toml if_amp.toml pending mixer.toml rf_core.limits.toml}]
} -result {signoff/if_amp.toml signoff/mixer.toml signoff/rf_core.toml}

test configs-1.2 {a new configuration is taken without naming it anywhere} -body {
    set path [tree grown {mixer.toml mixer.limits.toml}]
    set before [signoff_configs $path]
    close [open [file join $path signoff bias.toml] w]
    list $before [signoff_configs $path]
} -result {signoff/mixer.toml {signoff/bias.toml signoff/mixer.toml}}

test configs-1.3 {the real tree holds the chain's and the core's configurations} -body {
    set configs [signoff_configs $root]
    list [expr {"signoff/mixer.toml" in $configs}] [expr {"signoff/rf_core.toml" in $configs}] \
        [llength [lsearch -all $configs *.limits.toml]]
} -result {1 1 0}

test configs-2.1 {only locked limits fail} -body {
    signoff_configs [tree locked_only {mixer.limits.toml pending}]
} -returnCodes error -match glob -result {no configuration in *locked_only/signoff}

test configs-2.2 {an empty folder fails} -body {
    signoff_configs [tree empty {}]
} -returnCodes error -match glob -result {no configuration in *empty/signoff}

test configs-2.3 {a tree without signoff/ fails} -body {
    file mkdir [file join $scratch bare]
    signoff_configs [file join $scratch bare]
} -returnCodes error -match glob -result {no folder signoff/ in *bare}

file delete -force $scratch
cleanupTests
