# Tests of meas/: tclsh tests/run.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root meas sparam.tcl]
source [file join $root meas model_fit.tcl]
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

# model fit, on tables built here from known circuits

# S11 of a series R, L, C, and S21 of the model's own chain (input transfer, then a
# band-pass tank of centre ftank and quality q, scaled to gain g), 5 MHz apart
proc synthetic {r l c ftank q g {low 1.2e9} {high 3.0e9}} {
    set pi [expr {acos(-1.0)}]
    set rlc [dict create r $r l $l c $c]
    set frequencies {}
    set s11 {}
    set s21 {}
    for {set point 0} {$low + $point * 5e6 <= $high + 1.0} {incr point} {
        set f [expr {$low + $point * 5e6}]
        set w [expr {2.0 * $pi * $f}]
        set z [list $r [expr {$w * $l - 1.0 / ($w * $c)}]]
        lappend frequencies $f
        lappend s11 [sparam::cdiv [sparam::csub $z {50.0 0.0}] [sparam::cadd $z {50.0 0.0}]]
        set nu [expr {$f / $ftank}]
        set tank [sparam::cdiv [list 0.0 [expr {$nu / $q}]] \
            [list [expr {1.0 - $nu * $nu}] [expr {$nu / $q}]]]
        set chain [sparam::cmul [model::input_transfer $rlc $f] $tank]
        lappend s21 [list [expr {$g * [lindex $chain 0]}] [expr {$g * [lindex $chain 1]}]]
    }
    dict create path synthetic frequency $frequencies values [dict create s_1_1 $s11 s_2_1 $s21]
}

test "series RLC from S11 at 1.575 GHz" {
    set rlc [model::series_rlc [synthetic 28.0 9.3e-9 0.96e-12 1.6e9 6.0 4.0] s_1_1 1.575e9 1.565e9 1.585e9]
    near [dict get $rlc r] 28.0 1e-6
    near [dict get $rlc l] 9.3e-9 1e-3
    near [dict get $rlc c] 0.96e-12 1e-3
}

test "series RLC from S11 at 2.45 GHz" {
    set rlc [model::series_rlc [synthetic 38.0 10.7e-9 0.39e-12 2.5e9 5.0 6.0] s_1_1 2.45e9 2.4e9 2.48e9]
    near [dict get $rlc r] 38.0 1e-6
    near [dict get $rlc l] 10.7e-9 1e-3
    near [dict get $rlc c] 0.39e-12 1e-3
}

test "flipped reactance is no series RLC" {
    set table [synthetic 28.0 9.3e-9 0.96e-12 1.6e9 6.0 4.0]
    dict set table values s_1_1 [lmap value [dict get $table values s_1_1] {sparam::conj $value}]
    fails {model::series_rlc $table s_1_1 1.575e9 1.565e9 1.585e9} {is no series RLC}
}

test "tank centre and Q" {
    set table [synthetic 28.0 9.3e-9 0.96e-12 1.6e9 6.0 4.0]
    set rlc [model::series_rlc $table s_1_1 1.575e9 1.565e9 1.585e9]
    set tank [model::tank $table s_2_1 $rlc 1.2e9 2.0e9]
    near [dict get $tank f] 1.6e9 1e-9
    near [dict get $tank q] 6.0 0.01
}

test "tank Q of 3 is not read as 6" {
    set table [synthetic 38.0 10.7e-9 0.39e-12 2.5e9 3.0 6.0]
    set rlc [model::series_rlc $table s_1_1 2.45e9 2.4e9 2.48e9]
    near [dict get [model::tank $table s_2_1 $rlc 2.0e9 3.0e9] q] 3.0 0.01
}

test "tank wider than the sweep" {
    set table [synthetic 28.0 9.3e-9 0.96e-12 1.6e9 0.8 4.0]
    set rlc [model::series_rlc $table s_1_1 1.575e9 1.565e9 1.585e9]
    fails {model::tank $table s_2_1 $rlc 1.2e9 2.0e9} {3 dB point .* outside the sweep}
}

