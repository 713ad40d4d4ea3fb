# Long runs on the Verilog-A model for make iip3 and make sweep, with the two-tone runs through
# the transistors beside the model for make iip3:
# tclsh benches/model_records.tcl iip3|sweep MODEL_RUNS OUT RECORD [TWO_TONE_RUNS]

set model_library 1
source [file join [pwd] benches model.tcl]

set corners {tt ss_hot ss_cold ff_cold}
set single_dbm {}
for {set dbm -50} {$dbm <= -6} {incr dbm} {
    lappend single_dbm $dbm
}
set two_tone_dbm {}
for {set dbm -50} {$dbm <= -14} {incr dbm 2} {
    lappend two_tone_dbm $dbm
}

# A corner's folder of the model bench holds its fitted card and its compiled model.
proc prepare {runs corner out} {
    global dir
    set source [file join $runs $corner]
    foreach name {lna_model.spice lna.osdi} {
        if {![file exists [file join $source $name]]} {
            error "[file join $source $name] is missing: the model bench did not finish at $corner"
        }
    }
    set dir [file normalize [file join $out work $corner]]
    file delete -force $dir
    file mkdir $dir
    set channel [open [file join $source lna_model.spice] r]
    set card [read $channel]
    close $channel
    set channel [open [file join $dir .spiceinit] w]
    puts $channel [join [list "set num_threads=1" "set ngbehavior=hsa" \
        "osdi [file normalize [file join $source lna.osdi]]"] \n]
    close $channel
    cd $dir
    return $card
}

# Two-tone and single-tone sweeps of one corner: a table per band and a row of figures
proc iip3_corner {runs corner out} {
    global single_dbm two_tone_dbm root
    set card [prepare $runs $corner $out]
    set text [model_head "Single tone on the model" $card]
    append text \n [tone_sources] \n [tone_control $single_dbm]
    set gains [tone_gains [simulate single_tone $text] $single_dbm]

    set figures [dict create]
    foreach band {gnss ble} {
        set outputs {}
        foreach dbm $single_dbm gain [dict get $gains $band] {
            lappend outputs [expr {$dbm + 20.0 * log10($gain)}]
        }
        dict set figures ip1db_$band [model::compression_point $single_dbm $outputs]

        set output [simulate two_tone_$band [two_tone_deck $card $band $two_tone_dbm]]
        set rows [two_tone_powers $output [llength $two_tone_dbm]]
        set channel [open [file join $out ${corner}_$band.dat] w]
        puts $channel "# pin_dbm pfund_dbm pim3_dbm, two tones 1 MHz apart, model at $corner, $band mode"
        foreach dbm $two_tone_dbm row $rows {
            puts $channel [format "%.1f %.4f %.4f" $dbm {*}$row]
        }
        close $channel

        # intercept from the lowest point, and the product's slope over the lowest 10 dB
        lassign [lindex $rows 0] fundamental third
        dict set figures iip3_$band [model::intercept [lindex $two_tone_dbm 0] $fundamental $third]
        set upper [lsearch -exact $two_tone_dbm [expr {[lindex $two_tone_dbm 0] + 10}]]
        set slope [expr {([lindex $rows $upper 1] - $third) / 10.0}]
        dict set figures slope_$band $slope
    }
    cd $root
    return $figures
}

