# Verilog-A model of the LNA, fitted at one corner and checked with two tones through the transistors

set root [pwd]
source [file join $root meas model_fit.tcl]

if {![info exists ::model_library]} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
        if {![info exists env($name)]} {
            puts stderr "model: $name is not set, so this is not a signoff run"
            exit 1
        }
    }
    set dir $env(SIGNOFF_DIR)
    set header $env(SIGNOFF_HEADER)
    set netlist $env(SIGNOFF_NETLIST)
}

set centre [dict create gnss 1.575e9 ble 2.45e9]
set edges [dict create gnss {1.565e9 1.585e9} ble {2.4e9 2.48e9}]
# the half of the sweep in which each mode's tank peak is sought
set halves [dict create gnss {1.2e9 2.0e9} ble {2.0e9 3.0e9}]

# Single tones on the model (make iip3) start from the operating point and settle for 6 ns,
# then the fundamental is read over whole periods: 8 at 1.575 GHz and 12 at 2.45 GHz.
set settle 6e-9
set periods [dict create gnss 8 ble 12]
set stop 11.1e-9
set step 10e-12

# Two tones at the centre and one spacing above. A 40 ns window after the 6 ns settle holds
# whole cycles of both tones and of both third-order products in each band (63 to 66 cycles
# at GNSS, 97 to 100 at BLE). A 20 ps step moved the BLE products by 2 dB against 10 ps.
set spacing 25e6
set window 40e-9
set tone_step 10e-12

# a3 is fitted at fit_dbm a tone in both bands and checked at check_dbm in BLE mode. Two
# GNSS tones at -30 dBm already compress the output stage, so GNSS is fitted and not checked.
set fit_dbm -35
set check_dbm -30

# Run one deck in the run folder, and fail on any error that ngspice reports
proc simulate {name text} {
    global dir
    set deck [file join $dir $name.sp]
    set channel [open $deck w]
    puts $channel $text
    close $channel
    set log [file join $dir $name.log]
    if {[catch {exec ngspice -b $name.sp > $log 2>@1} message]} {
        error "$name: ngspice failed: $message (see $log)"
    }
    set channel [open $log r]
    set output [read $channel]
    close $channel
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error} $line]} {
            error "$name: $line (see $log)"
        }
    }
    return $output
}

