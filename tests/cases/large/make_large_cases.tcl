# Writes the large-signal record cases here: tclsh tests/cases/large/make_large_cases.tcl
# The worst pair voltages are chosen so that each run kind is limited at a different corner,
# and one junction limits a kind whose pairs all hold. The ss_hot runs carry the supply that
# the stress row sets in their folder names.

set here [file dirname [file normalize [info script]]]

proc spill {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc tag {power} {
    expr {$power < 0 ? "m[expr {-$power}]" : "p$power"}
}

# corner -> power -> {gnss ble gnss_tone_ble_mode ble_tone_gnss_mode}
set worst {
    tt     {-10 {1.50 1.60 1.40 1.99} 0 {1.80 1.96 1.50 1.70} 10 {2.30 2.50 1.90 1.90}}
    ss_hot {-10 {1.60 1.50 1.40 1.60} 0 {2.00 1.90 1.60 1.60} 10 {2.40 2.20 1.80 1.80}}
}

# the same for the most forward junction
set junction {
    tt     {-10 {0.10 0.10 0.10 0.10} 0 {0.12 0.12 0.12 0.12} 10 {0.20 0.20 0.45 0.20}}
    ss_hot {-10 {0.10 0.10 0.10 0.10} 0 {0.12 0.12 0.12 0.12} 10 {0.20 0.20 0.15 0.20}}
}
set suffix {tt "" ss_hot _vdd_1.89}

foreach {case drop} {crossing {} missing {ss_hot 0 ble}} {
    set folder [file join $here $case]
    file delete -force $folder
    spill [file join $folder compression.status] "0\n"
    spill [file join $folder compression spec compression tt run.log] \
        "gain_gnss_m40 = 15.0\ngain_ble_m40 = 14.0\ngain_gnss_m20 = 14.5\ngain_ble_m20 = 13.0\nip1db_gnss_dbm = -12.5\nip1db_ble_dbm = -16.25\n"
    dict for {corner table} $worst {
        dict for {power values} $table {
            set text ""
            set forward [dict get $junction $corner $power]
            foreach kind {gnss ble gnss_tone_ble_mode ble_tone_gnss_mode} value $values bias $forward {
                if {$drop eq [list $corner $power $kind]} {
                    continue
                }
                append text "worst_${kind}_[tag $power]_v = $value\n"
                append text "highest pair in the $kind run at $power dBm: core_m2\n"
                append text "junction_${kind}_[tag $power]_v = $bias\n"
            }
            append text "gain_gnss_[tag $power]_db = 14.0\ngain_ble_[tag $power]_db = 13.0\n"
            set name ${corner}_cross_1.0_power_$power.0[dict get $suffix $corner]
            spill [file join $folder stress spec stress $name run.log] $text
        }
    }
}

set folder [file join $here garbled]
file delete -force $folder
file copy [file join $here crossing] $folder
spill [file join $folder stress spec stress tt_cross_1.0_power_loud run.log] "worst_gnss_p0_v = 1.80\n"