# S21, S11 and NF of the model from 0.1 to 10 GHz in both modes
proc sweep_corner {runs corner out} {
    global root
    set card [prepare $runs $corner $out]
    set text [model_head "Wideband sweep of the model" $card]
    append text [sp_ports] \n {
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp dec 100 0.1e9 10e9 0
wrdata sweep_sp.dat s_1_1 s_2_1 s_3_3 s_4_3
sp lin 361 1.2e9 3.0e9 0
wrdata centres_sp.dat s_1_1 s_2_1 s_3_3 s_4_3
.endc
.end}
    simulate sweep_sp $text
    set table [sparam::read_table [file join [pwd] sweep_sp.dat]]
    set centres [sparam::read_table [file join [pwd] centres_sp.dat]]

    set text [model_head "Wideband noise of the model" $card]
    append text [noise_ports] \n {
.control
set num_threads=1
set sqrnoise
set wr_singlescale
set wr_vecnames
noise v(out_gnss) vsource_gnss dec 100 0.1e9 10e9
setplot noise1
let nf_gnss = 10*log10(1 + inoise_spectrum / (4*1.380649e-23*290*50))
wrdata sweep_nf_gnss.dat nf_gnss
noise v(out_ble) vsource_ble dec 100 0.1e9 10e9
setplot noise3
let nf_ble = 10*log10(1 + inoise_spectrum / (4*1.380649e-23*290*50))
wrdata sweep_nf_ble.dat nf_ble
noise v(out_gnss) vsource_gnss lin 361 1.2e9 3.0e9
setplot noise5
let nf_gnss = 10*log10(1 + inoise_spectrum / (4*1.380649e-23*290*50))
wrdata centres_nf_gnss.dat nf_gnss
noise v(out_ble) vsource_ble lin 361 1.2e9 3.0e9
setplot noise7
let nf_ble = 10*log10(1 + inoise_spectrum / (4*1.380649e-23*290*50))
wrdata centres_nf_ble.dat nf_ble
.endc
.end}
    simulate sweep_noise $text
    set noise_gnss [sparam::read_table [file join [pwd] sweep_nf_gnss.dat]]
    set noise_ble [sparam::read_table [file join [pwd] sweep_nf_ble.dat]]
    set centre_noise_gnss [sparam::read_table [file join [pwd] centres_nf_gnss.dat]]
    set centre_noise_ble [sparam::read_table [file join [pwd] centres_nf_ble.dat]]

    set channel [open [file join $out ${corner}_sweep.dat] w]
    puts $channel "# frequency s21_gnss_db s11_gnss_db nf_gnss_db s21_ble_db s11_ble_db nf_ble_db, model at $corner"
    foreach f [dict get $table frequency] s11g [sparam::column $table s_1_1] \
            s21g [sparam::column $table s_2_1] s11b [sparam::column $table s_3_3] \
            s21b [sparam::column $table s_4_3] nfg [sparam::column $noise_gnss nf_gnss] \
            nfb [sparam::column $noise_ble nf_ble] {
        puts $channel [format "%.6g %.4f %.4f %.4f %.4f %.4f %.4f" $f \
            [expr {20.0 * log10([sparam::cabs $s21g])}] [expr {20.0 * log10([sparam::cabs $s11g])}] \
            [lindex $nfg 0] \
            [expr {20.0 * log10([sparam::cabs $s21b])}] [expr {20.0 * log10([sparam::cabs $s11b])}] \
            [lindex $nfb 0]]
    }
    close $channel

    # figures at the centres and at the other band's centre, from the 5 MHz runs
    set figures [dict create]
    foreach {band s21 s11 noise f other} [list gnss s_2_1 s_1_1 $centre_noise_gnss 1.575e9 2.45e9 \
            ble s_4_3 s_3_3 $centre_noise_ble 2.45e9 1.575e9] {
        set gain [expr {20.0 * log10([sparam::cabs [sparam::at $centres $s21 $f]])}]
        dict set figures s21_$band $gain
        dict set figures s11_$band [expr {20.0 * log10([sparam::cabs [sparam::at $centres $s11 $f]])}]
        dict set figures nf_$band [lindex [sparam::at $noise nf_$band $f] 0]
        dict set figures rej_$band \
            [expr {$gain - 20.0 * log10([sparam::cabs [sparam::at $centres $s21 $other]])}]
    }
    cd $root
    return $figures
}

set transistor_dbm {-40 -35 -30}