# A figure that a deck printed as "name = number"
proc printed {output name} {
    set number {[+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?}
    set values [regexp -all -inline -line "^$name\\s*=\\s*($number)\\s*$" $output]
    if {[llength $values] == 0} {
        error "no figure $name was printed"
    }
    expr {double([lindex $values end])}
}

# Deck heads
proc transistor_head {title} {
    global header netlist root
    return [join [list $title \
        ".include $header" \
        ".include $netlist" \
        ".include [file join $root top lna_top.spice]" \
        ".include [file join $root top package.spice]" \
        ".options reltol=1e-4" \
        "vdd vdd 0 {vdd}"] \n]
}

# One LNA with its package in each mode given, BAND through 1 kohm
proc transistor_copies {{bands {gnss ble}}} {
    set lines {}
    foreach band $bands {
        lappend lines \
            "x$band in_$band pin_$band band_$band vdd_$band vss_$band 0 lna_top" \
            "xpackage_$band vdd_$band vss_$band pin_$band vdd out_$band 0 package"
    }
    if {"gnss" in $bands} {
        lappend lines "vband_gnss band_pin_gnss 0 0" "rband_gnss band_pin_gnss band_gnss 1k"
    }
    if {"ble" in $bands} {
        lappend lines "vband_ble band_pin_ble 0 {vdd}" "rband_ble band_pin_ble band_ble 1k"
    }
    return \n[join $lines \n]
}

# One model instance in each mode
proc model_head {title card} {
    return [join [list $title $card \
        "ngnss in_gnss out_gnss 0 lna_model band=0" \
        "nble in_ble out_ble 0 lna_model band=1"] \n]
}

# S-parameter ports, 1 and 2 in GNSS mode, 3 and 4 in BLE mode
proc sp_ports {} {
    return {
vport1 in_gnss 0 dc 0 ac 1 portnum 1 z0 50
vport2 out_gnss 0 dc 0 ac 1 portnum 2 z0 50
vport3 in_ble 0 dc 0 ac 1 portnum 3 z0 50
vport4 out_ble 0 dc 0 ac 1 portnum 4 z0 50}
}

# Noiseless 50 ohm sources and loads, so that F = 1 + inoise / (4 k 290 K 50)
proc noise_ports {} {
    return {
vsource_gnss src_gnss 0 dc 0 ac 1
rsource_gnss src_gnss in_gnss 50 noisy=0
vsource_ble src_ble 0 dc 0 ac 1
rsource_ble src_ble in_ble 50 noisy=0
rload_gnss out_gnss 0 50 noisy=0
rload_ble out_ble 0 50 noisy=0}
}

# Tone sources behind 50 ohm into each input, 50 ohm loads on each output
proc tone_sources {} {
    global centre
    set lines {}
    foreach band {gnss ble} {
        lappend lines "vtone_$band tone_$band 0 dc 0 sin(0 1m [dict get $centre $band] 0)"
        lappend lines "rsource_$band tone_$band in_$band 50"
        lappend lines "rload_$band out_$band 0 50"
    }
    join $lines \n
}

# Lines that take the sums of v sin(wt) and v cos(wt) at one frequency of a vector over a
# window of whole periods, as sum_i and sum_q
proc sum_lines {vector frequency from to} {
    return [list \
        [format "let wave = 6.283185307179586 * %.9g * time" $frequency] \
        "let in_phase = $vector * sin(wave)" \
        "let quadrature = $vector * cos(wave)" \
        [format "meas tran sum_i integ in_phase from=%.9g to=%.9g" $from $to] \
        [format "meas tran sum_q integ quadrature from=%.9g to=%.9g" $from $to]]
}

# The amplitude from those sums, printed under a name
proc fourier_lines {vector frequency from to name} {
    return [list {*}[sum_lines $vector $frequency $from $to] \
        [format "let %s = 2 * sqrt(sum_i^2 + sum_q^2) / %.9g" $name [expr {$to - $from}]] \
        "print $name"]
}

# The same with the phase: v = a sin(wt + phase) prints a cos(phase) and a sin(phase) as
# NAME_i and NAME_q
proc phasor_lines {vector frequency from to name} {
    set span [expr {$to - $from}]
    return [list {*}[sum_lines $vector $frequency $from $to] \
        [format "let %s_i = 2 * sum_i / %.9g" $name $span] \
        [format "let %s_q = 2 * sum_q / %.9g" $name $span] \
        "print ${name}_i ${name}_q"]
}

# Two tones behind 50 ohm into each band's input given, the centre and one spacing above,
# with 50 ohm loads
proc two_tone_sources {{bands {gnss ble}}} {
    global centre spacing
    set lines {}
    foreach band $bands {
        set f [dict get $centre $band]
        lappend lines \
            [format "vlow_%s tone_low_%s 0 dc 0 sin(0 1m %.9g 0)" $band $band $f] \
            [format "vhigh_%s tone_high_%s tone_low_%s dc 0 sin(0 1m %.9g 0)" $band $band $band \
                [expr {$f + $spacing}]] \
            "rsource_$band tone_high_$band in_$band 50" \
            "rload_$band out_$band 0 50"
    }
    join $lines \n
}

# One transient with two tones of the given available power a tone in each band of levels
# (band and dBm pairs). Each component prints as BAND_NAME_i and BAND_NAME_q.
proc two_tone_control {levels} {
    global centre spacing settle window tone_step
    set lines [list .control "set num_threads=1" \
        "save [join [lmap band [dict keys $levels] {string cat v(out_ $band )}]]"]
    dict for {band dbm} $levels {
        set f [dict get $centre $band]
        set emf [expr {2.0 * [model::amplitude $dbm]}]
        lappend lines [format "alter @vlow_%s\[sin\] = \[ 0 %.9g %.9g 0 \]" $band $emf $f]
        lappend lines [format "alter @vhigh_%s\[sin\] = \[ 0 %.9g %.9g 0 \]" $band $emf \
            [expr {$f + $spacing}]]
    }
    set end [expr {$settle + $window}]
    lappend lines [format "tran 1p %.6g 0 %.6g" $end $tone_step]
    dict for {band dbm} $levels {
        set f [dict get $centre $band]
        foreach {name tone} [list fund $f upper [expr {$f + $spacing}] \
                low [expr {$f - $spacing}] high [expr {$f + 2.0 * $spacing}]] {
            lappend lines {*}[phasor_lines v(out_$band) $tone $settle $end ${band}_$name]
        }
    }
    lappend lines .endc .end
    join $lines \n
}

# The two-tone point of each band of levels from a run's output (see model::two_tone_point)
proc two_tone_points {output levels} {
    set points [dict create]
    dict for {band dbm} $levels {
        set tones [dict create]
        foreach name {fund upper low high} {
            set re [printed $output ${band}_${name}_i]
            set im [printed $output ${band}_${name}_q]
            dict set tones $name [list [expr {hypot($re, $im)}] [expr {atan2($im, $re)}]]
        }
        dict set points $band [model::two_tone_point $dbm $tones]
    }
    return $points
}

# Transient at each available power, printing the fundamental at each load as
# amplitude_BAND_INDEX in volts. The source EMF is twice the incident wave. BLE takes the
# GNSS powers unless it is given its own list of as many.
proc tone_control {powers {ble_powers {}}} {
    global centre periods settle stop step
    if {[llength $ble_powers] == 0} {
        set ble_powers $powers
    }
    set lines [list .control "set num_threads=1" "save v(out_gnss) v(out_ble)"]
    set index 0
    foreach dbm $powers ble_dbm $ble_powers {
        foreach band {gnss ble} power [list $dbm $ble_dbm] {
            set emf [expr {2.0 * [model::amplitude $power]}]
            lappend lines [format "alter @vtone_%s\[sin\] = \[ 0 %.9g %.9g 0 \]" \
                $band $emf [dict get $centre $band]]
        }
        lappend lines [format "tran 1p %.6g 0 %.6g" $stop $step]
        foreach band {gnss ble} {
            set f [dict get $centre $band]
            set end [expr {$settle + [dict get $periods $band] / $f}]
            lappend lines {*}[fourier_lines v(out_$band) $f $settle $end amplitude_${band}_$index]
        }
        incr index
    }
    lappend lines .endc .end
    join $lines \n
}

# Fundamental gain, linear, of each band and power from a tone run
proc tone_gains {output powers {ble_powers {}}} {
    if {[llength $ble_powers] == 0} {
        set ble_powers $powers
    }
    set gains [dict create gnss {} ble {}]
    set index 0
    foreach dbm $powers ble_dbm $ble_powers {
        foreach band {gnss ble} power [list $dbm $ble_dbm] {
            set amplitude [printed $output amplitude_${band}_$index]
            dict lappend gains $band [expr {$amplitude / [model::amplitude $power]}]
        }
        incr index
    }
    return $gains
}

# Two tones 1 MHz apart on the model, fc and fc + 1 MHz, read over 1 us after 20 ns, which
# holds whole cycles of both tones and of both third-order products (fc - 1 MHz, fc + 2 MHz).
# A 10 ps step keeps the fundamental within 0.1 dB. Each power is the available power of
# one tone, and the amplitudes print as amplitude_TONE_INDEX.
proc two_tone_deck {card band powers} {
    global centre
    set f [dict get $centre $band]
    set index [expr {$band eq "gnss" ? 0 : 1}]
    set lines [list "Two tones on the model, $band" $card \
        "nlna in out 0 lna_model band=$index" \
        [format "vlow tone_low 0 dc 0 sin(0 1m %.9g 0)" $f] \
        [format "vhigh tone_high tone_low dc 0 sin(0 1m %.9g 0)" [expr {$f + 1e6}]] \
        "rsource tone_high in 50" \
        "rload out 0 50" \
        .control "set num_threads=1" "save v(out)"]
    set point 0
    foreach dbm $powers {
        set emf [expr {2.0 * [model::amplitude $dbm]}]
        lappend lines [format "alter @vlow\[sin\] = \[ 0 %.9g %.9g 0 \]" $emf $f]
        lappend lines [format "alter @vhigh\[sin\] = \[ 0 %.9g %.9g 0 \]" $emf [expr {$f + 1e6}]]
        lappend lines "tran 1p 1.02u 0 10p"
        foreach {name tone} [list fund $f fund_high [expr {$f + 1e6}] \
                im3_low [expr {$f - 1e6}] im3_high [expr {$f + 2e6}]] {
            lappend lines {*}[fourier_lines v(out) $tone 20e-9 1.02e-6 amplitude_${name}_$point]
        }
        incr point
    }
    lappend lines .endc .end
    join $lines \n
}

# Fundamental and mean third-order output power in dBm of each point of a two-tone run
proc two_tone_powers {output count} {
    set rows {}
    for {set point 0} {$point < $count} {incr point} {
        set fundamental [model::dbm [printed $output amplitude_fund_$point]]
        set third [expr {([model::dbm [printed $output amplitude_im3_low_$point]] \
            + [model::dbm [printed $output amplitude_im3_high_$point]]) / 2.0}]
        lappend rows [list $fundamental $third]
    }
    return $rows
}

proc fit_corner {} {
    global centre edges halves fit_dbm dir

    # S-parameters of both modes, 5 MHz apart so that both centres are points
    set text [transistor_head "S-parameters of the LNA for the model"]
    append text [transistor_copies] [sp_ports] \n {
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp lin 361 1.2e9 3.0e9 0
wrdata blocks_sp.dat s_1_1 s_2_1 s_3_3 s_4_3
.endc
.end}
    simulate blocks_sp $text
    set table [sparam::read_table [file join $dir blocks_sp.dat]]

    # noise figure at each centre, F = 1 + inoise / (4 k 290 K 50)
    set text [transistor_head "Noise of the LNA for the model"]
    append text [transistor_copies] [noise_ports] \n {
.options sparse
.control
set num_threads=1
set sqrnoise
noise v(out_gnss) vsource_gnss lin 1 1.575e9 1.575e9
let nf_gnss_db = 10*log10(1 + inoise_spectrum / (4*1.380649e-23*290*50))
print nf_gnss_db
noise v(out_ble) vsource_ble lin 1 2.45e9 2.45e9
let nf_ble_db = 10*log10(1 + inoise_spectrum / (4*1.380649e-23*290*50))
print nf_ble_db
.endc
.end}
    set noise [simulate blocks_noise $text]

    # two tones through the transistors at the fit level in both bands
    set levels [dict create gnss $fit_dbm ble $fit_dbm]
    set text [transistor_head "Two tones through the LNA for the model"]
    append text [transistor_copies] \n [two_tone_sources] \n [two_tone_control $levels]
    set points [two_tone_points [simulate fit_lna $text] $levels]

    set parameters [dict create]
    foreach {band s11 s21} {gnss s_1_1 s_2_1 ble s_3_3 s_4_3} {
        set f [dict get $centre $band]
        set rlc [model::series_rlc $table $s11 $f {*}[dict get $edges $band]]
        lassign [dict get $halves $band] low high
        set tank [model::tank $table $s21 $rlc $low $high]
        set s21_centre [sparam::at $table $s21 $f]
        set transfer [model::input_transfer $rlc $f]
        dict set parameters fc_$band $f
        dict set parameters gain_${band}_db [expr {20.0 * log10([sparam::cabs $s21_centre])}]
        dict set parameters phase_${band}_deg [model::phase_deg $s21_centre]
        dict set parameters ftank_$band [dict get $tank f]
        dict set parameters qtank_$band [dict get $tank q]
        dict set parameters rin_$band [dict get $rlc r]
        dict set parameters lin_$band [dict get $rlc l]
        dict set parameters cin_$band [dict get $rlc c]
        dict set parameters nf_${band}_db [printed $noise nf_${band}_db]
        set point [dict get $points $band]
        dict set parameters a3_$band [model::cubic_of_intercept [dict get $point iip3] $transfer \
            [expr {[dict get $point alignment] < 0.0 ? -1 : 1}]]
    }
    return [list $parameters $points]
}

proc main {} {
    global dir root fit_dbm check_dbm env

    # model compiled into the run folder, and loaded by every deck run there
    set osdi [file join $dir lna.osdi]
    if {[catch {exec openvaf [file join $root models lna.va] -o $osdi 2>@1} message]} {
        error "openvaf: $message"
    }
    if {![file exists $osdi]} {
        error "openvaf wrote no $osdi"
    }
    # ngspice reads .spiceinit from the folder that it runs in
    cd $dir
    set channel [open [file join $dir .spiceinit] w]
    puts $channel [join [list "set num_threads=1" "set ng_nomodcheck" "set norefvalue" \
        "set numdgt=10" "set ngbehavior=hsa" "osdi $osdi"] \n]
    close $channel

    lassign [fit_corner] parameters lna_fit

    # two BLE tones through the transistors at the check level
    set levels [dict create ble $check_dbm]
    set text [transistor_head "Two tones through the LNA at the check level"]
    append text [transistor_copies ble] \n [two_tone_sources ble] \n [two_tone_control $levels]
    set lna_check [two_tone_points [simulate check_lna $text] $levels]

    # Each a3 is scaled until two tones on the model read the transistors' intercept at the
    # fit level within 0.01 dB, because the model's input and tank weigh the tones and
    # products 25 MHz apart a little differently from the formula at the centre.
    set levels [dict create gnss $fit_dbm ble $fit_dbm]
    for {set pass 0} {1} {incr pass} {
        set card [model::card lna_model $parameters]
        set text [model_head "Two tones on the model at the fit level" $card]
        append text \n [two_tone_sources] \n [two_tone_control $levels]
        set model_fit [two_tone_points [simulate fit_model_$pass $text] $levels]
        set worst 0.0
        foreach band {gnss ble} {
            set gap [expr {[dict get $model_fit $band iip3] - [dict get $lna_fit $band iip3]}]
            set worst [expr {max($worst, abs($gap))}]
            dict set parameters a3_$band \
                [expr {[dict get $parameters a3_$band] * pow(10.0, $gap / 10.0)}]
        }
        if {$worst <= 0.01} {
            break
        }
        if {$pass == 3} {
            error "two tones on the model read [format %.3f $worst] dB off the transistors'\
                intercept after four passes"
        }
    }
    set card [model::card lna_model $parameters]

    # The model's own products must show the sign of its a3, or the sign read from the
    # transistors means nothing.
    foreach band {gnss ble} {
        set alignment [dict get $model_fit $band alignment]
        if {$alignment * [dict get $parameters a3_$band] <= 0.0 || abs($alignment) < 0.9} {
            error "$band: the model's products have an alignment of [format %.3f $alignment]\
                with a3 = [format %.4g [dict get $parameters a3_$band]]"
        }
    }

    # two tones on the model at the check level
    set levels [dict create gnss $fit_dbm ble $check_dbm]
    set text [model_head "Two tones on the model at the check level" $card]
    append text \n [two_tone_sources] \n [two_tone_control $levels]
    set model_check [two_tone_points [simulate check_model $text] $levels]

    # gain of the centre tone under two tones at the fit level, model against transistors
    foreach band {gnss ble} {
        set lna_db [expr {[dict get $lna_fit $band fundamental] - $fit_dbm}]
        set model_db [expr {[dict get $model_fit $band fundamental] - $fit_dbm}]
        puts [format "lna_%s_db = %.4f" $band $lna_db]
        puts [format "model_%s_db = %.4f" $band $model_db]
        puts [format "err_%s_db = %.4f" $band [expr {abs($model_db - $lna_db)}]]
    }

    # intercepts, the model's at the fit level being the stretch row's figure
    set fit_tag m[expr {abs($fit_dbm)}]
    set check_tag m[expr {abs($check_dbm)}]
    foreach band {gnss ble} {
        puts [format "iip3_%s_dbm = %.3f" $band [dict get $model_fit $band iip3]]
        puts [format "lna_iip3_%s_%s_dbm = %.3f" $band $fit_tag [dict get $lna_fit $band iip3]]
        puts [format "lna_alignment_%s = %.3f" $band [dict get $lna_fit $band alignment]]
    }
    set lna_iip3 [dict get $lna_check ble iip3]
    set model_iip3 [dict get $model_check ble iip3]
    puts [format "lna_iip3_ble_%s_dbm = %.3f" $check_tag $lna_iip3]
    puts [format "model_iip3_ble_%s_dbm = %.3f" $check_tag $model_iip3]
    puts [format "iip3_err_ble_db = %.3f" [expr {abs($model_iip3 - $lna_iip3)}]]
    puts [format "lna_im3_slope_ble = %.3f" [expr {([dict get $lna_check ble third] \
        - [dict get $lna_fit ble third]) / ($check_dbm - $fit_dbm)}]]

    # The card is written last, so that make iip3 and make sweep find none for a corner
    # whose bench failed.
    set channel [open [file join $dir lna_model.spice] w]
    puts $channel "* Model parameters at $env(SIGNOFF_CORNER), fitted by benches/model.tcl"
    puts $channel $card
    close $channel

    dict for {name value} $parameters {
        if {[string match a3_* $name] || [string match nf_* $name] || [string match qtank_* $name]} {
            puts [format "%s = %.6g" $name $value]
        }
    }
}

# benches/model_records.tcl sources this file for its decks and runs no fit
if {[info exists ::model_library]} {
    return
}
if {[catch main message]} {
    puts stderr "model: $message"
    exit 1
}
