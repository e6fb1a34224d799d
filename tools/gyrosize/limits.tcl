# Limits file reader

namespace eval ::gyrosize::limits {}

# Split text at top-level commas, outside strings, brackets and braces
proc ::gyrosize::limits::split_items {text} {
    set items {}
    set depth 0
    set quoted 0
    set start 0
    set length [string length $text]
    for {set i 0} {$i < $length} {incr i} {
        set char [string index $text $i]
        if {$quoted} {
            if {$char eq "\\"} {
                incr i
            } elseif {$char eq "\""} {
                set quoted 0
            }
            continue
        }
        switch -- $char {
            "\"" { set quoted 1 }
            "\[" - "\{" { incr depth }
            "\]" - "\}" { incr depth -1 }
            "," {
                if {$depth == 0} {
                    lappend items [string trim [string range $text $start [expr {$i - 1}]]]
                    set start [expr {$i + 1}]
                }
            }
        }
    }
    if {$quoted || $depth != 0} {
        error "unbalanced quotes or brackets in '$text'"
    }
    set last [string trim [string range $text $start end]]
    if {$last ne ""} {
        lappend items $last
    }
    return $items
}

# Parse one value: string, number, boolean, array or inline table
proc ::gyrosize::limits::value {text} {
    set text [string trim $text]
    if {[regexp {^"((?:[^"\\]|\\.)*)"$} $text -> body]} {
        return [string map {\\\" \" \\\\ \\} $body]
    }
    if {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        return [expr {$text + 0}]
    }
    if {$text in {true false}} {
        return [expr {$text eq "true"}]
    }
    if {[regexp {^\[(.*)\]$} $text -> body]} {
        set list {}
        foreach item [split_items $body] {
            lappend list [value $item]
        }
        return $list
    }
    if {[regexp {^\{(.*)\}$} $text -> body]} {
        set table [dict create]
        foreach item [split_items $body] {
            if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+)$} $item -> key inner]} {
                error "cannot read inline table item '$item'"
            }
            dict set table $key [value $inner]
        }
        return $table
    }
    error "cannot read value '$text'"
}

# Drop a comment that starts outside a string
proc ::gyrosize::limits::strip_comment {line} {
    set quoted 0
    set length [string length $line]
    for {set i 0} {$i < $length} {incr i} {
        set char [string index $line $i]
        if {$quoted && $char eq "\\"} {
            incr i
        } elseif {$char eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {$char eq "#" && !$quoted} {
            return [string range $line 0 [expr {$i - 1}]]
        }
    }
    return $line
}

# Read a limits file into a dict: top-level keys and one list per table array
proc ::gyrosize::limits::read_file {path} {
    if {![file readable $path]} {
        error "limits file $path cannot be read"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set top [dict create]
    set tables [dict create]
    set current ""
    set inTable 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [strip_comment $line]]
        if {$line eq ""} {
            continue
        }

        # Start a new entry of a table array
        if {[regexp {^\[\[([A-Za-z_][A-Za-z0-9_]*)\]\]$} $line -> table]} {
            if {$inTable} {
                dict lappend tables $currentTable $current
            }
            set currentTable $table
            set current [dict create]
            set inTable 1
            continue
        }

        # Read a key and its value
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+)$} $line -> key text]} {
            error "$path line $number: cannot read '$line'"
        }
        if {[catch {value $text} parsed]} {
            error "$path line $number: $parsed"
        }
        if {!$inTable} {
            if {[dict exists $top $key]} {
                error "$path line $number: key $key given twice"
            }
            dict set top $key $parsed
        } else {
            if {[dict exists $current $key]} {
                error "$path line $number: key $key given twice"
            }
            dict set current $key $parsed
        }
    }
    if {$inTable} {
        dict lappend tables $currentTable $current
    }
    dict create top $top tables $tables
}

# Return the corners of a limits file, each with every part filled in
proc ::gyrosize::limits::corners {limits} {
    if {![dict exists $limits tables corner]} {
        error "the limits file has no corners"
    }
    set corners {}
    set names {}
    foreach entry [dict get $limits tables corner] {
        foreach key {name process vdd temp} {
            if {![dict exists $entry $key]} {
                error "a corner of the limits file has no $key"
            }
        }
        set name [dict get $entry name]
        if {$name in $names} {
            error "corner $name is given twice"
        }
        lappend names $name
        set corner [dict create name $name process [dict get $entry process] \
            vdd [dict get $entry vdd] temp [dict get $entry temp] \
            res typ cap typ hbt typ]
        foreach part {res cap hbt} {
            if {[dict exists $entry $part]} {
                dict set corner $part [dict get $entry $part]
            }
        }
        lappend corners $corner
    }
    return $corners
}

# Return one spec row by name
proc ::gyrosize::limits::row {limits name} {
    if {[dict exists $limits tables spec]} {
        foreach entry [dict get $limits tables spec] {
            if {[dict exists $entry name] && [dict get $entry name] eq $name} {
                return $entry
            }
        }
    }
    error "the limits file has no row $name"
}
