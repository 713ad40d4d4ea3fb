# Parameters of the Verilog-A model (models/lna.va) from the block runs of one corner

source [file join [file dirname [info script]] sparam.tcl]

namespace eval model {
    variable pi [expr {acos(-1.0)}]
}

# Input match as a series R, L and C. R is the resistance at the centre, and L and C give
# the reactance at the two band edges exactly:
#   X = w L - 1 / (w C)
# A fit that needs a negative L or C (a reactance that falls with frequency) is an error,
# because the port, its sign or the band is then wrong.
proc model::series_rlc {table name centre low high {z0 50.0}} {
    variable pi
    lassign [sparam::impedance [sparam::at $table $name $centre] $z0] resistance -
    lassign [sparam::impedance [sparam::at $table $name $low] $z0] - below
    lassign [sparam::impedance [sparam::at $table $name $high] $z0] - above
    if {$high <= $low} {
        error "band edges $low and $high Hz are not in order"
    }
    set w1 [expr {2.0 * $pi * $low}]
    set w2 [expr {2.0 * $pi * $high}]
    # w1 L - E / w1 = X1 and w2 L - E / w2 = X2, with E = 1 / C
    set determinant [expr {-$w1 / $w2 + $w2 / $w1}]
    set inductance [expr {(-$below / $w2 + $above / $w1) / $determinant}]
    set elastance [expr {($w1 * $above - $w2 * $below) / $determinant}]
    if {$resistance <= 0.0} {
        error "[dict get $table path]: $name at $centre Hz has a resistance of $resistance ohm"
    }
    if {$inductance <= 0.0 || $elastance <= 0.0} {
        error "[dict get $table path]: $name from $low to $high Hz is no series RLC\
            (X from $below to $above ohm)"
    }
    dict create r $resistance l $inductance c [expr {1.0 / $elastance}]
}

# T = v(gate) / a of the fitted input, a being the incident wave: 2 Zc / (z0 + Zin)
proc model::input_transfer {rlc frequency {z0 50.0}} {
    variable pi
    set w [expr {2.0 * $pi * $frequency}]
    set zc [list 0.0 [expr {-2.0 / ($w * [dict get $rlc c])}]]
    set zin [list [expr {$z0 + [dict get $rlc r]}] \
        [expr {$w * [dict get $rlc l] - 1.0 / ($w * [dict get $rlc c])}]]
    sparam::cdiv $zc $zin
}

# The tank is what S21 holds beyond the input transfer: H = S21 / T. Its centre is the
# peak of |H| between low and high, and its Q is the centre over the 3 dB width, read by
# linear interpolation. Both 3 dB points must lie inside the sweep.
proc model::tank {table name rlc low high {z0 50.0}} {
    set frequencies {}
    set magnitudes {}
    foreach f [dict get $table frequency] s21 [sparam::column $table $name] {
        lappend frequencies $f
        lappend magnitudes [sparam::cabs [sparam::cdiv $s21 [input_transfer $rlc $f $z0]]]
    }
    set peak -1
    set index 0
    foreach f $frequencies m $magnitudes {
        if {$f >= $low && $f <= $high && ($peak < 0 || $m > [lindex $magnitudes $peak])} {
            set peak $index
        }
        incr index
    }
    if {$peak < 0} {
        error "[dict get $table path]: no point of $name between $low and $high Hz"
    }
    set f [lindex $frequencies $peak]
    if {$peak == 0 || $peak == [llength $frequencies] - 1
            || [lindex $frequencies $peak-1] < $low || [lindex $frequencies $peak+1] > $high} {
        error "[dict get $table path]: the tank peak of $name is at $f Hz, on the edge of\
            the $low to $high Hz that it is sought in"
    }
    set level [expr {[lindex $magnitudes $peak] / sqrt(2.0)}]
    set lower [crossing $frequencies $magnitudes $peak -1 $level]
    set upper [crossing $frequencies $magnitudes $peak 1 $level]
    if {$lower eq "" || $upper eq ""} {
        error "[dict get $table path]: a 3 dB point of the tank in $name lies outside the sweep"
    }
    set centre [lindex $frequencies $peak]
    dict create f $centre q [expr {$centre / ($upper - $lower)}]
}

# First frequency from the peak, walking by direction, at which the magnitude falls to level
proc model::crossing {frequencies magnitudes peak direction level} {
    set index $peak
    while {1} {
        set next [expr {$index + $direction}]
        if {$next < 0 || $next >= [llength $frequencies]} {
            return ""
        }
        set m0 [lindex $magnitudes $index]
        set m1 [lindex $magnitudes $next]
        if {$m1 <= $level} {
            set f0 [lindex $frequencies $index]
            set f1 [lindex $frequencies $next]
            return [expr {$f0 + ($f1 - $f0) * ($m0 - $level) / ($m0 - $m1)}]
        }
        set index $next
    }
}

