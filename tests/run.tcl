# Tests of meas/: tclsh tests/run.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root meas sparam.tcl]
source [file join $cases make_cases.tcl]

set passed 0
set failed 0

proc test {name body} {
    if {[catch {uplevel #0 $body} message]} {
        puts "FAIL $name: $message"
        incr ::failed
    } else {
        puts "pass $name"
        incr ::passed
    }
}

proc near {actual expected tolerance} {
    if {abs($actual - $expected) > $tolerance * abs($expected)} {
        error "got $actual, expected $expected within [format %g [expr {$tolerance * 100}]] %"
    }
}

proc fails {body pattern} {
    if {![catch {uplevel 1 $body} message]} {
        error "no error, returned '$message'"
    }
    if {![regexp -- $pattern $message]} {
        error "error '$message' does not match '$pattern'"
    }
}

# Exit status and output of a post script run on a case folder
proc post {script folder args} {
    if {$folder eq ""} {
        unset -nocomplain ::env(SIGNOFF_DIR)
    } else {
        set ::env(SIGNOFF_DIR) [file join $::cases $folder]
    }
    set status [catch {exec [info nameofexecutable] [file join $::root meas $script] {*}$args 2>@1} output options]
    unset -nocomplain ::env(SIGNOFF_DIR)
    if {$status == 0} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        error "could not run $script: $output"
    }
    list [lindex $code 2] [regsub {\n?child process exited abnormally$} $output ""]
}

# Every line must read "name = number", and the names must be exactly those expected.
proc figures {output} {
    set found [dict create]
    foreach line [split [string trim $output] \n] {
        if {![regexp {^([a-z_0-9]+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "unparsed line '$line'"
        }
        dict set found $name $value
    }
    return $found
}

proc expect_figures {output expected tolerance} {
    set found [figures $output]
    if {[lsort [dict keys $found]] ne [lsort [dict keys $expected]]} {
        error "printed [dict keys $found], expected [dict keys $expected]"
    }
    dict for {name value} $expected {
        if {[catch {near [dict get $found $name] $value $tolerance} message]} {
            error "$name: $message"
        }
    }
}

proc expect_failure {result pattern} {
    lassign $result status output
    if {$status == 0} {
        error "exited 0 with '$output'"
    }
    if {![regexp -- $pattern $output]} {
        error "message '$output' does not match '$pattern'"
    }
}

# case files

test "case files match their generator" {
    dict for {name text} [cases::all] {
        set channel [open [file join $cases $name]]
        set written [read $channel]
        close $channel
        if {$written ne $text} {
            error "$name is stale, rerun tests/cases/make_cases.tcl"
        }
    }
}

# reading

test "read a one-port" {
    set table [sparam::read_table [file join $cases series_rc.dat]]
    if {[llength [dict get $table frequency]] != 5} {
        error "[llength [dict get $table frequency]] points"
    }
    lassign [sparam::at $table s_1_1 2.45e9] real imaginary
    near $real 0.248984432 1e-9
    near $imaginary -0.938209105 1e-9
}

test "point found within 1e-9 and not at 1e-6" {
    set table [sparam::read_table [file join $cases series_rc.dat]]
    sparam::at $table s_1_1 [expr {2.45e9 * (1 + 2e-10)}]
    fails {sparam::at $table s_1_1 [expr {2.45e9 * (1 + 1e-6)}]} {series_rc.dat: no point at 2450002450}
}

test "missing file" {
    fails {sparam::read_table [file join $cases absent.dat]} {absent.dat: file missing}
}

test "missing column" {
    set table [sparam::read_table [file join $cases series_rc.dat]]
    fails {sparam::at $table s_2_1 2.45e9} {series_rc.dat: no column s_2_1}
}

test "non-numeric field" {
    fails {sparam::read_table [file join $cases garbled_field.dat]} {garbled_field.dat: line 3: 'nan' is not a number}
}

test "short row" {
    fails {sparam::read_table [file join $cases short_row.dat]} {short_row.dat: line 3: 2 fields where the header has 3}
}

test "no header" {
    fails {sparam::read_table [file join $cases no_header.dat]} {no_header.dat: line 1: first column .* not frequency}
}

test "no data rows" {
    fails {sparam::read_table [file join $cases no_rows.dat]} {no_rows.dat: no data rows}
}

# series R-C: R 2 ohm, C 1 pF, so Q = 1 / (w C R) = 32.4806 at 2.45 GHz

test "series RC capacitance at 2.45 GHz" {
    set table [sparam::read_table [file join $cases series_rc.dat]]
    near [sparam::capacitance [sparam::at $table s_1_1 2.45e9] 2.45e9] 1e-12 0.01
}

test "series RC capacitance at 1.575 GHz" {
    set table [sparam::read_table [file join $cases series_rc.dat]]
    near [sparam::capacitance [sparam::at $table s_1_1 1.575e9] 1.575e9] 1e-12 0.01
}

test "series RC quality at 2.45 GHz" {
    set table [sparam::read_table [file join $cases series_rc.dat]]
    near [sparam::quality [sparam::at $table s_1_1 2.45e9]] 32.4806 0.01
}

test "flipped reactance is an error" {
    set table [sparam::read_table [file join $cases inductive.dat]]
    set s11 [sparam::at $table s_1_1 2.45e9]
    fails {sparam::capacitance $s11 2.45e9} {reactance is 64\.96[0-9]* ohm .* not capacitive}
    fails {sparam::quality $s11} {not capacitive}
}

# K and mu, worked by hand in tests/cases/make_cases.tcl

test "6 dB pad" {
    set table [sparam::read_table [file join $cases pad.dat]]
    set s [lmap name {s_1_1 s_2_1 s_1_2 s_2_2} {sparam::at $table $name 1e9}]
    near [sparam::rollett {*}$s] 2.125 1e-9
    near [sparam::mu {*}$s] 4.0 1e-9
}

test "K and mu behind port lines" {
    set table [sparam::read_table [file join $cases stab_falling.dat]]
    set s [lmap name {s_1_1 s_2_1 s_1_2 s_2_2} {sparam::at $table $name 2e9}]
    near [sparam::rollett {*}$s] 1.25625 1e-6
    near [sparam::mu {*}$s] [expr {0.75 / 0.675}] 1e-6
    set s [lmap name {s_1_1 s_2_1 s_1_2 s_2_2} {sparam::at $table $name 3e9}]
    near [sparam::rollett {*}$s] 0.51875 1e-6
    near [sparam::mu {*}$s] [expr {0.75 / 1.275}] 1e-6
}

test "series impedance has K and mu of 1" {
    set table [sparam::read_table [file join $cases series_z.dat]]
    foreach f [dict get $table frequency] {
        set s [lmap name {s_1_1 s_2_1 s_1_2 s_2_2} {sparam::at $table $name $f}]
        near [sparam::rollett {*}$s] 1.0 1e-6
        near [sparam::mu {*}$s] 1.0 1e-6
    }
}

test "unilateral two-port is an error" {
    fails {sparam::rollett {0.5 0} {2 0} {0 0} {0.5 0}} {S12 S21 is zero}
}

test "least K last in the sweep" {
    set least [sparam::least_stability [sparam::read_table [file join $cases stab_falling.dat]]]
    near [dict get $least kmin] 0.51875 1e-6
    near [dict get $least fkmin] 3e9 1e-12
    near [dict get $least mumin] [expr {0.75 / 1.275}] 1e-6
    near [dict get $least fmumin] 3e9 1e-12
}

test "least K first in the sweep" {
    set least [sparam::least_stability [sparam::read_table [file join $cases stab_rising.dat]]]
    near [dict get $least kmin] 0.51875 1e-6
    near [dict get $least fkmin] 1e9 1e-12
    near [dict get $least mumin] [expr {0.75 / 1.275}] 1e-6
    near [dict get $least fmumin] 1e9 1e-12
}

# bank post script: in 1.0 and 0.2 pF with 3 ohm on, load 2.4 and 0.4 pF with 1.5 ohm on

test "bank_ratio figures" {
    lassign [post bank_ratio.tcl bank] status output
    if {$status != 0} {
        error "exited $status: $output"
    }
    expect_figures $output {
        cin_on_pf 1.0 cin_off_pf 0.2 q_in_on 21.6537 ratio_in 5.0
        cload_on_pf 2.4 cload_off_pf 0.4 q_load_on 18.0448 ratio_load 6.0
        q_in_on_gnss 33.6836 q_load_on_gnss 28.0697
    } 1e-4
}

test "bank_ratio with a file missing" {
    expect_failure [post bank_ratio.tcl bank_missing] {^bank_ratio: .*bank_load_off.dat: file missing}
}

test "bank_ratio with an inductive off bank" {
    expect_failure [post bank_ratio.tcl bank_inductive] {^bank_ratio: .*bank_in_off.dat: reactance .* not capacitive}
}

test "bank_ratio without the GNSS point" {
    expect_failure [post bank_ratio.tcl bank_no_gnss] {^bank_ratio: .*bank_load_on.dat: no point at 1.575e9 Hz}
}

test "bank_ratio without SIGNOFF_DIR" {
    expect_failure [post bank_ratio.tcl ""] {^bank_ratio: SIGNOFF_DIR is not set}
}

# stab post script

test "stab_k figures" {
    lassign [post stab_k.tcl stab 0 1000] status output
    if {$status != 0} {
        error "exited $status: $output"
    }
    expect_figures $output [list \
        kmin_gnss 0.51875 mumin_gnss [expr {0.75 / 1.275}] fkmin_gnss_ghz 5.0 lkmin_gnss_ph 1000 \
        kmin_ble 1.25625 mumin_ble [expr {0.75 / 0.675}] fkmin_ble_ghz 0.1 lkmin_ble_ph 0 \
        kmin 0.51875] 1e-5
}

test "stab_k with the modes swapped" {
    lassign [post stab_k.tcl stab_swapped 0 1000] status output
    if {$status != 0} {
        error "exited $status: $output"
    }
    expect_figures $output [list \
        kmin_gnss 1.25625 mumin_gnss [expr {0.75 / 0.675}] fkmin_gnss_ghz 0.1 lkmin_gnss_ph 0 \
        kmin_ble 0.51875 mumin_ble [expr {0.75 / 1.275}] fkmin_ble_ghz 5.0 lkmin_ble_ph 1000 \
        kmin 0.51875] 1e-5
}

test "stab_k with a file missing" {
    expect_failure [post stab_k.tcl stab_missing 0 1000] {^stab_k: .*ble_1000ph.dat: file missing}
}

test "stab_k with a short sweep" {
    expect_failure [post stab_k.tcl stab_narrow 0 1000] {^stab_k: .*ble_0ph.dat: sweep runs from 1e\+08 to 5e\+09 Hz, not 1e\+08 to 1e\+10 Hz}
}

test "stab_k without pin inductances" {
    expect_failure [post stab_k.tcl stab] {^stab_k: no pin inductances given}
}

test "stab_k with a garbled pin inductance" {
    expect_failure [post stab_k.tcl stab 0 1nH] {^stab_k: pin inductance '1nH' is not a number}
}

test "stab_k without SIGNOFF_DIR" {
    expect_failure [post stab_k.tcl "" 0 1000] {^stab_k: SIGNOFF_DIR is not set}
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
