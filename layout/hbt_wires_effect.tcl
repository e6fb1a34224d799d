# Effect of the npn13G2 terminal wires on the tank

namespace eval ::hbtwires {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable kit ihp-sg13g2

    # Largest move of a figure that leaves the wires out of the wiring table (%)
    variable limit 1.0

    # Benches, corners and figures
    variable acCorners {tt ss_cold ff_hot}
    variable acFigures {fres_ghz gres_ms}
    variable tranCorner tt
    variable tranCode 4
    variable tranFigures {vpp_mv fosc_ghz}
}

lappend auto_path [file join $::hbtwires::root tools]
package require gyrosize

# Read a SPICE file, with continuation lines joined
proc ::hbtwires::read_lines {path} {
    if {![file readable $path]} {
        error "hbt_wires: cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        if {[string match {+*} $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Return the ports and body lines of a subcircuit
proc ::hbtwires::subckt {lines name} {
    set body {}
    set inside 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {!$inside && $first eq ".subckt" && [string tolower [lindex $words 1]] eq $name} {
            set inside 1
            set ports [lrange $words 2 end]
        } elseif {$inside && $first eq ".ends"} {
            return [dict create ports $ports body $body]
        } elseif {$inside} {
            lappend body $line
        }
    }
    error "hbt_wires: no complete .subckt $name"
}

# Read the estimate's lines: device, terminal, Ohm
proc ::hbtwires::read_estimate {text} {
    set estimate [dict create]
    foreach line [split $text \n] {
        if {[string match {hbt_wires:*} $line] || [string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\S+) ([CBE]) (\S+) Ohm:} $line -> device terminal ohms]} {
            error "hbt_wires: unread estimate line '$line'"
        }
        if {![string is double -strict $ohms] || $ohms < 0 || $ohms > 1e6} {
            error "hbt_wires: $device $terminal has no usable resistance: $ohms"
        }
        if {[dict exists $estimate $device $terminal]} {
            error "hbt_wires: $device $terminal is estimated twice"
        }
        dict set estimate $device $terminal $ohms
    }
    if {![dict size $estimate]} {
        error "hbt_wires: the estimate holds no terminal"
    }
    dict for {device terminals} $estimate {
        foreach terminal {C B E} {
            if {![dict exists $terminals $terminal]} {
                error "hbt_wires: the estimate gives no $terminal for $device"
            }
        }
    }
    return $estimate
}

# Return the npn13G2 instances of a body as name, pins and line index
proc ::hbtwires::transistors {body} {
    set found {}
    set index -1
    foreach line $body {
        incr index
        set words [regexp -all -inline {\S+} $line]
        if {![regexp -nocase {^x} [lindex $words 0]]} {
            continue
        }
        set model [lsearch -regexp [lrange $words 1 end] {=}]
        set model [expr {$model < 0 ? [llength $words] - 1 : $model}]
        if {[string tolower [lindex $words $model]] ne "npn13g2"} {
            continue
        }
        set pins [lrange $words 1 [expr {$model - 1}]]
        if {[llength $pins] != 4} {
            error "hbt_wires: [lindex $words 0] has [llength $pins] pins, not 4"
        }
        lappend found [dict create name [lindex $words 0] pins [string tolower $pins] line $index]
    }
    return $found
}

# Pair each estimated device with an extracted instance on the same nets
# The schematic gives each device's nets. Instances on the same nets are
# interchangeable, so they are taken in order.
proc ::hbtwires::pair {estimate schematic extracted} {
    set pairs [dict create]
    set taken {}
    foreach device [dict keys $estimate] {
        set drawn {}
        foreach candidate $schematic {
            if {[string tolower [dict get $candidate name]] in [list [string tolower $device] x[string tolower $device]]} {
                set drawn $candidate
            }
        }
        if {$drawn eq ""} {
            puts "hbt_wires: $device is not in the schematic; left out"
            continue
        }
        set nets [lrange [dict get $drawn pins] 0 2]
        set match {}
        foreach candidate $extracted {
            if {[dict get $candidate line] ni $taken && [lrange [dict get $candidate pins] 0 2] eq $nets} {
                set match $candidate
                break
            }
        }
        if {$match eq ""} {
            error "hbt_wires: no extracted npn13G2 left on [join $nets {, }] for $device"
        }
        lappend taken [dict get $match line]
        dict set pairs $device $match
        puts "hbt_wires: $device is [dict get $match name] on [join $nets {, }]"
    }
    if {![dict size $pairs]} {
        error "hbt_wires: no estimated device is in the schematic"
    }
    return $pairs
}