# Two tones through the transistors: a dict of corner, level and band to the fundamental,
# the mean product and the intercept, each as the two_tone bench printed it. A run folder is
# named for its corner and printed its own level. A folder whose log is missing or lacks a
# figure is left out, and the record lists it as failed.
proc transistor_runs {runs} {
    global corners
    set found [dict create]
    foreach folder [lsort [glob -nocomplain -type d [file join $runs *]]] {
        set name [file tail $folder]
        set corner ""
        foreach candidate $corners {
            if {[string match ${candidate}_* $name] || $name eq $candidate} {
                set corner $candidate
            }
        }
        set log [file join $folder run.log]
        if {$corner eq "" || ![file exists $log]} {
            continue
        }
        set channel [open $log r]
        set output [read $channel]
        close $channel
        if {[catch {
            set level [expr {round([printed $output level_dbm])}]
            set figures [dict create]
            foreach band {gnss ble} {
                foreach figure {fund third iip3} {
                    dict set figures $band $figure [printed $output ${figure}_${band}_dbm]
                }
            }
        }]} {
            continue
        }
        dict set found $corner $level $figures
    }
    return $found
}

# Table of the transistors' intercepts at each level, the products' slope between levels
# and the model's intercept, a row for each corner and band
proc transistor_table {found results} {
    global corners transistor_dbm
    set header [list Corner Band]
    foreach dbm $transistor_dbm {
        lappend header "IIP3 at $dbm"
    }
    foreach low [lrange $transistor_dbm 0 end-1] high [lrange $transistor_dbm 1 end] {
        lappend header "Slope $low to $high"
    }
    lappend header "Model IIP3"
    set rows {}
    set failures {}
    foreach corner $corners {
        foreach band {gnss ble} {
            set row [list $corner [string toupper $band]]
            set thirds {}
            foreach dbm $transistor_dbm {
                if {[dict exists $found $corner $dbm $band]} {
                    lappend row [format %.2f [dict get $found $corner $dbm $band iip3]]
                    lappend thirds [dict get $found $corner $dbm $band third]
                } else {
                    lappend row failed
                    lappend thirds ""
                    if {$band eq "gnss"} {
                        lappend failures "$corner: no two-tone run through the transistors at $dbm dBm"
                    }
                }
            }
            foreach low [lrange $transistor_dbm 0 end-1] high [lrange $transistor_dbm 1 end] \
                    third_low [lrange $thirds 0 end-1] third_high [lrange $thirds 1 end] {
                if {$third_low eq "" || $third_high eq ""} {
                    lappend row failed
                } else {
                    lappend row [format %.2f [expr {($third_high - $third_low) / ($high - $low)}]]
                }
            }
            lassign [dict get $results $corner] status figures
            if {$status eq "ok"} {
                lappend row [format %.2f [dict get $figures iip3_$band]]
            } else {
                lappend row failed
            }
            lappend rows $row
        }
    }
    list [rst_table $header $rows] $failures
}

# A simple reStructuredText table, each column at least least wide
proc rst_table {header rows {least 8}} {
    set widths {}
    foreach column $header {
        lappend widths [expr {max($least, [string length $column])}]
    }
    set rule [join [lmap width $widths {string repeat = $width}] " "]
    set lines [list $rule [join [lmap column $header width $widths {format "%-*s" $width $column}] " "] $rule]
    foreach row $rows {
        lappend lines [string trimright [join [lmap cell $row width $widths {format "%-*s" $width $cell}] " "]]
    }
    lappend lines $rule
    join $lines \n
}

# reStructuredText record of every corner, failures too
proc record {path title command runs note columns results {extra {}} {extra_failures {}}} {
    set lines [list $title [string repeat = [string length $title]] "" \
        "Generated by \`$command\` from the model bench's runs in $runs (model" \
        "parameters fitted at each corner to the extracted core and banks, with bias, buffer and" \
        "band_ctrl as schematic). Do not edit by hand." "" {*}$note ""]
    set rows {}
    set failures {}
    dict for {corner result} $results {
        lassign $result status figures
        if {$status ne "ok"} {
            lappend rows [list $corner {*}[lmap key [dict keys $columns] {string cat failed}]]
            lappend failures "$corner: $figures"
            continue
        }
        lappend rows [list $corner {*}[lmap key [dict keys $columns] {
            format %.2f [dict get $figures $key]}]]
    }
    lappend lines [rst_table [concat Corner [dict values $columns]] $rows 14] ""
    if {[llength $extra] > 0} {
        lappend lines {*}$extra ""
    }
    lappend failures {*}$extra_failures
    if {[llength $failures] > 0} {
        lappend lines "Failed runs:" ""
        foreach failure $failures {
            lappend lines "- $failure"
        }
        lappend lines ""
    }
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    llength $failures
}

