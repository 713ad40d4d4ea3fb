# S-parameter tables written by ngspice wrdata, and the figures taken from them

namespace eval sparam {
    variable pi [expr {acos(-1.0)}]
    variable number {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$}
}

# Complex numbers as {re im}

proc sparam::cadd {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar + $br}] [expr {$ai + $bi}]
}

proc sparam::csub {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar - $br}] [expr {$ai - $bi}]
}

proc sparam::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc sparam::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set denominator [expr {$br * $br + $bi * $bi}]
    if {$denominator == 0.0} {
        error "complex division by zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $denominator}] \
        [expr {($ai * $br - $ar * $bi) / $denominator}]
}

proc sparam::cabs {a} {
    lassign $a ar ai
    expr {hypot($ar, $ai)}
}

proc sparam::conj {a} {
    lassign $a ar ai
    list $ar [expr {-$ai}]
}

# Reading a table

# Lines starting with # before the header are comments. ngspice writes none, but the
# generated test cases carry one to say where they came from.
proc sparam::read_table {path} {
    variable number
    if {![file readable $path]} {
        error "$path: file missing or unreadable"
    }
    set channel [open $path r]
    set lines [split [::read $channel] \n]
    close $channel

    set header {}
    set lineno 0
    foreach line $lines {
        incr lineno
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "#"} {
            continue
        }
        set header [regexp -all -inline {\S+} $trimmed]
        break
    }
    if {[llength $header] == 0} {
        error "$path: no header line"
    }
    if {[lindex $header 0] ne "frequency"} {
        error "$path: line $lineno: first column is '[lindex $header 0]', not frequency"
    }

    # a name written twice in a row is a complex vector, once a real one
    set names {}
    set spans {}
    set index 1
    while {$index < [llength $header]} {
        set name [lindex $header $index]
        if {[regexp $number $name]} {
            error "$path: line $lineno: header holds the number $name, so it is not a header"
        }
        if {$name in $names} {
            error "$path: line $lineno: column $name is written more than once"
        }
        if {[lindex $header $index+1] eq $name} {
            lappend spans $index 2
            incr index 2
        } else {
            lappend spans $index 1
            incr index 1
        }
        lappend names $name
    }

    set width [llength $header]
    set frequencies {}
    set values [dict create]
    foreach name $names {
        dict set values $name {}
    }
    foreach line [lrange $lines $lineno end] {
        incr lineno
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != $width} {
            error "$path: line $lineno: [llength $fields] fields where the header has $width"
        }
        foreach field $fields {
            if {![regexp $number $field]} {
                error "$path: line $lineno: '$field' is not a number"
            }
        }
        lappend frequencies [expr {double([lindex $fields 0])}]
        foreach name $names {start count} $spans {
            set real [expr {double([lindex $fields $start])}]
            set imaginary [expr {$count == 2 ? double([lindex $fields $start+1]) : 0.0}]
            dict lappend values $name [list $real $imaginary]
        }
    }
    if {[llength $frequencies] == 0} {
        error "$path: no data rows"
    }
    dict create path $path frequency $frequencies values $values
}

proc sparam::column {table name} {
    if {![dict exists $table values $name]} {
        error "[dict get $table path]: no column $name"
    }
    dict get $table values $name
}

# A point matches within a relative 1e-9, which covers the 9 digits that wrdata prints.
proc sparam::at {table name frequency} {
    set column [column $table $name]
    set found {}
    foreach f [dict get $table frequency] value $column {
        if {abs($f - $frequency) <= 1e-9 * abs($frequency)} {
            lappend found $value
        }
    }
    switch [llength $found] {
        0 {error "[dict get $table path]: no point at $frequency Hz"}
        1 {return [lindex $found 0]}
        default {error "[dict get $table path]: [llength $found] points at $frequency Hz"}
    }
}

# One-port as a series R-C

