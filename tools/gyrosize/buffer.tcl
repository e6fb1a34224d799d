# Buffer: input capacitance of one half

namespace eval ::gyrosize::buffer {
    variable pi [expr {acos(-1)}]

    # Frequencies of the input admittance, 1 to 6 GHz in steps of 0.25 GHz
    variable frequencies {}
    for {set k 0} {$k <= 20} {incr k} {
        lappend frequencies [expr {1e9 + 0.25e9 * $k}]
    }
}

# Return one half of the buffer as gyro_buffer draws it, with inp its input
proc ::gyrosize::buffer::half_lines {design} {
    ::gyrosize::cells::buffer_half $design p
}

# Write the deck of one buffer half at a corner: its input at the tank's
# voltage, vbq3 and porb tied to vdd as gyro_osc ties them, the sink biased
# by a diode of its own at the buffer's diode current, and the output loaded
# with buf_load
proc ::gyrosize::buffer::deck {kit corner design} {
    variable frequencies
    set n ::gyrosize::devices::num
    set lines [list "* gyrosize buffer half at [dict get $corner name]" \
        [::gyrosize::kit::header $kit $corner] \
        "vdd vdd 0 [$n [dict get $corner vdd]]" "vvss vss 0 0" \
        "vvbq3 vbq3 vdd 0" "vporb porb vdd 0" \
        "vin inp 0 dc [$n [dict get $design v_tank]] ac 1" \
        {*}[half_lines $design] \
        "idiode vdd vbnb [$n [::gyrosize::bias::diode_current $design]]" \
        "xmd vbnb vbnb vss vss sg13_lv_nmos w=[$n [dict get $design buf_diode_w]]u l=[$n [dict get $design buf_sink_l]]u ng=1 m=1" \
        "cload outp vss [$n [dict get $design buf_load]]" \
        ".control" "set num_threads=1" "op" \
        "let v_base = v(qp)" {echo "v_base = $&v_base"} \
        {let i_sink = abs(@n.xmp.nsg13_lv_nmos[ids])} {echo "i_sink = $&i_sink"}]
    set names {v_base i_sink}
    set k 0
    foreach f $frequencies {
        lappend lines "ac lin 1 [$n $f] [$n $f]" \
            "let cin_$k = -imag(i(vin)) / (2 * pi * [$n $f])" "echo \"cin_$k = \$&cin_$k\"" \
            "let gin_$k = -real(i(vin))" "echo \"gin_$k = \$&gin_$k\""
        lappend names cin_$k gin_$k
        incr k
    }
    lappend lines ".endc" ".end"
    list [join $lines \n] $names
}

# Read a buffer run: its table of frequency, C and G, its base voltage and
# its sink current
proc ::gyrosize::buffer::read_run {run names what} {
    variable frequencies
    set figures [::gyrosize::spice::figures $run $names $what]
    set rows {}
    set k 0
    foreach f $frequencies {
        lappend rows [list $f [dict get $figures cin_$k] [dict get $figures gin_$k]]
        incr k
    }
    dict create table $rows v_base [dict get $figures v_base] i_sink [dict get $figures i_sink]
}

# Characterise one buffer half at a corner
proc ::gyrosize::buffer::characterise {kit corner design workdir} {
    lassign [deck $kit $corner $design] text names
    set folder [file join $workdir buffer [dict get $corner name]]
    set runs [::gyrosize::spice::run $kit [list [list buffer $folder $text]] 1]
    read_run [dict get $runs buffer] $names "buffer half at [dict get $corner name] ($folder)"
}

# Return the input capacitance and conductance at a frequency, linear
# between the two rows around it
proc ::gyrosize::buffer::input_at {table frequency} {
    set first [lindex $table 0 0]
    set last [lindex $table end 0]
    if {$frequency < $first || $frequency > $last} {
        error [format "gyrosize: %.3f GHz is outside the buffer's characterised %.2f to %.2f GHz" \
            [expr {$frequency / 1e9}] [expr {$first / 1e9}] [expr {$last / 1e9}]]
    }
    for {set k 1} {$k < [llength $table]} {incr k} {
        lassign [lindex $table [expr {$k - 1}]] f0 c0 g0
        lassign [lindex $table $k] f1 c1 g1
        if {$frequency <= $f1} {
            set share [expr {($frequency - $f0) / ($f1 - $f0)}]
            return [list [expr {$c0 + $share * ($c1 - $c0)}] [expr {$g0 + $share * ($g1 - $g0)}]]
        }
    }
}
