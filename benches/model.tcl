# Verilog-A model of the LNA, fitted at one corner and checked with a tone through the transistors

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

# Transient tones start from the operating point and settle for 6 ns, then the fundamental
# is read over whole periods: 8 at 1.575 GHz and 12 at 2.45 GHz.
set settle 6e-9
set periods [dict create gnss 8 ble 12]
set stop 11.1e-9
set step 10e-12

# Available powers of the single-tone sweep for a3 in each band, and of the comparison tone
# Each sweep compresses its band by about 0.02 to 0.3 dB at tt. Below that the compression is lost
# in the simulator's error, and at -48 to -39 dBm the fitted BLE intercept read 1.8 dB above
# two tones through the transistors.
set sweep_dbm [dict create gnss {-39 -36 -33 -30} ble {-36 -33 -30 -27}]
set compare_dbm -40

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

# One LNA with its package in each mode, BAND through 1 kohm
proc transistor_copies {} {
    return {
xgnss in_gnss pin_gnss band_gnss vdd_gnss vss_gnss 0 lna_top
xpackage_gnss vdd_gnss vss_gnss pin_gnss vdd out_gnss 0 package
xble in_ble pin_ble band_ble vdd_ble vss_ble 0 lna_top
xpackage_ble vdd_ble vss_ble pin_ble vdd out_ble 0 package
vband_gnss band_pin_gnss 0 0
rband_gnss band_pin_gnss band_gnss 1k
vband_ble band_pin_ble 0 {vdd}
rband_ble band_pin_ble band_ble 1k}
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

# Lines that read the amplitude at one frequency of a vector over a window of whole
# periods, from the sums of v sin(wt) and v cos(wt), and print it under a name
proc fourier_lines {vector frequency from to name} {
    return [list \
        [format "let wave = 6.283185307179586 * %.9g * time" $frequency] \
        "let in_phase = $vector * sin(wave)" \
        "let quadrature = $vector * cos(wave)" \
        [format "meas tran sum_i integ in_phase from=%.9g to=%.9g" $from $to] \
        [format "meas tran sum_q integ quadrature from=%.9g to=%.9g" $from $to] \
        [format "let %s = 2 * sqrt(sum_i^2 + sum_q^2) / %.9g" $name [expr {$to - $from}]] \
        "print $name"]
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
        set fundamental [dbm [printed $output amplitude_fund_$point]]
        set third [expr {([dbm [printed $output amplitude_im3_low_$point]] \
            + [dbm [printed $output amplitude_im3_high_$point]]) / 2.0}]
        lappend rows [list $fundamental $third]
    }
    return $rows
}

# Output power in dBm of an amplitude into 50 ohm
proc dbm {amplitude} {
    expr {10.0 * log10($amplitude * $amplitude / 100.0 / 1e-3)}
}

proc fit_corner {} {
    global centre edges halves sweep_dbm dir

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

    # single-tone power sweep for the third-order coefficient
    set text [transistor_head "Single-tone power sweep of the LNA for the model"]
    set powers [list [dict get $sweep_dbm gnss] [dict get $sweep_dbm ble]]
    append text [transistor_copies] \n [tone_sources] \n [tone_control {*}$powers]
    set sweep [tone_gains [simulate blocks_sweep $text] {*}$powers]

    set amplitudes [dict create]
    dict for {band list} $sweep_dbm {
        dict set amplitudes $band [lmap power $list {model::amplitude $power}]
    }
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
        dict set parameters a3_$band [model::cubic [dict get $amplitudes $band] [dict get $sweep $band] $transfer]
    }
    return $parameters
}

proc main {} {
    global dir root compare_dbm env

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

    set parameters [fit_corner]
    set card [model::card lna_model $parameters]

    # the comparison: a -40 dBm tone through the transistors and through the model
    set text [transistor_head "A -40 dBm tone through the LNA"]
    append text [transistor_copies] \n [tone_sources] \n [tone_control [list $compare_dbm]]
    set lna [tone_gains [simulate compare_lna $text] [list $compare_dbm]]
    set text [model_head "A -40 dBm tone through the model" $card]
    append text \n [tone_sources] \n [tone_control [list $compare_dbm]]
    set model [tone_gains [simulate compare_model $text] [list $compare_dbm]]

    foreach band {gnss ble} {
        set lna_db [expr {20.0 * log10([lindex [dict get $lna $band] 0])}]
        set model_db [expr {20.0 * log10([lindex [dict get $model $band] 0])}]
        puts [format "lna_%s_db = %.4f" $band $lna_db]
        puts [format "model_%s_db = %.4f" $band $model_db]
        puts [format "err_%s_db = %.4f" $band [expr {abs($model_db - $lna_db)}]]
    }

    # IIP3 of the model from two tones 20 dB under the intercept that its a3 gives
    foreach band {gnss ble} {
        set f [dict get $parameters fc_$band]
        set rlc [dict create r [dict get $parameters rin_$band] \
            l [dict get $parameters lin_$band] c [dict get $parameters cin_$band]]
        set expected [model::iip3_dbm [dict get $parameters a3_$band] \
            [model::input_transfer $rlc $f]]
        set input [expr {round($expected) - 20}]
        set output [simulate two_tone_$band [two_tone_deck $card $band [list $input]]]
        lassign [lindex [two_tone_powers $output 1] 0] fundamental third
        puts [format "iip3_%s_dbm = %.3f" $band [model::intercept $input $fundamental $third]]
    }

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
