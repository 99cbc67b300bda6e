# Datasheet results and open items from a sign-off run folder

namespace eval datasheet_table {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Where each bench's figures come from. The comparator bench runs the
    # comparator's own schematic. Every other analog bench includes osc_core,
    # which signoff replaces with its extracted layout, although values.csv
    # labels those figures "schematic".
    variable sources {
        comparator schematic
        model model
        sequencer_tb RTL
        flow {routed netlist}
        osc {extracted core} drift {extracted core} mc {extracted core}
        wake {extracted core} wake_mid {extracted core} wake_pulse {extracted core}
        supply_ramp {extracted core}
        pd {extracted core} vi_loop {extracted core} startup {extracted core}
        core {extracted core} core_recover {extracted core} trim {extracted core}
        jitter {extracted core}
    }
}

proc datasheet_table::read_text {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "$path: empty"
    }
    return $text
}

# TOML value: a quoted string, a number or a boolean. Arrays and inline
# tables are kept as their text, since no row field needs them.
proc datasheet_table::toml_value {path number text} {
    set text [string trim $text]
    if {[regexp {^"((?:[^"\\]|\\.)*)"\s*(#.*)?$} $text -> value]} {
        return [subst -nocommands -novariables $value]
    }
    regsub {\s*#.*$} $text {} text
    if {[string is double -strict $text] || $text in {true false}} {
        return $text
    }
    if {[string index $text 0] in {[ \{}} {
        return $text
    }
    error "$path line $number: cannot read the value '$text'"
}

# [[spec]] rows of a configuration and of the files it includes, in the
# order that signoff lists them: included rows first
proc datasheet_table::read_config {path} {
    variable root
    set text [read_text $path]
    set included {}
    set rows {}
    set section ""
    set row {}
    set number 0
    set open_array ""
    foreach line [split $text "\n"] {
        incr number
        if {$open_array ne ""} {
            if {[string first "\]" $line] >= 0} {
                set open_array ""
            }
            continue
        }
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[\s*([\w.]+)\s*\]\]$} $line -> name] || [regexp {^\[\s*([\w.]+)\s*\]$} $line -> name]} {
            if {$section eq "spec"} {
                lappend rows $row
            }
            set section $name
            set row {}
            continue
        }
        if {![regexp {^([\w.-]+)\s*=\s*(.*)$} $line -> key value]} {
            error "$path line $number: not a key = value line"
        }
        if {[string index $value 0] eq "\[" && [string first "\]" $value] < 0} {
            set open_array $key
            continue
        }
        set value [toml_value $path $number $value]
        if {$section eq "" && $key eq "include"} {
            lappend included $value
        } elseif {$section eq "spec"} {
            dict set row $key $value
        }
    }
    if {$section eq "spec"} {
        lappend rows $row
    }
    if {$open_array ne ""} {
        error "$path: array '$open_array' is not closed"
    }

    set all {}
    foreach include $included {
        set include_path $include
        if {[file pathtype $include] eq "relative"} {
            set include_path [file join $root $include]
            if {![file exists $include_path]} {
                set include_path [file join [file dirname $path] $include]
            }
        }
        lappend all {*}[read_config $include_path]
    }
    lappend all {*}$rows
    set names {}
    foreach row $all {
        foreach key {name about figure} {
            if {![dict exists $row $key]} {
                error "$path: a \[\[spec\]\] row has no $key"
            }
        }
        if {[dict get $row name] in $names} {
            error "$path: row [dict get $row name] is defined twice"
        }
        lappend names [dict get $row name]
    }
    return $all
}

# One CSV line, with double-quoted fields that may hold commas
proc datasheet_table::csv_fields {line} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set i 0} {$i < $length} {incr i} {
        set character [string index $line $i]
        if {$quoted} {
            if {$character eq "\""} {
                if {[string index $line [expr {$i + 1}]] eq "\""} {
                    append field "\""
                    incr i
                } else {
                    set quoted 0
                }
            } else {
                append field $character
            }
        } elseif {$character eq "\""} {
            set quoted 1
        } elseif {$character eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $character
        }
    }
    if {$quoted} {
        error "unclosed quote"
    }
    lappend fields $field
    return $fields
}

# values.csv as a dict: row name -> list of {where value}. A row with an
# empty value has no figure and is left out.
proc datasheet_table::read_values {path} {
    set lines [split [string trimright [read_text $path] "\n"] "\n"]
    set header [string trimright [lindex $lines 0] "\r"]
    if {$header ne "row,where,value,unit,netlist"} {
        error "$path: header is '$header', not 'row,where,value,unit,netlist'"
    }
    set values [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trimright $line "\r"]
        if {[catch {csv_fields $line} fields]} {
            error "$path line $number: $fields"
        }
        if {[llength $fields] != 5} {
            error "$path line $number: [llength $fields] fields where the header has 5"
        }
        lassign $fields row where value
        if {$row eq ""} {
            error "$path line $number: no row name"
        }
        if {$value eq ""} {
            continue
        }
        if {![string is double -strict $value]} {
            error "$path line $number: value '$value' is not a number"
        }
        dict lappend values $row [list $where $value]
    }
    return $values
}