test "tank peak on the edge of its half" {
    set table [synthetic 28.0 9.3e-9 0.96e-12 2.2e9 6.0 4.0]
    set rlc [model::series_rlc $table s_1_1 1.575e9 1.565e9 1.585e9]
    fails {model::tank $table s_2_1 $rlc 1.2e9 2.0e9} {on the edge of the 1.2e9 to 2.0e9 Hz}
}

test "IIP3 of a3 = -300 behind |T| = 2" {
    # A^2 = 4 / (3 * 300 * 4), P = A^2 / 100 W
    near [model::iip3_dbm -300.0 {2.0 0.0}] [expr {10.0 * log10(4.0 / 3600.0 / 100.0 / 1e-3)}] 1e-9
    near [model::iip3_dbm -300.0 {2.0 0.0}] -19.5424 1e-4
}

test "intercept of one two-tone point" {
    near [model::intercept -40.0 -20.0 -80.0] -10.0 1e-12
}

test "intercept with the product above the fundamental" {
    fails {model::intercept -40.0 -80.0 -20.0} {not below the fundamental}
}

test "a3 of an intercept undoes the intercept of a3" {
    near [model::cubic_of_intercept [model::iip3_dbm -300.0 {2.0 0.0}] {2.0 0.0} -1] -300.0 1e-9
    near [model::cubic_of_intercept [model::iip3_dbm 120.0 {0.5 1.5}] {0.5 1.5} 1] 120.0 1e-9
    # 3 dB more intercept is half the a3
    near [model::cubic_of_intercept -16.5321 {2.0 0.0} -1] -150.0 1e-3
}

test "a3 of an intercept with no sign" {
    fails {model::cubic_of_intercept -10.0 {2.0 0.0} 0} {must be 1 or -1}
}

# Output components of two tones through a cubic, each {amplitude phase}: the tones at
# -20 dBm, the products at low and high dBm with the phases that a3 of the given sign gives
proc cubic_tones {low high sign} {
    set pi [expr {acos(-1.0)}]
    set p1 0.7
    set p2 -1.9
    set flip [expr {$sign < 0 ? $pi : 0.0}]
    dict create fund [list [model::amplitude -20.0] $p1] upper [list [model::amplitude -20.0] $p2] \
        low [list [model::amplitude $low] [expr {2.0 * $p1 - $p2 + $flip}]] \
        high [list [model::amplitude $high] [expr {2.0 * $p2 - $p1 + $flip + 0.1}]]
}

test "two-tone point of a compressing cubic" {
    set point [model::two_tone_point -40.0 [cubic_tones -80.0 -80.0 -1]]
    near [dict get $point iip3] -10.0 1e-9
    near [dict get $point fundamental] -20.0 1e-9
    if {[dict get $point alignment] > -0.99} {
        error "alignment [dict get $point alignment], expected near -1"
    }
}

test "two-tone point of an expanding cubic" {
    set point [model::two_tone_point -40.0 [cubic_tones -80.0 -80.0 1]]
    if {[dict get $point alignment] < 0.99} {
        error "alignment [dict get $point alignment], expected near 1"
    }
}

test "two-tone point with unequal products, both orders" {
    near [dict get [model::two_tone_point -40.0 [cubic_tones -78.0 -82.0 -1]] iip3] -10.0 1e-9
    near [dict get [model::two_tone_point -40.0 [cubic_tones -82.0 -78.0 -1]] iip3] -10.0 1e-9
    near [dict get [model::two_tone_point -40.0 [cubic_tones -74.0 -78.0 -1]] iip3] -12.0 1e-9
}

test "two-tone point with a product missing" {
    set tones [cubic_tones -80.0 -80.0 -1]
    dict unset tones high
    fails {model::two_tone_point -40.0 $tones} {no amplitude and phase for the component 'high'}
}