# Keep the devices named, with commas between them, or all for none
proc ::hbtwires::chosen {pairs names} {
    if {$names eq ""} {
        return $pairs
    }
    set kept [dict create]
    foreach name [split $names ,] {
        if {![dict exists $pairs $name]} {
            error "hbt_wires: device $name is not among the paired devices: [join [dict keys $pairs] {, }]"
        }
        dict set kept $name [dict get $pairs $name]
    }
    return $kept
}

# Write the tank with each wire in series with its terminal
proc ::hbtwires::wired {tank estimate pairs {terminals {C B E}}} {
    set body [dict get $tank body]
    set added {}
    dict for {device match} $pairs {
        set index [dict get $match line]
        set words [regexp -all -inline {\S+} [lindex $body $index]]
        set name [string tolower $device]
        foreach terminal {C B E} position {1 2 3} {
            set ohms [dict get $estimate $device $terminal]
            if {$ohms <= 0 || $terminal ni $terminals} {
                continue
            }
            set net [lindex $words $position]
            set inner "hbtw_${name}_[string tolower $terminal]"
            lset words $position $inner
            lappend added "rhbtw_${name}_[string tolower $terminal] $net $inner [format %.6g $ohms]"
        }
        lset body $index [join $words]
    }
    return [list ".subckt gyro_tank [join [dict get $tank ports]]" {*}$body \
        "* wires at the npn13G2 terminals" {*}$added ".ends gyro_tank"]
}

# Put a tank in place of the one in a bench's cells
proc ::hbtwires::replace_tank {lines tank} {
    set out {}
    set inside 0
    set done 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {!$inside && $first eq ".subckt" && [string tolower [lindex $words 1]] eq "gyro_tank"} {
            set inside 1
            lappend out {*}$tank
            set done 1
        } elseif {$inside} {
            if {$first eq ".ends"} {
                set inside 0
            }
        } else {
            lappend out $line
        }
    }
    if {!$done || $inside} {
        error "hbt_wires: the bench's cells hold no complete gyro_tank"
    }
    return $out
}

# Return the change of a figure in percent
proc ::hbtwires::change {without with} {
    if {$without == 0} {
        error "hbt_wires: a figure of 0 without the wires has no relative change"
    }
    expr {100.0 * ($with - $without) / abs($without)}
}

# Tell whether a change is past the limit
proc ::hbtwires::past {change} {
    variable limit
    expr {abs($change) > $limit}
}

# Return the row with the largest change
proc ::hbtwires::largest {rows} {
    if {![llength $rows]} {
        error "hbt_wires: no figure to compare"
    }
    set best [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        if {abs([dict get $row change]) > abs([dict get $best change])} {
            set best $row
        }
    }
    return $best
}

# Tell whether signoff sim failed only because a row missed its limit. It then
# exits non-zero, but its decks are whole, and the study needs only those.
proc ::hbtwires::only_missed {message} {
    expr {[regexp -line {^row \S+, missed } $message]
        && ![regexp -nocase -line {error|traceback|failed|cannot|no such} $message]}
}