proc main_records {argv} {
    global corners root fit_dbm check_dbm
    if {[llength $argv] ni {4 5} || [lindex $argv 0] ni {iip3 sweep}
            || ([lindex $argv 0] eq "iip3") != ([llength $argv] == 5)} {
        error "usage: tclsh benches/model_records.tcl iip3 MODEL_RUNS OUT RECORD TWO_TONE_RUNS\
            or sweep MODEL_RUNS OUT RECORD"
    }
    lassign $argv mode given out record two_tone_runs
    set runs [file normalize $given]
    set out [file normalize $out]
    set record [file normalize $record]
    file mkdir $out
    set results [dict create]
    foreach corner $corners {
        if {[catch {${mode}_corner $runs $corner $out} figures]} {
            cd $root
            dict set results $corner [list failed $figures]
            puts stderr "$mode $corner: $figures"
        } else {
            dict set results $corner [list ok $figures]
        }
    }
    if {$mode eq "iip3"} {
        set columns [dict create iip3_gnss "IIP3 GNSS dBm" ip1db_gnss "IP1dB GNSS dBm" \
            slope_gnss "IM3 slope GNSS" iip3_ble "IIP3 BLE dBm" ip1db_ble "IP1dB BLE dBm" \
            slope_ble "IM3 slope BLE"]
        set title "Two-tone IIP3 and 1 dB compression"
        set note [list \
            "The first table is of the model. IIP3 is read at the lowest two-tone point, -50 dBm a" \
            "tone, 1 MHz apart, and the slope of the third-order products over the lowest 10 dB" \
            "stands beside it. IP1dB is the available input power at which a single tone's gain is" \
            "1 dB under that at -50 dBm. The model's a3 comes from two tones 25 MHz apart through" \
            "the transistors at $fit_dbm dBm a tone at the band centre, and the model bench checks" \
            "it against two BLE tones through the transistors at $check_dbm dBm a tone."]
        set found [transistor_runs [file normalize $two_tone_runs]]
        lassign [transistor_table $found $results] table extra_failures
        set extra [list \
            "The second table is of two tones 25 MHz apart through the whole LNA (benches/two_tone.sp," \
            "extracted core and banks, bias, buffer and band_ctrl as schematic) at each corner, from" \
            "the runs in $two_tone_runs. Each intercept is read at its own level, in dBm available a" \
            "tone, and each slope is the rise of the mean third-order product in dB a dB between two" \
            "levels. The model's intercept from the first table stands beside them." "" $table]
    } else {
        set columns [dict create s21_gnss "S21 GNSS dB" s11_gnss "S11 GNSS dB" nf_gnss "NF GNSS dB" \
            rej_gnss "Rej GNSS dB" s21_ble "S21 BLE dB" s11_ble "S11 BLE dB" nf_ble "NF BLE dB" \
            rej_ble "Rej BLE dB"]
        set title "Wideband sweep of the model at the band centres"
        set note [list \
            "The figures are those at exactly 1.575 and 2.45 GHz, from 5 MHz sweeps beside the" \
            "0.1 to 10 GHz sweep, whose tables are in build/sweep. Away from the bands the model" \
            "follows a series RLC at its input and one second-order tank, so its S21 and S11 far" \
            "from the centres agree with the transistors only roughly, and its NF holds at the" \
            "centres only."]
    }
    if {$mode eq "sweep"} {
        set extra {}
        set extra_failures {}
    }
    set failed [record $record $title "make $mode" $given $note $columns $results $extra $extra_failures]
    if {$failed > 0} {
        error "$failed corners failed, recorded in $record"
    }
}

if {[catch {main_records $argv} message]} {
    puts stderr "model_records: $message"
    exit 1
}