test "two-tone point with a garbled phase" {
    set tones [cubic_tones -80.0 -80.0 -1]
    dict set tones low [list 1e-5 north]
    fails {model::two_tone_point -40.0 $tones} {phase 'north' of the component 'low'}
}

test "two-tone point with a zero product" {
    set tones [cubic_tones -80.0 -80.0 -1]
    dict set tones low [list 0.0 0.0]
    fails {model::two_tone_point -40.0 $tones} {not a positive number}
}

test "1 dB compression point" {
    set inputs {-40 -38 -36 -34 -32}
    set outputs {-20.0 -18.1 -16.5 -15.0 -14.0}
    # drops 0, 0.1, 0.5, 1.0, 2.0 dB
    near [model::compression_point $inputs $outputs] -34.0 1e-9
}

test "1 dB compression between points" {
    near [model::compression_point {-40 -30} {-20.0 -12.0}] -35.0 1e-9
}

test "compression with falling powers" {
    fails {model::compression_point {-30 -40} {-12.0 -20.0}} {must rise}
}

test "no compression in the sweep" {
    fails {model::compression_point {-40 -30} {-20.0 -10.5}} {less than 1 dB}
}

# the model itself, compiled and run in ngspice

set model_parameters {gain_gnss_db=20.0 phase_gnss_deg=30.0 ftank_gnss=1.6e9 qtank_gnss=6.0
    rin_gnss=28.0 lin_gnss=9.3e-9 cin_gnss=0.96e-12 nf_gnss_db=3.0 a3_gnss=-300.0
    gain_ble_db=24.0 phase_ble_deg=-60.0 ftank_ble=2.5e9 qtank_ble=5.0
    rin_ble=38.0 lin_ble=10.7e-9 cin_ble=0.39e-12 nf_ble_db=2.5 a3_ble=-200.0}

# Runs a deck beside the compiled model and returns what it printed
proc run_model {name body} {
    set folder [file normalize [file join $::root build tests model]]
    file mkdir $folder
    set osdi [file join $folder lna.osdi]
    exec openvaf [file join $::root models lna.va] -o $osdi 2>@1
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ngbehavior=hsa\nosdi $osdi"
    close $channel
    set channel [open [file join $folder $name.sp] w]
    puts $channel "Model test $name\n.model lna_model lna [join $::model_parameters]\n$body\n.end"
    close $channel
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $name.sp 2>@1} output]
    cd $here
    if {$status || [regexp -line {^\s*[Ee]rror.*$} $output line]} {
        error "ngspice: [expr {[info exists line] ? $line : $output}]"
    }
    return $output
}

proc value {output name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $output -> found]} {
        error "no $name in the output"
    }
    return $found
}

test "model S21 and S11 at both centres" {
    set output [run_model sp {
ngnss in_gnss out_gnss 0 lna_model band=0
nble in_ble out_ble 0 lna_model band=1
v1 in_gnss 0 dc 0 ac 1 portnum 1 z0 50
v2 out_gnss 0 dc 0 ac 1 portnum 2 z0 50
v3 in_ble 0 dc 0 ac 1 portnum 3 z0 50
v4 out_ble 0 dc 0 ac 1 portnum 4 z0 50
.control
sp lin 361 1.2e9 3.0e9 0
meas sp s21_gnss find vdb(s_2_1) at=1.575e9
meas sp p21_gnss find vp(s_2_1) at=1.575e9
meas sp s21_ble find vdb(s_4_3) at=2.45e9
meas sp p21_ble find vp(s_4_3) at=2.45e9
meas sp s11_gnss find vdb(s_1_1) at=1.575e9
meas sp s11_ble find vdb(s_3_3) at=2.45e9
.endc}]
    near [value $output s21_gnss] 20.0 1e-4
    near [value $output p21_gnss] [expr {30.0 * acos(-1.0) / 180.0}] 1e-4
    near [value $output s21_ble] 24.0 1e-4
    near [value $output p21_ble] [expr {-60.0 * acos(-1.0) / 180.0}] 1e-4
    foreach {band r l c f} {gnss 28.0 9.3e-9 0.96e-12 1.575e9 ble 38.0 10.7e-9 0.39e-12 2.45e9} {
        set w [expr {2.0 * acos(-1.0) * $f}]
        set z [list $r [expr {$w * $l - 1.0 / ($w * $c)}]]
        set s11 [sparam::cdiv [sparam::csub $z {50.0 0.0}] [sparam::cadd $z {50.0 0.0}]]
        near [value $output s11_$band] [expr {20.0 * log10([sparam::cabs $s11])}] 1e-4
    }
}