# Input IIP3 in dBm available, of a cubic at the gate behind the transfer T:
# A_IP3^2 = 4 / (3 |a3| |T|^2), P = A^2 / (2 z0)
proc model::iip3_dbm {a3 transfer {z0 50.0}} {
    if {$a3 == 0.0} {
        error "a3 is zero, so there is no intercept"
    }
    set t2 [expr {[sparam::cabs $transfer] ** 2}]
    set amplitude2 [expr {4.0 / (3.0 * abs($a3) * $t2)}]
    expr {10.0 * log10($amplitude2 / (2.0 * $z0) / 1e-3)}
}

# Incident-wave amplitude in volts of an available power in dBm
proc model::amplitude {dbm {z0 50.0}} {
    expr {sqrt(2.0 * $z0 * 1e-3 * pow(10.0, $dbm / 10.0))}
}

proc model::phase_deg {value} {
    variable pi
    lassign $value re im
    expr {atan2($im, $re) * 180.0 / $pi}
}

# The .model card of one corner
proc model::card {name parameters} {
    set lines [list ".model $name lna"]
    foreach key [lsort [dict keys $parameters]] {
        lappend lines [format "+ %s=%.9g" $key [dict get $parameters $key]]
    }
    join $lines \n
}

# Input intercept in dBm from one two-tone point: IIP3 = Pin + (Pfund - Pim3) / 2
proc model::intercept {input fundamental third} {
    if {$third >= $fundamental} {
        error "the third-order product ($third dBm) is not below the fundamental ($fundamental dBm)"
    }
    expr {$input + ($fundamental - $third) / 2.0}
}

# Input 1 dB compression point: the first input power at which the gain has fallen 1 dB
# under that of the lowest power, by linear interpolation between points
proc model::compression_point {inputs outputs} {
    if {[llength $inputs] < 2 || [llength $inputs] != [llength $outputs]} {
        error "compression needs two or more input powers, each with its output power"
    }
    set previous_input ""
    foreach input $inputs output $outputs {
        set gain [expr {$output - $input}]
        if {$previous_input eq ""} {
            set small_signal $gain
        } else {
            if {$input <= $previous_input} {
                error "input powers must rise ($previous_input then $input dBm)"
            }
            set drop [expr {$small_signal - $gain}]
            if {$drop >= 1.0} {
                return [expr {$previous_input + ($input - $previous_input) \
                    * (1.0 - $previous_drop) / ($drop - $previous_drop)}]
            }
        }
        set previous_input $input
        set previous_drop [expr {$small_signal - $gain}]
    }
    error "the gain falls by less than 1 dB up to $previous_input dBm"
}

# Output power in dBm of an amplitude into z0
proc model::dbm {amplitude {z0 50.0}} {
    if {![string is double -strict $amplitude] || $amplitude <= 0.0} {
        error "amplitude '$amplitude' is not a positive number"
    }
    expr {10.0 * log10($amplitude * $amplitude / (2.0 * $z0) / 1e-3)}
}

# One two-tone point through the amplifier. Tones is a dict of the output's components,
# each {amplitude phase} in volts and radians of a sin(wt + phase): fund at the centre,
# upper at the second tone, low and high the products at 2 f1 - f2 and 2 f2 - f1. The
# intercept uses the mean product in dB. For a memoryless cubic behind linear filters each
# product's phase less that of its tones (2 p1 - p2) is that of a3 plus a second difference
# of the filter's phase, which is small near the centre, so the mean cosine of the two
# (alignment, -1 to 1) gives the sign of a3.
proc model::two_tone_point {input tones} {
    foreach key {fund upper low high} {
        if {![dict exists $tones $key] || [llength [dict get $tones $key]] != 2} {
            error "no amplitude and phase for the component '$key'"
        }
        lassign [dict get $tones $key] amplitude phase
        if {![string is double -strict $phase]} {
            error "phase '$phase' of the component '$key' is not a number"
        }
        set level($key) [dbm $amplitude]
        set angle($key) $phase
    }
    set third [expr {($level(low) + $level(high)) / 2.0}]
    set lower [expr {$angle(low) - 2.0 * $angle(fund) + $angle(upper)}]
    set higher [expr {$angle(high) - 2.0 * $angle(upper) + $angle(fund)}]
    dict create fundamental $level(fund) third $third \
        iip3 [intercept $input $level(fund) $third] \
        alignment [expr {(cos($lower) + cos($higher)) / 2.0}]
}

# a3 of the cubic whose intercept behind the transfer T is iip3 dBm available, with the
# sign given (the inverse of model::iip3_dbm)
proc model::cubic_of_intercept {iip3 transfer sign} {
    if {$sign != 1 && $sign != -1} {
        error "the sign of a3 must be 1 or -1, not '$sign'"
    }
    set t2 [expr {[sparam::cabs $transfer] ** 2}]
    if {$t2 <= 0.0} {
        error "the input transfer is zero"
    }
    set amplitude [amplitude $iip3]
    expr {$sign * 4.0 / (3.0 * $t2 * $amplitude * $amplitude)}
}