# Write signoff's bench decks into a folder of the study
proc ::hbtwires::decks {out jobs} {
    variable root
    variable acCorners
    variable tranCorner
    variable tranCode
    set config [file join $root signoff gyro_osc.toml]
    set ac [file join $out signoff_ac]
    set tran [file join $out signoff_tran]
    puts "hbt_wires: writing the tank_ac decks at [join $acCorners {, }]"
    if {[catch {exec signoff sim $config tank_ac --corner [join $acCorners ,] --out $ac -j $jobs 2>@1} message]} {
        if {![only_missed $message]} {
            error "hbt_wires: signoff sim tank_ac failed:\n$message"
        }
        puts "hbt_wires: signoff sim tank_ac missed a row, its decks are used all the same"
    }
    puts "hbt_wires: writing the tank_tran deck at $tranCorner, code $tranCode"
    if {[catch {exec signoff sim $config tank_tran --corner $tranCorner --at code=$tranCode --out $tran -j 1 2>@1} message]} {
        if {![only_missed $message]} {
            error "hbt_wires: signoff sim tank_tran failed:\n$message"
        }
        puts "hbt_wires: signoff sim tank_tran missed a row, its deck is used all the same"
    }
    set folders [dict create]
    foreach corner $acCorners {
        dict set folders tank_ac $corner [file join $ac spec tank_ac $corner]
    }
    set found [glob -nocomplain -type d -directory [file join $tran spec tank_tran] "${tranCorner}_code_$tranCode*"]
    if {[llength $found] != 1} {
        error "hbt_wires: signoff wrote [llength $found] tank_tran folders at $tranCorner, code $tranCode"
    }
    dict set folders tank_tran $tranCorner [lindex $found 0]
    dict for {bench corners} $folders {
        dict for {corner folder} $corners {
            foreach name {run.sp cells.spice} {
                if {![file readable [file join $folder $name]]} {
                    error "hbt_wires: signoff wrote no $name for $bench at $corner"
                }
            }
        }
    }
    return $folders
}

# Measure a transient with the bench's own post script
proc ::hbtwires::measure_tran {folder corner code} {
    variable root
    variable tranFigures
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_CORNER) $corner
    set ::env(SIGNOFF_CODE) $code
    set status [catch {exec tclsh [file join $root benches tank_tran.tcl] 2>@1} output]
    unset ::env(SIGNOFF_DIR) ::env(SIGNOFF_CORNER) ::env(SIGNOFF_CODE)
    if {$status} {
        error "hbt_wires: tank_tran's post script failed in $folder:\n$output"
    }
    return [::gyrosize::spice::figures [dict create code 0 log $output] $tranFigures "tank_tran in $folder"]
}