test "model NF at both centres" {
    set output [run_model noise {
ngnss in_gnss out_gnss 0 lna_model band=0
nble in_ble out_ble 0 lna_model band=1
vsource_gnss src_gnss 0 dc 0 ac 1
rsource_gnss src_gnss in_gnss 50 noisy=0
rload_gnss out_gnss 0 50 noisy=0
vsource_ble src_ble 0 dc 0 ac 1
rsource_ble src_ble in_ble 50 noisy=0
rload_ble out_ble 0 50 noisy=0
.options sparse
.control
set sqrnoise
noise v(out_gnss) vsource_gnss lin 1 1.575e9 1.575e9
let nf_gnss = 10*log10(1 + inoise_spectrum / (4*1.380649e-23*290*50))
print nf_gnss
noise v(out_ble) vsource_ble lin 1 2.45e9 2.45e9
let nf_ble = 10*log10(1 + inoise_spectrum / (4*1.380649e-23*290*50))
print nf_ble
.endc}]
    near [value $output nf_gnss] 3.0 1e-3
    near [value $output nf_ble] 2.5 1e-3
}

test "model IIP3 from two tones matches its a3" {
    set rlc [dict create r 28.0 l 9.3e-9 c 0.96e-12]
    set expected [model::iip3_dbm -300.0 [model::input_transfer $rlc 1.575e9]]
    set input [expr {round($expected) - 20}]
    set emf [expr {2.0 * [model::amplitude $input]}]
    set lines [list "nlna in out 0 lna_model band=0" \
        "vlow tone_low 0 dc 0 sin(0 $emf 1.575e9 0)" \
        "vhigh tone_high tone_low dc 0 sin(0 $emf 1.576e9 0)" \
        "rsource tone_high in 50" "rload out 0 50" .control "tran 1p 1.02u 0 10p"]
    foreach {name tone} {fund 1.575e9 low 1.574e9 high 1.577e9} {
        lappend lines "let wave = 6.283185307179586 * $tone * time" \
            "let in_phase = v(out) * sin(wave)" "let quadrature = v(out) * cos(wave)" \
            "meas tran sum_i integ in_phase from=20n to=1.02u" \
            "meas tran sum_q integ quadrature from=20n to=1.02u" \
            "let amplitude_$name = 2 * sqrt(sum_i^2 + sum_q^2) / 1u" "print amplitude_$name"
    }
    lappend lines .endc
    set output [run_model two_tone [join $lines \n]]
    set fundamental [expr {20.0 * log10([value $output amplitude_fund])}]
    set third [expr {10.0 * log10([value $output amplitude_low] * [value $output amplitude_high])}]
    set measured [model::intercept $input $fundamental $third]
    if {abs($measured - $expected) > 0.2} {
        error "two tones read $measured dBm, a3 gives $expected dBm"
    }
}

# Phasor of a component printed as NAME_i and NAME_q
proc printed_tone {output name} {
    set re [value $output ${name}_i]
    set im [value $output ${name}_q]
    list [expr {hypot($re, $im)}] [expr {atan2($im, $re)}]
}