# table.md as a dict: row text -> status
proc datasheet_table::read_statuses {path} {
    set statuses [dict create]
    set columns {}
    set number 0
    foreach line [split [read_text $path] "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {![regexp {^\|(.*)\|$} $line -> inner]} {
            error "$path line $number: not a table row"
        }
        set cells {}
        foreach cell [split $inner |] {
            lappend cells [string trim $cell]
        }
        if {[llength $columns] == 0} {
            set columns $cells
            foreach name {Row Status} {
                if {$name ni $columns} {
                    error "$path: no column '$name'"
                }
            }
            continue
        }
        if {[regexp {^[-: ]*$} [join $cells ""]]} {
            continue
        }
        if {[llength $cells] != [llength $columns]} {
            error "$path line $number: [llength $cells] cells where the header has [llength $columns]"
        }
        dict set statuses [lindex $cells [lsearch $columns Row]] [lindex $cells [lsearch $columns Status]]
    }
    if {[dict size $statuses] == 0} {
        error "$path: no rows"
    }
    return $statuses
}

# signoff/pending as a list of {key reason}
proc datasheet_table::read_pending {path} {
    set items {}
    set number 0
    foreach line [split [read_text $path] "\n"] {
        incr number
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            error "$path line $number: no reason after the key"
        }
        lappend items [list $key [string trim $reason]]
    }
    return $items
}

# Worst of {where value} pairs against the row's limits: the largest under a
# maximum, the smallest over a minimum, and the one nearest to or furthest
# past either limit when there are both. Ties keep the first.
proc datasheet_table::worst {row points} {
    set best {}
    set best_score ""
    foreach point $points {
        set value [lindex $point 1]
        set margins {}
        if {[dict exists $row min]} {
            lappend margins [expr {$value - [dict get $row min]}]
        }
        if {[dict exists $row max]} {
            lappend margins [expr {[dict get $row max] - $value}]
        }
        if {[llength $margins] == 0} {
            set score [expr {-$value}]
        } else {
            set score [tcl::mathfunc::min {*}$margins]
        }
        if {$best_score eq "" || $score < $best_score} {
            set best $point
            set best_score $score
        }
    }
    return $best
}

proc datasheet_table::within {row value} {
    expr {(![dict exists $row min] || $value >= [dict get $row min])
        && (![dict exists $row max] || $value <= [dict get $row max])}
}

