# usage: tclsh scripts/datasheet.tcl ?--from-build?
# Writes doc/datasheet_rows.rst, which doc/datasheet.rst includes, from the rows of signoff/mixer.toml,
# the kept values runs/signoff_values.csv and runs/schematic_values.csv, the records
# runs/modes.txt, runs/supply_split.txt, runs/lo_power.txt and runs/compression.txt, and the labels of
# build/layout/rf_core.mag. --from-build reads the sign-off values from build/signoff/mixer/spec/values.csv
# in place of runs/signoff_values.csv. Sourcing the file defines the datasheet procs alone.

package require csv

namespace eval datasheet {
    # model figures and the transistor figures that they stand beside
    variable pairs {chain.cg_db model.cg_db two_tone.iip3_dbm model.iip3_dbm
        if_band.gain_5mhz_db model.gain_5mhz_db if_band.gain_20mhz_db model.gain_20mhz_db
        if_band.gain_40mhz_db model.gain_40mhz_db if_band.gain_60mhz_db model.gain_60mhz_db
        if_band.gain_80mhz_db model.gain_80mhz_db}
    variable header {row where value unit netlist}
}

proc datasheet::Fail {message} {
    return -code error -errorcode DATASHEET "datasheet: $message"
}

proc datasheet::slurp {path} {
    if {![file readable $path]} {
        Fail "cannot read $path"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

# TOML

# Enough of TOML for the sign-off configurations: tables, arrays of tables, bare and quoted keys,
# strings, numbers, booleans, arrays that may span lines and inline tables. Strings, numbers and
# booleans come back as Tcl words, arrays as lists and inline tables as dicts. Anything else is an
# error that names the line.
proc datasheet::parse_toml {text {source toml}} {
    set sections [list [list "" top {}]]
    set position 0
    set length [string length $text]
    while 1 {
        set position [Blank $text $position 1]
        if {$position >= $length} {
            break
        }
        if {[string range $text $position $position+1] eq "\[\["} {
            if {![regexp {\A\[\[\s*([A-Za-z0-9_-]+)\s*\]\]} [string range $text $position end] match name]} {
                Fail "$source line [Line $text $position]: not a table header"
            }
            lappend sections [list $name array {}]
            incr position [string length $match]
        } elseif {[string index $text $position] eq "\["} {
            if {![regexp {\A\[\s*([A-Za-z0-9_-]+)\s*\]} [string range $text $position end] match name]} {
                Fail "$source line [Line $text $position]: not a table header"
            }
            foreach section $sections {
                if {[lindex $section 1] eq "table" && [lindex $section 0] eq $name} {
                    Fail "$source line [Line $text $position]: table \[$name\] given twice"
                }
            }
            lappend sections [list $name table {}]
            incr position [string length $match]
        } else {
            lassign [Key $text $position $source] key position
            set position [Blank $text $position 0]
            if {[string index $text $position] ne "="} {
                Fail "$source line [Line $text $position]: \"$key\" has no \"=\""
            }
            lassign [Value $text [Blank $text [expr {$position + 1}] 0] $source] value position
            set section [lindex $sections end]
            set body [lindex $section 2]
            if {[dict exists $body $key]} {
                Fail "$source line [Line $text $position]: $key given twice"
            }
            dict set body $key $value
            lset sections end 2 $body
        }

        # the rest of the line may hold a comment alone
        set position [Blank $text $position 0]
        set rest [string index $text $position]
        if {$rest eq "#"} {
            set position [Blank $text $position 0 1]
        } elseif {$rest ni [list "\n" ""]} {
            Fail "$source line [Line $text $position]: unexpected text \"[lindex [split [string range $text $position end] \n] 0]\""
        }
    }
    return $sections
}

proc datasheet::Line {text position} {
    expr {[regexp -all {\n} [string range $text 0 $position-1]] + 1}
}

# skips spaces, and newlines and comments when lines is set; comment alone skips one comment
proc datasheet::Blank {text position lines {comment 0}} {
    set length [string length $text]
    while {$position < $length} {
        set char [string index $text $position]
        if {$char eq " " || $char eq "\t" || $char eq "\r" || ($lines && $char eq "\n")} {
            incr position
        } elseif {$char eq "#" && ($lines || $comment)} {
            set end [string first \n $text $position]
            set position [expr {$end < 0 ? $length : $end}]
            if {$comment} {
                return $position
            }
        } else {
            break
        }
    }
    return $position
}

proc datasheet::Key {text position source} {
    set rest [string range $text $position end]
    if {[regexp {\A[A-Za-z0-9_-]+} $rest key]} {
        set end [expr {$position + [string length $key]}]
        if {[string index $text $end] eq "."} {
            Fail "$source line [Line $text $position]: dotted key $key. is not read"
        }
        return [list $key $end]
    }
    if {[string index $rest 0] eq "\""} {
        return [String $text $position $source]
    }
    Fail "$source line [Line $text $position]: expected a key, found \"[lindex [split $rest \n] 0]\""
}

proc datasheet::String {text position source} {
    set rest [string range $text $position end]
    if {[string index $rest 0] eq "'"} {
        if {![regexp {\A'([^'\n]*)'} $rest match value]} {
            Fail "$source line [Line $text $position]: unterminated string"
        }
        return [list $value [expr {$position + [string length $match]}]]
    }
    if {![regexp {\A"((?:[^"\\\n]|\\.)*)"} $rest match body]} {
        Fail "$source line [Line $text $position]: unterminated string"
    }
    if {[regexp {\\[^"\\nt]} $body escape]} {
        Fail "$source line [Line $text $position]: escape $escape is not read"
    }
    set value [string map {\\\" \" \\\\ \\ \\n \n \\t \t} $body]
    return [list $value [expr {$position + [string length $match]}]]
}

proc datasheet::Value {text position source} {
    set rest [string range $text $position end]
    set char [string index $rest 0]
    if {$char eq "\"" || $char eq "'"} {
        return [String $text $position $source]
    }
    if {$char eq "\["} {
        set items {}
        set position [Blank $text [expr {$position + 1}] 1]
        while {[string index $text $position] ne "\]"} {
            if {$position >= [string length $text]} {
                Fail "$source: array not closed"
            }
            lassign [Value $text $position $source] item position
            lappend items $item
            set position [Blank $text $position 1]
            if {[string index $text $position] eq ","} {
                set position [Blank $text [expr {$position + 1}] 1]
            } elseif {[string index $text $position] ne "\]"} {
                Fail "$source line [Line $text $position]: expected \",\" or \"\]\" in an array"
            }
        }
        return [list $items [expr {$position + 1}]]
    }
    if {$char eq "\{"} {
        set table {}
        set position [Blank $text [expr {$position + 1}] 0]
        while {[string index $text $position] ne "\}"} {
            lassign [Key $text $position $source] key position
            set position [Blank $text $position 0]
            if {[string index $text $position] ne "="} {
                Fail "$source line [Line $text $position]: \"$key\" has no \"=\" in an inline table"
            }
            lassign [Value $text [Blank $text [expr {$position + 1}] 0] $source] item position
            if {[dict exists $table $key]} {
                Fail "$source line [Line $text $position]: $key given twice in an inline table"
            }
            dict set table $key $item
            set position [Blank $text $position 0]
            if {[string index $text $position] eq ","} {
                set position [Blank $text [expr {$position + 1}] 0]
            } elseif {[string index $text $position] ne "\}"} {
                Fail "$source line [Line $text $position]: expected \",\" or \"\}\" in an inline table"
            }
        }
        return [list $table [expr {$position + 1}]]
    }
    if {[regexp {\A(true|false)\M} $rest word]} {
        return [list $word [expr {$position + [string length $word]}]]
    }
    if {[regexp {\A[+-]?(?:\d+(?:\.\d+)?(?:[eE][+-]?\d+)?)(?=[\s,\]\}#]|$)} $rest number]} {
        return [list [string trimleft $number +] [expr {$position + [string length $number]}]]
    }
    Fail "$source line [Line $text $position]: cannot read the value \"[lindex [split $rest \n] 0]\""
}

# rows of a configuration and of the file that it includes, the included file's first
proc datasheet::read_config {path {root .}} {
    set sections [parse_toml [slurp [file join $root $path]] $path]
    set top [lindex $sections 0 2]
    set corners {}
    set rows {}
    if {[dict exists $top include]} {
        set included [read_config [dict get $top include] $root]
        set corners [dict get $included corners]
        set rows [dict get $included rows]
    }
    foreach section [lrange $sections 1 end] {
        lassign $section name kind body
        if {$kind ne "array"} {
            continue
        }
        if {$name eq "corner"} {
            foreach key {name process} {
                if {![dict exists $body $key]} {
                    Fail "$path: a corner has no $key"
                }
            }
            lappend corners $body
        } elseif {$name eq "spec"} {
            foreach key {name figure} {
                if {![dict exists $body $key]} {
                    Fail "$path: a spec row [expr {[dict exists $body name] ? "[dict get $body name] " : ""}]has no $key"
                }
            }
            if {![regexp {^\w+\.\w+$} [dict get $body figure]]} {
                Fail "$path: row [dict get $body name] has the figure \"[dict get $body figure]\", not BENCH.NAME"
            }
            if {![dict exists $body min] && ![dict exists $body max]} {
                Fail "$path: row [dict get $body name] has neither min nor max"
            }
            foreach key {min max samples} {
                if {[dict exists $body $key] && ![string is double -strict [dict get $body $key]]} {
                    Fail "$path: row [dict get $body name] has $key = \"[dict get $body $key]\""
                }
            }
            foreach row $rows {
                if {[dict get $row name] eq [dict get $body name]} {
                    Fail "$path: row [dict get $body name] given twice"
                }
            }
            lappend rows $body
        }
    }
    return [dict create corners $corners rows $rows]
}

# the lines that a row must have: each corner, with each combination of its at values
proc datasheet::row_lines {config row} {
    set all [lmap corner [dict get $config corners] {dict get $corner name}]
    if {[dict exists $row corners]} {
        set corners [dict get $row corners]
        foreach corner $corners {
            if {$corner ni $all} {
                Fail "row [dict get $row name] names the corner $corner, which no \[\[corner\]\] defines"
            }
        }
    } elseif {[dict exists $row samples]} {
        set corners {}
        foreach corner [dict get $config corners] {
            if {[dict get $corner process] eq "tt"} {
                lappend corners [dict get $corner name]
                break
            }
        }
    } else {
        set corners $all
    }
    set points [list {}]
    if {[dict exists $row at]} {
        foreach key [lsort [dict keys [dict get $row at]]] {
            set next {}
            foreach point $points {
                foreach value [dict get $row at $key] {
                    lappend next [dict merge $point [dict create $key $value]]
                }
            }
            set points $next
        }
    }
    set lines {}
    foreach corner $corners {
        foreach point $points {
            lappend lines [dict create corner $corner at $point]
        }
    }
    return $lines
}

# kept values

# A file is comment lines, then the header row,where,value,unit,netlist, then one value a line.
# An empty value stays empty, and anything else that is not a finite number is an error.
proc datasheet::read_values {path} {
    set title ""
    set values {}
    set seen_header 0
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        set line [string trimright $line \r]
        if {$line eq ""} {
            continue
        }
        if {[string index $line 0] eq "#"} {
            if {$seen_header} {
                Fail "$path line $number: a comment after the header"
            }
            if {$title eq ""} {
                set title [string trim [string range $line 1 end]]
            }
            continue
        }
        if {[catch {csv::split $line} fields]} {
            Fail "$path line $number: not CSV: $line"
        }
        if {!$seen_header} {
            if {$fields ne $datasheet::header} {
                Fail "$path line $number: expected the header [join $datasheet::header ,], found \"$line\""
            }
            set seen_header 1
            continue
        }
        if {[llength $fields] != [llength $datasheet::header]} {
            Fail "$path line $number: [llength $fields] fields, not [llength $datasheet::header]: \"$line\""
        }
        lassign $fields row where value unit netlist
        if {![regexp {^\w+$} $row] || [string trim $where] eq ""} {
            Fail "$path line $number: no row name or corner: \"$line\""
        }
        set value [string trim $value]
        if {$value ne "" && (![string is double -strict $value] || [catch {expr {abs($value) < 1e300}} finite] || !$finite)} {
            Fail "$path line $number: the value \"$value\" of $row at $where is not a finite number"
        }
        dict lappend values $row [dict create where [parse_where $where] value $value unit $unit]
    }
    if {!$seen_header} {
        Fail "$path has no header line"
    }
    return [dict create title $title values $values]
}

# "ss_hot code0=1 vdd=1.71" or "tt sample 7"
proc datasheet::parse_where {text} {
    set words [regexp -all -inline {\S+} $text]
    set where [dict create corner [lindex $words 0] sample "" at {}]
    set words [lrange $words 1 end]
    while {[llength $words]} {
        set words [lassign $words word]
        if {$word eq "sample" && [llength $words] && [string is integer -strict [lindex $words 0]]} {
            set words [lassign $words sample]
            dict set where sample $sample
        } elseif {[regexp {^(\w+)=(\S+)$} $word -> key value] && [string is double -strict $value]} {
            dict set where at $key $value
        } else {
            Fail "cannot read the corner \"$text\""
        }
    }
    return $where
}

proc datasheet::same_point {a b} {
    if {[lsort [dict keys $a]] ne [lsort [dict keys $b]]} {
        return 0
    }
    dict for {key value} $a {
        set other [dict get $b $key]
        if {abs($value - $other) > 1e-9 * max(abs($value), abs($other), 1e-30)} {
            return 0
        }
    }
    return 1
}

# entries of one table that fall on one line of a row
proc datasheet::on_line {entries line} {
    set found {}
    foreach entry $entries {
        set where [dict get $entry where]
        if {[dict get $where corner] eq [dict get $line corner]
                && [same_point [dict get $where at] [dict get $line at]]} {
            lappend found $entry
        }
    }
    return $found
}

# the join

# rows in kept values that the configuration no longer has
proc datasheet::known_rows {config table path} {
    set names [lmap row [dict get $config rows] {dict get $row name}]
    foreach name [dict keys [dict get $table values]] {
        if {$name ni $names} {
            Fail "$path has the row $name, which the configuration does not define"
        }
    }
}

proc datasheet::limit_text {row} {
    set unit [expr {[dict exists $row unit] && [dict get $row unit] ne "" ? " [dict get $row unit]" : ""}]
    set has_min [dict exists $row min]
    set has_max [dict exists $row max]
    if {$has_min && $has_max} {
        return "[dict get $row min] to [dict get $row max]$unit"
    } elseif {$has_min} {
        return "at least [dict get $row min]$unit"
    }
    return "at most [dict get $row max]$unit"
}

# the margin to the limit, negative where it is missed
proc datasheet::margin {row value} {
    set margins {}
    if {[dict exists $row min]} {
        lappend margins [expr {$value - [dict get $row min]}]
    }
    if {[dict exists $row max]} {
        lappend margins [expr {[dict get $row max] - $value}]
    }
    tcl::mathfunc::min {*}$margins
}

proc datasheet::number {value unit} {
    switch -- $unit {
        dB - dBm - mW - MHz - deg { set text [format %.2f $value] }
        V { set text [format %.3f $value] }
        default { set text [format %.5f $value] }
    }
    if {$unit eq "dBm" && $value > 0} {
        set text +$text
    }
    return [string trim "$text $unit"]
}

# One cell from the entries on a line: the worst value against the row's limit, or the reason for
# none. Returns a dict of text, and value when there is one.
proc datasheet::cell {row entries judged} {
    if {![llength $entries]} {
        return [dict create text "not run" missing "not run"]
    }
    set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
    set numbers [lmap entry $entries {
        expr {[dict get $entry value] eq "" ? [continue] : $entry}
    }]
    if {![llength $numbers]} {
        return [dict create text "no value" missing "no value"]
    }
    set worst [lindex $numbers 0]
    foreach entry [lrange $numbers 1 end] {
        if {[margin $row [dict get $entry value]] < [margin $row [dict get $worst value]]} {
            set worst $entry
        }
    }
    set value [dict get $worst value]
    set text [number $value $unit]
    set notes {}
    set sample [dict get $worst where sample]
    if {$sample ne ""} {
        lappend notes "sample $sample of [llength $entries]"
    } elseif {[llength $entries] > 1} {
        lappend notes "worst of [llength $entries]"
    }
    if {[llength $numbers] < [llength $entries]} {
        lappend notes "[expr {[llength $entries] - [llength $numbers]}] gave no value"
    }
    if {$judged && [margin $row $value] < 0} {
        lappend notes "misses the limit"
    }
    if {[llength $notes]} {
        append text " ([join $notes {, }])"
    }
    return [dict create text $text value $value]
}

# entries of a figure at a line, from whichever row of that figure has them
proc datasheet::figure_entries {config table figure line} {
    set values [dict get $table values]
    foreach row [dict get $config rows] {
        if {[dict get $row figure] ne $figure || [dict exists $row samples] || ![dict exists $values [dict get $row name]]} {
            continue
        }
        set found [on_line [dict get $values [dict get $row name]] $line]
        if {[llength $found]} {
            return $found
        }
    }
    return {}
}

# The lines of one row's table. Each line is a dict of label and the cells model, schematic,
# extracted and difference. A row with no model beside it has no model or difference cell, and
# neither has a row at supply, code or LO points, because the model has none of those inputs.
proc datasheet::join_row {config row schematic extracted} {
    variable pairs
    set figure [dict get $row figure]
    set name [dict get $row name]
    set model_row [string match model.* $figure]
    set partner ""
    foreach {transistor model} $pairs {
        if {$figure eq $transistor} {
            set partner $model
        } elseif {$figure eq $model} {
            set partner $transistor
        }
    }
    if {$model_row && $partner eq ""} {
        Fail "row $name: no transistor figure is paired with $figure"
    }
    set lines [row_lines $config $row]

    # every kept value must fall on a line of the row
    foreach {label table} [list schematic $schematic extracted $extracted] {
        set values [dict get $table values]
        if {![dict exists $values $name]} {
            continue
        }
        foreach entry [dict get $values $name] {
            set where [dict get $entry where]
            set placed 0
            foreach line $lines {
                if {[llength [on_line [list $entry] $line]]} {
                    set placed 1
                    break
                }
            }
            if {!$placed} {
                Fail "the $label values have $name at [dict get $where corner] [dict get $where at], which is not a corner or point of that row"
            }
            if {([dict get $where sample] ne "") != [dict exists $row samples]} {
                Fail "the $label values have $name at [dict get $where corner] [expr {[dict exists $row samples] ? "without" : "with"}] a sample number"
            }
            if {[dict exists $row unit] && [dict get $entry unit] ne [dict get $row unit]} {
                Fail "the $label values give $name in \"[dict get $entry unit]\", the configuration in \"[dict get $row unit]\""
            }
        }
    }

    set result {}
    foreach line $lines {
        set label [dict get $line corner]
        dict for {key value} [dict get $line at] {
            append label ", $key = $value"
        }
        if {[dict exists $row samples]} {
            append label ", worst of [format %g [dict get $row samples]] samples"
        }
        set cells [dict create label $label]
        foreach {column table} [list schematic $schematic extracted $extracted] {
            set own [expr {[dict exists $table values $name] ? [on_line [dict get $table values $name] $line] : {}}]
            if {$model_row} {
                dict set cells $column [cell $row [figure_entries $config $table $partner $line] 0]
            } else {
                dict set cells $column [cell $row $own 1]
            }
        }
        if {$partner ne "" && ($model_row || ![dict exists $row at])} {
            if {$model_row} {
                set values [dict get $extracted values]
                set own [expr {[dict exists $values $name] ? [on_line [dict get $values $name] $line] : {}}]
                dict set cells model [cell $row $own 1]
            } else {
                dict set cells model [cell $row [figure_entries $config $extracted $partner $line] 0]
            }
            set model [dict get $cells model]
            set transistor [dict get $cells extracted]
            if {[dict exists $model value] && [dict exists $transistor value]} {
                # a difference of two levels in dBm is in dB
                set unit [expr {[dict exists $row unit] ? [string map {dBm dB} [dict get $row unit]] : ""}]
                set difference [expr {[dict get $model value] - [dict get $transistor value]}]
                dict set cells difference [dict create text [string trim "[format %+.2f $difference] $unit"] value $difference]
            } else {
                set missing [expr {[dict exists $model missing] ? [dict get $model missing] : [dict get $transistor missing]}]
                dict set cells difference [dict create text $missing missing $missing]
            }
        }
        lappend result $cells
    }
    return $result
}

# reStructuredText

proc datasheet::heading {text mark} {
    return "$text\n[string repeat $mark [string length $text]]"
}

proc datasheet::list_table {header rows {widths {}}} {
    set lines [list ".. list-table::" "   :header-rows: 1"]
    if {[llength $widths]} {
        lappend lines "   :widths: [join $widths { }]"
    }
    lappend lines ""
    foreach row [list $header {*}$rows] {
        set first 1
        foreach item $row {
            lappend lines "   [expr {$first ? "*" : " "}] - $item"
            set first 0
        }
    }
    return [join $lines \n]
}

# where a row is judged, in words
proc datasheet::scope {config row} {
    set all [lmap corner [dict get $config corners] {dict get $corner name}]
    if {[dict exists $row samples]} {
        set corners [lsort -unique [lmap line [row_lines $config $row] {dict get $line corner}]]
        set words "over [format %g [dict get $row samples]] mismatch samples at [And $corners]"
    } elseif {[dict exists $row corners] && [dict get $row corners] ne $all} {
        set words "at [And [dict get $row corners]]"
    } else {
        set words "at every corner"
    }
    if {[dict exists $row at]} {
        set points [lmap key [lsort [dict keys [dict get $row at]]] {
            string cat "$key = " [And [dict get $row at $key]]
        }]
        append words ", with [join $points {, }]"
    }
    return $words
}

proc datasheet::And {items} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

proc datasheet::rows_part {config schematic extracted names} {
    variable pairs
    lassign $names schematic_run extracted_run
    set parts {}
    foreach row [dict get $config rows] {
        set name [dict get $row name]
        set figure [dict get $row figure]
        set lines [join_row $config $row $schematic $extracted]
        set words [expr {[dict exists $row about] ? "[dict get $row about]. " : ""}]
        append words "Figure ``$figure``, [limit_text $row] [scope $config $row]."
        if {[dict exists $row stretch] && [dict get $row stretch] eq "true"} {
            append words " A stretch row, which gates nothing."
        }
        set modelled [dict exists [lindex $lines 0] model]
        if {[string match model.* $figure]} {
            set partner [dict get [lreverse $pairs] $figure]
            append words " The schematic and extracted columns hold ``$partner`` at the same corner, for comparison."
        } elseif {$modelled} {
            set partner [dict get $pairs $figure]
            set holders [lmap other [dict get $config rows] {
                expr {[dict get $other figure] eq $partner ? "``[dict get $other name]`` [scope $config $other]" : [continue]}
            }]
            append words " The model column holds ``$partner`` of the same run, which keeps it in [And $holders]."
        }
        set header {Corner}
        if {$modelled} {
            lappend header "Model, $extracted_run"
        }
        lappend header "Schematic, $schematic_run" "Extracted, $extracted_run"
        if {$modelled} {
            lappend header "Model minus extracted"
        }
        set table {}
        foreach line $lines {
            set cells [list [dict get $line label]]
            if {$modelled} {
                lappend cells [dict get $line model text]
            }
            lappend cells [dict get $line schematic text] [dict get $line extracted text]
            if {$modelled} {
                lappend cells [dict get $line difference text]
            }
            lappend table $cells
        }
        lappend parts [join [list [heading $name ~] $words [list_table $header $table]] \n\n]
    }
    return [join $parts \n\n]
}

# records

proc datasheet::supply_part {path} {
    if {![file exists $path]} {
        return "Supply current per block: not yet run (make supply_split)."
    }
    set rows {}
    set title ""
    foreach line [split [slurp $path] \n] {
        if {$title eq "" && [string match "#*" $line]} {
            set title [string trim [string range $line 1 end]]
        }
        if {[regexp {^(\w+)\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s+(\S+)\s+(.*)$} \
                $line -> corner bias core core_tail lo rf_core ota total_ma total_mw chain check]} {
            lappend rows [list $corner $core $lo $rf_core $ota $bias $total_ma [format %.2f $total_mw] $chain]
        }
    }
    if {![llength $rows]} {
        Fail "$path holds no corner lines"
    }
    set header {Corner "mixer_core, mA" "lo_buffer, mA" "rf_core, mA" "if_ota, mA" "bias, mA" "Total, mA" "Total, mW" "chain supply_mw"}
    return "[list_table $header $rows]\n\nFrom $path, $title."
}

# the ib_sel codes, a line each, from the Modes section of runs/modes.txt
proc datasheet::modes_part {path} {
    if {![file exists $path]} {
        Fail "no $path, which make modes writes"
    }
    set text [slurp $path]
    if {![regexp {(?s)\n## Modes\n\n(.*?)(?:\n\n|\n*$)} $text -> table]} {
        Fail "$path has no Modes section"
    }
    set lines [split [string trim $table] \n]
    if {![regexp {^code\s+supply_mw_tt\s+supply_mw_worst\s+corner\s+cg_db_tt\s+cg_db_worst\s+corner\s+iip3_dbm_tt\s+iip3_dbm_worst\s+corner$} [lindex $lines 0]]} {
        Fail "$path: the Modes section has no header line of the nine columns"
    }
    set number {[-+]?[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?}
    set rows {}
    foreach line [lrange $lines 1 end] {
        if {![regexp "^(\[01\]\[01\])\\s+($number)\\s+($number)\\s+(\\w+)\\s+($number)\\s+($number)\\s+(\\w+)\\s+($number|withheld)\\s+($number|withheld)\\s+(\\w+)$" \
                $line -> code power_tt power_worst power_corner gain_tt gain_worst gain_corner iip3_tt iip3_worst iip3_corner]} {
            Fail "$path: unreadable line in the Modes section: $line"
        }
        lappend rows [list $code [format %.1f $power_tt] "[format %.1f $power_worst], $power_corner" \
            [format %.1f $gain_tt] "[format %.1f $gain_worst], $gain_corner" \
            [Signed $iip3_tt] "[Signed $iip3_worst], $iip3_corner"]
    }
    if {[lsort [lmap row $rows {lindex $row 0}]] ne {00 01 10 11}} {
        Fail "$path: the Modes section does not hold each of the codes 00, 01, 10 and 11 once"
    }
    set title ""
    regexp {^# (generated [^\n]*)} $text -> title
    set header {"ib_sel" "Supply, tt, mW" "Supply, worst, mW" "Gain, tt, dB" "Gain, worst, dB" "IIP3, tt, dBm" "IIP3, worst, dBm"}
    return "[list_table $header $rows]\n\nThe worst corner is the highest supply power and the lowest gain and IIP3 over tt, ss_cold, ss_hot and ff_hot, each corner at its own supply. From $path, $title."
}

# the noise-figure estimate at each corner, from the Noise figure section of runs/noise.txt
proc datasheet::noise_part {path} {
    if {![file exists $path]} {
        Fail "no $path, which make noise writes"
    }
    set text [slurp $path]
    if {![regexp {(?s)\n## Noise figure\n\n(.*?)(?:\n\n|\n*$)} $text -> table]} {
        Fail "$path has no Noise figure section"
    }
    set lines [split [string trim $table] \n]
    if {![regexp {^corner\s+ssb_db\s+dsb_db\s+cg_db\s} [lindex $lines 0]]} {
        Fail "$path: the Noise figure section has no header line"
    }
    set number {[-+]?[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?}
    set rows {}
    foreach line [lrange $lines 1 end] {
        if {![regexp "^(\\w+)\\s+($number)\\s+($number)\\s+($number)\\s" $line -> corner ssb dsb gain]} {
            Fail "$path: unreadable line in the Noise figure section: $line"
        }
        lappend rows [list $corner [format %.1f $ssb] [format %.1f $dsb] [format %.1f $gain]]
    }
    if {[llength $rows] != 4} {
        Fail "$path: the Noise figure section holds [llength $rows] corners, not 4"
    }
    set title ""
    regexp {^# (generated [^\n]*)} $text -> title
    set header {Corner "SSB noise figure, dB" "DSB noise figure, dB" "Conversion gain used, dB"}
    return "[list_table $header $rows]\n\nAn estimate from .noise with the LO stopped at points of its cycle, not a periodic noise analysis. From $path, $title."
}

proc datasheet::Signed {value} {
    if {$value eq "withheld"} {
        return withheld
    }
    format %+.1f $value
}

proc datasheet::lo_range_part {path} {
    if {![file exists $path]} {
        return "LO power range over which the rows hold: not yet run (make lo_power)."
    }
    set text [slurp $path]
    if {![regexp {(?s)\n## Range\n\n(.*?)(?:\n\n|\n*$)} $text -> range]} {
        Fail "$path has no Range section"
    }
    return "[string map {\n " "} [string trim $range]] From $path (make lo_power), on the extracted core."
}

proc datasheet::compression_part {path} {
    if {![file exists $path]} {
        return "Input-referred 1 dB compression: not yet run (make compression)."
    }
    set text [slurp $path]
    if {![regexp {(?s)\n## Input-referred 1 dB compression\n\n(.*?)(?:\n\n|\n*$)} $text -> table]} {
        Fail "$path has no section on the input-referred 1 dB compression"
    }
    set block [join [lmap line [split [string trimright $table] \n] {string cat "   " $line}] \n]
    return "Input-referred 1 dB compression on the extracted core, from $path (make compression):\n\n::\n\n$block"
}

# pins of the drawn core from its Magic labels, in um from the lower-left corner of its bounding box
proc datasheet::pin_part {cell mag spice} {
    if {![file exists $mag]} {
        Fail "no $mag, which make layout draws"
    }
    set text [slurp $mag]
    if {![regexp {(?n)^tech sky130A$} $text] || ![regexp {(?n)^magscale 1 2$} $text]} {
        Fail "$mag is not a sky130A cell at magscale 1 2"
    }
    if {[regexp {(?n)^array } $text]} {
        Fail "$mag holds an arrayed instance, which is not read"
    }
    set unit 0.005
    set xs {}
    set ys {}
    set layer ""
    set transform {}
    set labels {}
    foreach line [split $text \n] {
        if {[regexp {^<< (\w+) >>$} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2] && $layer ni {checkpaint labels}} {
            lappend xs $x1 $x2
            lappend ys $y1 $y2
        } elseif {[regexp {^use } $line]} {
            set transform {}
        } elseif {[regexp {^transform (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> a b c d e f]} {
            set transform [list $a $b $c $d $e $f]
        } elseif {[regexp {^box (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            if {![llength $transform]} {
                Fail "$mag: an instance box without a transform"
            }
            lassign $transform a b c d e f
            foreach x [list $x1 $x2] {
                foreach y [list $y1 $y2] {
                    lappend xs [expr {$a * $x + $b * $y + $c}]
                    lappend ys [expr {$d * $x + $e * $y + $f}]
                }
            }
        } elseif {[regexp {^rlabel (\w+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) -?\d+ (\S+)$} $line -> label_layer x1 y1 x2 y2 net]} {
            set label [list $net $label_layer [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
            lappend xs $x1 $x2
            lappend ys $y1 $y2
        } elseif {[regexp {^port \d+ } $line] && [info exists label]} {
            dict set labels [lindex $label 0] [lrange $label 1 end]
            unset label
        }
    }
    if {![llength $xs]} {
        Fail "$mag holds no geometry"
    }
    set left [tcl::mathfunc::min {*}$xs]
    set right [tcl::mathfunc::max {*}$xs]
    set bottom [tcl::mathfunc::min {*}$ys]
    set top [tcl::mathfunc::max {*}$ys]
    set width [expr {($right - $left) * $unit}]
    set height [expr {($top - $bottom) * $unit}]

    if {![regexp "(?n)^(?:\\*\\*)?\\.subckt $cell (.*)\$" [slurp $spice] -> ports]} {
        Fail "$spice has no .subckt $cell"
    }
    set ports [regexp -all -inline {\S+} $ports]
    set missing [lmap port $ports {expr {[dict exists $labels $port] ? [continue] : $port}}]
    set extra [lmap net [dict keys $labels] {expr {$net in $ports ? [continue] : $net}}]
    if {[llength $missing] || [llength $extra]} {
        Fail "the labels of $mag and the ports of $cell in $spice differ: missing [join $missing {, }], extra [join $extra {, }]"
    }

    set rows {}
    foreach port $ports {
        lassign [dict get $labels $port] label_layer x y
        set x_um [expr {($x - $left) * $unit}]
        set y_um [expr {($y - $bottom) * $unit}]
        set edges {}
        foreach {name distance} [list left $x_um right [expr {$width - $x_um}] bottom $y_um top [expr {$height - $y_um}]] {
            if {$distance <= 5.0} {
                lappend edges $name
            }
        }
        set edge [expr {[llength $edges] ? "[join $edges { and }] edge" : "inside"}]
        lappend rows [list $port $label_layer [format %.1f $x_um] [format %.1f $y_um] $edge]
    }
    set area [expr {$width * $height}]
    set table [list_table {Pin Layer "x, um" "y, um" Edge} $rows]
    return "$table\n\nThe bounding box is [format %.1f $width] um by [format %.1f $height] um, [format %.0f $area] um2. Pins and box are read from $mag, which make layout draws from layout/$cell.tcl, and positions are label centres from the lower-left corner. A pin within 5 um of an edge is named by that edge."
}

proc datasheet::write {path text} {
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
}

if {![info exists argv0] || [file normalize $argv0] ne [file normalize [info script]]} {
    return
}

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set extracted_path runs/signoff_values.csv
if {$argv eq "--from-build"} {
    set extracted_path build/signoff/mixer/spec/values.csv
} elseif {[llength $argv]} {
    puts stderr "usage: tclsh scripts/datasheet.tcl ?--from-build?"
    exit 1
}

if {[catch {
    if {![file exists $extracted_path]} {
        datasheet::Fail "no $extracted_path, which make record keeps from the sign-off run; use --from-build to read the last sign-off run in build/"
    }
    set config [datasheet::read_config signoff/mixer.toml]
    set schematic [datasheet::read_values runs/schematic_values.csv]
    set extracted [datasheet::read_values $extracted_path]

    datasheet::known_rows $config $schematic runs/schematic_values.csv
    datasheet::known_rows $config $extracted $extracted_path

    set intro "Every row of signoff/mixer.toml, the specification's rows first, with one line a corner and point. The schematic column is from runs/schematic_values.csv, kept from the last make schematic_table run (signoff sim --schematic of every bench)."
    if {$extracted_path eq "runs/signoff_values.csv"} {
        append intro " The extracted and model columns are from $extracted_path, kept by scripts/keep_table.tcl from the sign-off run of signoff/mixer.toml that its first line names, in which rf_core, if_amp and bias are extracted, each with its parallel fingers merged. A row that the sign-off does not measure at every corner has no per-corner values there, so its model cells read not run."
    } else {
        append intro " The extracted and model columns are from the last sign-off run of signoff/mixer.toml, in which rf_core, if_amp and bias are extracted, each with its parallel fingers merged, read from $extracted_path because runs/signoff_values.csv was not kept yet."
    }
    append intro " Where a run has no line for a corner the cell reads \"not run\", and where its line has no figure it reads \"no value\". Rows that the model does not cover have no model column."

    set parts [list \
        modes [datasheet::modes_part runs/modes.txt] \
        lo_range [datasheet::lo_range_part runs/lo_power.txt] \
        compression [datasheet::compression_part runs/compression.txt] \
        supply [datasheet::supply_part runs/supply_split.txt] \
        pins [datasheet::pin_part rf_core build/layout/rf_core.mag spice/rf_core.spice] \
        pins_if_amp [datasheet::pin_part if_amp build/layout/if_amp.mag spice/if_amp.spice] \
        pins_bias [datasheet::pin_part bias build/layout/bias.mag build/xschem/bias.spice] \
        noise [datasheet::noise_part runs/noise.txt] \
        rows "$intro\n\n[datasheet::rows_part $config $schematic $extracted {"make schematic_table" "sign-off run"}]"]
} message]} {
    puts stderr $message
    exit 1
}

set sources [list signoff/mixer.limits.toml signoff/mixer.toml runs/schematic_values.csv $extracted_path \
    runs/modes.txt runs/noise.txt runs/supply_split.txt runs/lo_power.txt runs/compression.txt build/layout/rf_core.mag build/layout/if_amp.mag build/layout/bias.mag]
set text ".. generated by scripts/datasheet.tcl (make datasheet) from [join $sources {, }]\n"
foreach {name part} $parts {
    append text "\n.. part $name\n\n$part\n"
}
append text "\n.. part end\n"
datasheet::write doc/datasheet_rows.rst $text
puts "wrote doc/datasheet_rows.rst"