proc sparam::impedance {s11 {z0 50.0}} {
    set one {1.0 0.0}
    set ratio [cdiv [cadd $one $s11] [csub $one $s11]]
    list [expr {$z0 * [lindex $ratio 0]}] [expr {$z0 * [lindex $ratio 1]}]
}

# An inductive reading means the port or its sign is wrong, so it stops here instead of
# turning into a negative capacitance.
proc sparam::capacitance {s11 frequency {z0 50.0}} {
    variable pi
    lassign [impedance $s11 $z0] resistance reactance
    if {$reactance >= 0.0} {
        error "reactance is $reactance ohm at $frequency Hz, not capacitive"
    }
    expr {-1.0 / (2.0 * $pi * $frequency * $reactance)}
}

proc sparam::quality {s11 {z0 50.0}} {
    lassign [impedance $s11 $z0] resistance reactance
    if {$reactance >= 0.0} {
        error "reactance is $reactance ohm, not capacitive"
    }
    if {$resistance <= 0.0} {
        error "series resistance is $resistance ohm, so Q is undefined"
    }
    expr {-$reactance / $resistance}
}

# Two-port stability

proc sparam::rollett {s11 s21 s12 s22} {
    set loop [cabs [cmul $s12 $s21]]
    if {$loop == 0.0} {
        error "S12 S21 is zero, so K is unbounded"
    }
    set delta [csub [cmul $s11 $s22] [cmul $s12 $s21]]
    expr {(1.0 - [cabs $s11]**2 - [cabs $s22]**2 + [cabs $delta]**2) / (2.0 * $loop)}
}

proc sparam::mu {s11 s21 s12 s22} {
    set delta [csub [cmul $s11 $s22] [cmul $s12 $s21]]
    set denominator [expr {[cabs [csub $s22 [cmul $delta [conj $s11]]]] + [cabs [cmul $s12 $s21]]}]
    if {$denominator == 0.0} {
        error "mu has a zero denominator"
    }
    expr {(1.0 - [cabs $s11]**2) / $denominator}
}

# Least K and least mu over a sweep, each with its frequency. A tie keeps the lower frequency.
proc sparam::least_stability {table} {
    set frequencies [dict get $table frequency]
    set columns {}
    foreach name {s_1_1 s_2_1 s_1_2 s_2_2} {
        lappend columns [column $table $name]
    }
    set kmin Inf
    set mumin Inf
    foreach f $frequencies s11 [lindex $columns 0] s21 [lindex $columns 1] \
            s12 [lindex $columns 2] s22 [lindex $columns 3] {
        if {[catch {rollett $s11 $s21 $s12 $s22} k]} {
            error "[dict get $table path]: at $f Hz: $k"
        }
        if {[catch {mu $s11 $s21 $s12 $s22} m]} {
            error "[dict get $table path]: at $f Hz: $m"
        }
        if {$k < $kmin || ($k == $kmin && $f < $fk)} {
            set kmin $k
            set fk $f
        }
        if {$m < $mumin || ($m == $mumin && $f < $fmu)} {
            set mumin $m
            set fmu $f
        }
    }
    dict create kmin $kmin fkmin $fk mumin $mumin fmumin $fmu
}

# Sweep bounds, each within the same relative 1e-9 as a point
proc sparam::covers {table low high} {
    set frequencies [dict get $table frequency]
    set first [tcl::mathfunc::min {*}$frequencies]
    set last [tcl::mathfunc::max {*}$frequencies]
    if {$first > $low * (1.0 + 1e-9) || $last < $high * (1.0 - 1e-9)} {
        error "[dict get $table path]: sweep runs from [format %g $first] to [format %g $last] Hz,\
            not [format %g $low] to [format %g $high] Hz"
    }
}

# post-script entry: the figures of $SIGNOFF_DIR as name = value, or exit 1 with the reason
proc sparam::post {script figures} {
    global env
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "$script: SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {$figures $env(SIGNOFF_DIR)} found]} {
        puts stderr "$script: $found"
        exit 1
    }
    foreach {name value} $found {
        puts "$name = [format %.6g $value]"
    }
}