proc datasheet_table::number {value} {
    if {$value == round($value) && abs($value) < 1e6} {
        return [format %.0f $value]
    }
    set text [format %#.4g $value]
    if {[string first e $text] < 0} {
        set text [string trimright $text .]
    }
    return $text
}

proc datasheet_table::with_unit {text row} {
    if {[dict exists $row unit] && [dict get $row unit] ne ""} {
        return "$text [dict get $row unit]"
    }
    return $text
}

proc datasheet_table::limit_text {row} {
    set min [expr {[dict exists $row min] ? [regsub {\.0+$} [dict get $row min] ""] : ""}]
    set max [expr {[dict exists $row max] ? [regsub {\.0+$} [dict get $row max] ""] : ""}]
    if {$min ne "" && $max ne ""} {
        if {$min == $max} {
            return [with_unit "exactly $min" $row]
        }
        return [with_unit "$min to $max" $row]
    } elseif {$max ne ""} {
        return [with_unit "at most $max" $row]
    } elseif {$min ne ""} {
        return [with_unit "at least $min" $row]
    }
    return "none"
}

proc datasheet_table::source {row} {
    variable sources
    set figure [dict get $row figure]
    # The trim bench's code and step come from the model's trim table
    switch -- $figure {
        trim.model_error_pct {
            return "model against extracted core"
        }
        trim.code - trim.step_pct {
            return model
        }
    }
    set bench [lindex [split $figure .] 0]
    if {![dict exists $sources $bench]} {
        error "row [dict get $row name]: no source is known for bench '$bench'"
    }
    return [dict get $sources $bench]
}

# One dict per row: text, limit, figure, where, source, bench, status
proc datasheet_table::rows {config values statuses} {
    set result {}
    set names {}
    foreach row $config {
        set name [dict get $row name]
        lappend names $name
        set about [dict get $row about]
        if {![dict exists $statuses $about]} {
            error "row $name is not in the run's table, so the run was made from another configuration"
        }
        set stretch [expr {[dict exists $row stretch] && [dict get $row stretch]}]
        set line [dict create name $name text $about limit [limit_text $row] bench [lindex [split [dict get $row figure] .] 0]]
        if {[dict exists $values $name]} {
            lassign [worst $row [dict get $values $name]] where value
            if {![dict exists $row min] && ![dict exists $row max]} {
                set status "measured"
            } else {
                set status [expr {[within $row $value] ? "met" : "missed"}]
            }
            dict set line figure [with_unit [number $value] $row]
            dict set line where $where
            dict set line source [source $row]
        } else {
            set status "not measured"
            dict set line figure ""
            dict set line where ""
            dict set line source ""
        }
        set reported [dict get $statuses $about]
        if {![string match "$status*" $reported]} {
            error "row $name: the run's table says '$reported', but its values give '$status'"
        }
        if {$stretch} {
            append status " (stretch)"
        }
        dict set line status $status
        lappend result $line
    }
    dict for {name points} $values {
        if {$name ni $names} {
            error "values.csv has row '$name', which the configuration does not define"
        }
    }
    return $result
}

# Open items: a spec row's key gives its text, a crossing its row or bench
# and its point
proc datasheet_table::open_items {config pending} {
    set abouts [dict create]
    foreach row $config {
        dict set abouts [dict get $row name] [dict get $row about]
    }
    set items {}
    foreach entry $pending {
        lassign $entry key reason
        set parts [split $key :]
        if {[llength $parts] == 3 && [lindex $parts 1] eq "spec"} {
            set name [lindex $parts 2]
            if {![dict exists $abouts $name]} {
                error "pending item $key names no row of the configuration"
            }
            set item [dict get $abouts $name]
        } elseif {[llength $parts] == 3 && [lindex $parts 0] eq "crossing"} {
            set name [lindex $parts 2]
            if {[dict exists $abouts $name]} {
                set item "[dict get $abouts $name] (crossing [lindex $parts 1])"
            } else {
                set item "Bench ``$name`` (crossing [lindex $parts 1])"
            }
        } elseif {[llength $parts] == 1} {
            set item "``$key``"
        } else {
            error "pending item $key is not a spec row, a crossing or a part"
        }
        lappend items [list $item $reason]
    }
    return $items
}

# reStructuredText list-table
proc datasheet_table::list_table {title widths header rows} {
    set text [string trimright ".. list-table:: $title"]
    append text "\n   :header-rows: 1\n   :widths: $widths\n\n"
    foreach row [linsert $rows 0 $header] {
        set first 1
        foreach cell $row {
            set cell [string map {"\n" " "} $cell]
            if {$cell eq ""} {
                set cell "\\"
            }
            append text [expr {$first ? "   * - " : "     - "}] $cell "\n"
            set first 0
        }
    }
    return $text
}

# A run folder outside this clone is named by its last three parts
# (build/signoff/NAME), so that no other machine's path is written.
proc datasheet_table::run_label {run} {
    variable root
    set path [file normalize $run]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return [file join {*}[lrange [file split $path] end-2 end]]
}

proc datasheet_table::header {run commit} {
    return ".. Generated by scripts/datasheet_table.tcl from [run_label $run] of commit $commit. Do not edit.\n\n"
}

proc datasheet_table::render_results {run commit lines} {
    set text [header $run $commit]
    append text "The figures below come from the sign-off run of commit $commit. "
    append text "Each figure is the worst over the corners, or over the samples of a mismatch row, "
    append text "and the next column gives the corner or sample where it occurred.\n\n"
    set table {}
    foreach line $lines {
        lappend table [list [dict get $line text] [dict get $line limit] [dict get $line figure] \
            [dict get $line where] [dict get $line source] [dict get $line bench] [dict get $line status]]
    }
    append text [list_table "" "34 12 11 11 11 9 12" {Row Limit Figure {Worst at} Source Bench Status} $table]
    return $text
}

proc datasheet_table::render_open {run commit items} {
    set text [header $run $commit]
    if {[llength $items] == 0} {
        append text "Nothing stands in signoff/pending.\n"
    } else {
        append text "These items stand in signoff/pending, each with its reason.\n\n"
        append text [list_table "" "35 65" {Item Reason} $items]
    }
    return $text
}

proc datasheet_table::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc datasheet_table::main {arguments} {
    set options [dict create -run build/signoff/wake_osc -config signoff/wake_osc.toml \
        -pending signoff/pending -output doc/datasheet_results.rst -open doc/datasheet_open.rst -commit ""]
    if {[llength $arguments] % 2} {
        error "arguments come in pairs: [join [dict keys $options] {, }]"
    }
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "unknown argument $key"
        }
        dict set options $key $value
    }
    dict with options {}
    if {${-commit} eq ""} {
        error "missing -commit, the commit that the run was made from"
    }

    set config [read_config ${-config}]
    set values [read_values [file join ${-run} spec values.csv]]
    set statuses [read_statuses [file join ${-run} spec table.md]]
    set lines [rows $config $values $statuses]
    set items [open_items $config [read_pending ${-pending}]]

    write ${-output} [render_results ${-run} ${-commit} $lines]
    write ${-open} [render_open ${-run} ${-commit} $items]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet_table::main $argv} message]} {
        puts stderr "datasheet_table: $message"
        exit 1
    }
}