proc ::hbtwires::main {arguments} {
    variable root
    variable kit
    variable limit
    variable acFigures
    variable tranFigures
    variable tranCode

    # Read the options
    set options [dict create --gds build/gds/gyro_tank.gds --schematic build/netlist/gyro_tank.spice \
        --extracted build/extracted/gyro_tank.spice --out build/hbt_wires --jobs 2 --terminals CBE --devices ""]
    set past 0
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        if {$option eq "--past-hbt"} {
            set past 1
        } elseif {[dict exists $options $option] && [llength $arguments]} {
            set arguments [lassign $arguments value]
            dict set options $option $value
        } else {
            error "hbt_wires: unknown option or missing value: $option\nusage: hbt_wires_effect.tcl\
                ?--gds FILE? ?--schematic FILE? ?--extracted FILE? ?--out DIR? ?--jobs N?\
                ?--terminals CBE? ?--devices Q2A,Q2B? ?--past-hbt?"
        }
    }
    set terminals [split [dict get $options --terminals] ""]
    if {![llength $terminals] || [llength [lsearch -all -inline -not -regexp $terminals {^[CBE]$}]]} {
        error "hbt_wires: --terminals takes letters of C, B and E, not [dict get $options --terminals]"
    }
    set jobs [dict get $options --jobs]
    if {![string is integer -strict $jobs] || $jobs < 1 || $jobs > 2} {
        error "hbt_wires: --jobs must be 1 or 2, not $jobs"
    }
    set out [file normalize [dict get $options --out]]
    file mkdir $out

    # Estimate the wires from the layout
    set python [expr {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne "" ? $::env(PYTHON_EXE) : "python3"}]
    set command [list $python [file join $root layout hbt_wires.py] [dict get $options --gds]]
    if {$past} {
        lappend command --past-hbt
    }
    puts "hbt_wires: [join $command]"
    if {[catch {exec {*}$command 2>@1} text]} {
        error "hbt_wires: the estimate failed:\n$text"
    }
    puts $text
    set estimate [read_estimate $text]

    # Pair the devices and write the tank with its wires
    set schematic [transistors [dict get [subckt [read_lines [dict get $options --schematic]] gyro_tank] body]]
    set tank [subckt [read_lines [dict get $options --extracted]] gyro_tank]
    set pairs [chosen [pair $estimate $schematic [transistors [dict get $tank body]]] \
        [dict get $options --devices]]
    set plain [list ".subckt gyro_tank [join [dict get $tank ports]]" {*}[dict get $tank body] ".ends gyro_tank"]
    set variants [dict create without $plain with [wired $tank $estimate $pairs $terminals]]

    # Prepare each run beside its own copy of the cells
    set folders [decks $out $jobs]
    set runs {}
    dict for {bench corners} $folders {
        dict for {corner folder} $corners {
            set cells [read_lines [file join $folder cells.spice]]
            set deck [join [read_lines [file join $folder run.sp]] \n]
            dict for {variant lines} $variants {
                set place [file join $out runs ${bench}_${corner}_$variant]
                file delete -force $place
                file mkdir $place
                set channel [open [file join $place cells.spice] w]
                puts $channel [join [replace_tank $cells $lines] \n]
                close $channel
                set text [string map [list ".include cells.spice" ".include [file join $place cells.spice]"] $deck]
                lappend runs [list [list $bench $corner $variant] [file join $place ngspice] $text]
                puts "hbt_wires: queued $bench at $corner, $variant the wires"
            }
        }
    }
    set done [::gyrosize::spice::run $kit $runs $jobs]

    # Read the figures
    set figures [dict create]
    foreach run $runs {
        lassign $run key folder
        lassign $key bench corner variant
        set result [dict get $done $key]
        if {$bench eq "tank_ac"} {
            set values [::gyrosize::spice::figures $result $acFigures "tank_ac at $corner, $variant the wires"]
        } else {
            if {[dict get $result code] != 0} {
                error "hbt_wires: tank_tran at $corner, $variant the wires, ended with code [dict get $result code]"
            }
            set values [measure_tran $folder $corner $tranCode]
        }
        dict set figures $bench $corner $variant $values
        puts "hbt_wires: finished $bench at $corner, $variant the wires"
    }

    # Compare and print the table
    set rows {}
    set table [list "| Bench | Corner | Figure | Without | With | Change |" "|---|---|---|---|---|---|"]
    dict for {bench corners} $figures {
        set names [expr {$bench eq "tank_ac" ? $acFigures : $tranFigures}]
        dict for {corner variants} $corners {
            foreach name $names {
                set without [dict get $variants without $name]
                set with [dict get $variants with $name]
                set moved [change $without $with]
                lappend rows [dict create bench $bench corner $corner figure $name change $moved]
                lappend table [format "| %s | %s | %s | %.5g | %.5g | %+.2f%% |" $bench $corner $name $without $with $moved]
            }
        }
    }
    puts [join $table \n]
    set channel [open [file join $out table.md] w]
    puts $channel [join $table \n]
    close $channel
    set worst [largest $rows]
    set verdict [expr {[past [dict get $worst change]] ? "more than" : "no more than"}]
    puts [format "hbt_wires: largest change %+.2f%% (%s at %s), %s %g%%" [dict get $worst change] \
        [dict get $worst figure] [dict get $worst corner] $verdict $limit]
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::hbtwires::main $::argv} code]} {
        puts stderr $code
        exit 1
    }
    exit $code
}
