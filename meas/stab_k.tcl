# Least Rollett K and mu in each mode over the package sweep: tclsh stab_k.tcl PH ...

source [file join [file dirname [info script]] sparam.tcl]

# Each pin inductance in pH has a table a mode. A tie keeps the one given first.
proc stab_figures {folder} {
    global argv
    if {[llength $argv] == 0} {
        error "no pin inductances given"
    }
    foreach pin $argv {
        if {![string is double -strict $pin]} {
            error "pin inductance '$pin' is not a number"
        }
    }

    set figures {}
    set overall Inf
    foreach band {gnss ble} {
        set kmin Inf
        set mumin Inf
        foreach pin $argv {
            set table [sparam::read_table [file join $folder ${band}_${pin}ph.dat]]
            sparam::covers $table 0.1e9 10e9
            set least [sparam::least_stability $table]
            if {[dict get $least kmin] < $kmin} {
                set kmin [dict get $least kmin]
                set frequency [dict get $least fkmin]
                set worst_pin $pin
            }
            set mumin [expr {min($mumin, [dict get $least mumin])}]
        }
        lappend figures kmin_$band $kmin mumin_$band $mumin \
            fkmin_${band}_ghz [expr {$frequency / 1e9}] lkmin_${band}_ph $worst_pin
        set overall [expr {min($overall, $kmin)}]
    }
    lappend figures kmin $overall
}

sparam::post stab_k stab_figures