test "model products show the sign of a3" {
    set saved $::model_parameters
    foreach a3 {-300.0 300.0} {
        set ::model_parameters [regsub {a3_gnss=\S+} $saved "a3_gnss=$a3"]
        set emf [expr {2.0 * [model::amplitude -40.0]}]
        set lines [list "nlna in out 0 lna_model band=0" \
            "vlow tone_low 0 dc 0 sin(0 $emf 1.575e9 0)" \
            "vhigh tone_high tone_low dc 0 sin(0 $emf 1.6e9 0)" \
            "rsource tone_high in 50" "rload out 0 50" .control "tran 1p 46n 0 10p"]
        foreach {name tone} {fund 1.575e9 upper 1.6e9 low 1.55e9 high 1.625e9} {
            lappend lines "let wave = 6.283185307179586 * $tone * time" \
                "let in_phase = v(out) * sin(wave)" "let quadrature = v(out) * cos(wave)" \
                "meas tran sum_i integ in_phase from=6n to=46n" \
                "meas tran sum_q integ quadrature from=6n to=46n" \
                "let ${name}_i = 2 * sum_i / 40n" "let ${name}_q = 2 * sum_q / 40n" \
                "print ${name}_i ${name}_q"
        }
        lappend lines .endc
        set output [run_model sign [join $lines \n]]
        set tones [dict create]
        foreach name {fund upper low high} {
            dict set tones $name [printed_tone $output $name]
        }
        set alignment [dict get [model::two_tone_point -40.0 $tones] alignment]
        if {$alignment * $a3 <= 0.0 || abs($alignment) < 0.9} {
            set ::model_parameters $saved
            error "a3 = $a3 gave an alignment of $alignment"
        }
    }
    set ::model_parameters $saved
}

test "model past the peak of its cubic" {
    # A single tone at 1.575 GHz drives the gate to twice the peak of the cubic. The
    # fundamental of the clamped cubic, y = x - 300 x^3 held at 2/3 of x_top beyond x_top,
    # is summed here over one period, and the model must give it times the tank's gain.
    set rlc [dict create r 28.0 l 9.3e-9 c 0.96e-12]
    set transfer [sparam::cabs [model::input_transfer $rlc 1.575e9]]
    set top [expr {sqrt(1.0 / 900.0)}]
    set gate [expr {2.0 * $top}]
    set incident [expr {$gate / $transfer}]
    set sum 0.0
    set steps 20000
    for {set step 0} {$step < $steps} {incr step} {
        set angle [expr {2.0 * acos(-1.0) * ($step + 0.5) / $steps}]
        set x [expr {$gate * sin($angle)}]
        if {$x > $top} {
            set y [expr {2.0 * $top / 3.0}]
        } elseif {$x < -$top} {
            set y [expr {-2.0 * $top / 3.0}]
        } else {
            set y [expr {$x - 300.0 * $x ** 3}]
        }
        set sum [expr {$sum + $y * sin($angle)}]
    }
    set fundamental [expr {2.0 * $sum / $steps}]
    set expected [expr {pow(10.0, 20.0 / 20.0) * $incident * $fundamental / $gate}]
    set emf [expr {2.0 * $incident}]
    set output [run_model clamp [join [list "nlna in out 0 lna_model band=0" \
        "vtone tone 0 dc 0 sin(0 $emf 1.575e9 0)" "rsource tone in 50" "rload out 0 50" \
        .control "tran 1p 20.3174603n 0 5p" \
        "let wave = 6.283185307179586 * 1.575e9 * time" \
        "let in_phase = v(out) * sin(wave)" "let quadrature = v(out) * cos(wave)" \
        "meas tran sum_i integ in_phase from=10.1587302n to=20.3174603n" \
        "meas tran sum_q integ quadrature from=10.1587302n to=20.3174603n" \
        "let amplitude = 2 * sqrt(sum_i^2 + sum_q^2) / 10.1587302n" "print amplitude" \
        "meas tran mean avg v(out) from=10.1587302n to=20.3174603n" .endc] \n]]
    near [value $output amplitude] $expected 0.01
    if {abs([value $output mean]) > 0.01 * $expected} {
        error "the output has a mean of [value $output mean] V, so the clamp is not odd"
    }
}

# two-tone intercept of the datasheet plot script, which needs gnuplot

proc plot_two_tone {table} {
    set out [file normalize [file join $::root build tests plots]]
    file mkdir $out
    set status [catch {exec [info nameofexecutable] [file join $::root doc plots.tcl] \
        -plots two_tone -gnss $table -ble $table -out $out -scratch [file join $out scratch] \
        2>@1} output]
    list $status $output
}

test "plot script reads IIP3 of -10 dBm from a 15 dB table" {
    lassign [plot_two_tone [file join $cases two_tone.dat]] status output
    if {$status} {
        error $output
    }
    foreach band {gnss ble} {
        if {![regexp "$band two-tone iip3_dbm = (\\S+) oip3_dbm = (\\S+)" $output -> iip3 oip3]} {
            error "no $band intercept in '$output'"
        }
        near $iip3 -10.0 1e-3
        near $oip3 5.0 1e-3
    }
}

test "plot script with a garbled two-tone table" {
    lassign [plot_two_tone [file join $cases two_tone_garbled.dat]] status output
    if {!$status || ![regexp {plots: .*two_tone_garbled.dat:5: .-20dBm. is not a number} $output]} {
        error "status $status, output '$output'"
    }
}

test "plot script with a two-tone table missing" {
    lassign [plot_two_tone [file join $cases no_such_table.dat]] status output
    if {!$status || ![regexp {plots: .*no_such_table.dat is missing} $output]} {
        error "status $status, output '$output'"
    }
}

# large-signal record: ratings over corners, each kind limited at a different corner

proc large_record {case} {
    set record [file join [file dirname $::cases] .. build tests large_$case.rst]
    file mkdir [file dirname $record]
    file delete $record
    set status [catch {exec [info nameofexecutable] [file join $::root benches large_record.tcl] \
        [file join $::cases large $case] $record 1.95 0.3 2>@1} output]
    set text ""
    if {[file readable $record]} {
        set channel [open $record r]
        set text [read $channel]
        close $channel
    }
    list $status $output $text
}

proc rated {text kind} {
    if {![regexp -line "^    $kind +(\\S+)$" $text -> power]} {
        error "no rating for $kind"
    }
    return $power
}

test "large record rates each kind at its own worst corner" {
    lassign [large_record crossing] status output text
    if {$status} {
        error $output
    }
    foreach {kind expected} {gnss -10 ble -10 gnss_tone_ble_mode 0 ble_tone_gnss_mode none} {
        set power [rated $text $kind]
        if {$power ne $expected} {
            error "$kind rated at $power, expected $expected"
        }
    }
    if {![regexp {ip1db_ble_dbm +-16.25} $text]} {
        error "compression headline missing"
    }
    if {![regexp {At ss_hot with vdd at 1.89 V} $text] || [regexp {At tt with} $text]} {
        error "supply of the ss_hot runs not recorded, or one given for tt"
    }
    if {![regexp -line {^    10 .* 0\.450 } $text]} {
        error "most forward junction at tt and 10 dBm not in the table"
    }
}

test "large record with a run missing a figure" {
    lassign [large_record missing] status output text
    if {!$status || ![regexp {large_record: 1 runs failed} $output]} {
        error "status $status, output '$output'"
    }
    if {[rated $text ble] ne "-10"} {
        error "ble rated at [rated $text ble], expected -10"
    }
}

test "large record with a garbled run folder" {
    lassign [large_record garbled] status output text
    if {!$status || ![regexp {unexpected run folder .*tt_cross_1.0_power_loud} $output]} {
        error "status $status, output '$output'"
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
