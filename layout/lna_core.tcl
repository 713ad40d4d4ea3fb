# LNA core: M1 array with its replica, both cascodes, the d limiter, DC block, bias parts and
# fixed capacitors

# capacitor sides in um, re-tuned after extraction
# Cex is left out while its side is 0, because the drawn gate already brings more than it.
set cex_side 0
set ctank_side 7
set cdc_side 20.5
set cdc_columns 4
set cdc_rows 1

units microns
snap internal
drc off
load lna_core

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

# Place a kit device with the origin of its cell at (x, y).
proc place {name device x y args} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    lassign [cellname list property [instance list celldef $name] FIXED_BBOX] left bottom
    select cell $name
    set dx [expr {$x + $left}]
    set dy [expr {$y + $bottom}]
    if {$dx >= 0} {move e ${dx}um} else {move w [expr {-$dx}]um}
    if {$dy >= 0} {move n ${dy}um} else {move s [expr {-$dy}]um}
    select clear
}

# A gate contact joined up to m2, its m1 widened for the via enclosure
proc gate_via {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# A source or drain column joined up to m2, its m1 widened to the via
proc column_via {x y half} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - $half - 0.1}] [expr {$x + 0.13}] [expr {$y + $half + 0.1}]
    rect via1 [expr {$x - 0.13}] [expr {$y - $half}] [expr {$x + 0.13}] [expr {$y + $half}]
}

proc label_on {name layer x1 y1 x2 y2 {port 0}} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    label $name c $layer
    if {$port} {port make}
}

set pitch 0.48

# M1: 7 rows of 32 fingers, 30 active and a dummy at each end of a row
set rows 7
set row_pitch 2.24
set pad 0.85
place xm1 sky130_fd_pr__nfet_01v8 0 0 w 1.15 l 0.15 nf 32 m $rows guard 1 viagb 100
proc m1_finger {k} {expr {-7.44 + 0.48 * $k}}
proc m1_column {j} {expr {-7.68 + 0.48 * $j}}
proc m1_row {r} {expr {-6.72 + 2.24 * $r}}
set spine_in 8.6
set spine_out 10.1
set bus_bottom -8.6
set bus_top -7.85

# M1 source and drain columns
# Odd columns and both outer columns are s and run down to the s bus. Even columns are dm
# and run up into the cascode.
set m2_y 12.0
for {set j 0} {$j <= 32} {incr j} {
    set x [m1_column $j]
    for {set r 0} {$r < $rows} {incr r} {
        set y [m1_row $r]
        column_via $x $y 0.45
    }
    if {$j % 2 == 1 || $j == 0 || $j == 32} {
        set top [expr {$j >= 31 ? 7.7 : 7.295}]
        rect metal2 [expr {$x - 0.13}] $bus_bottom [expr {$x + 0.13}] $top
    } else {
        rect metal2 [expr {$x - 0.13}] [expr {[m1_row 0] - 0.5}] [expr {$x + 0.13}] [expr {$m2_y + 0.05}]
    }
}

# M1 gate bars
# The contacts alternate between the gaps of the rows, and every gap holds one dummy
# contact at one end, so each bar is fed from its other end by a spine.
set bottom_pad [expr {[m1_row 0] - $pad}]
rect metal1 [expr {[m1_finger 2] - 0.145}] [expr {$bottom_pad - 0.115}] $spine_out [expr {$bottom_pad + 0.115}]
gate_via [m1_finger 0] $bottom_pad
rect metal2 [expr {[m1_column 0] - 0.13}] $bus_top [expr {[m1_column 1] + 0.13}] [expr {$bottom_pad + 0.13}]
for {set r 0} {$r < $rows - 1} {incr r} {
    set y [expr {[m1_row $r] + $row_pitch / 2}]
    if {$r % 2 == 0} {
        rect metal1 -$spine_out [expr {$y - 0.385}] [expr {[m1_finger 29] + 0.145}] [expr {$y + 0.385}]
        set dummy 31
    } else {
        rect metal1 [expr {[m1_finger 2] - 0.145}] [expr {$y - 0.385}] $spine_out [expr {$y + 0.385}]
        set dummy 0
    }
    set x [m1_finger $dummy]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.385}] [expr {$x + 0.145}] [expr {$y + 0.385}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.3}] [expr {$x + 0.13}] [expr {$y + 0.3}]
    rect metal2 [expr {[m1_column $dummy] - 0.13}] [expr {$y - 0.3}] [expr {[m1_column [expr {$dummy + 1}]] + 0.13}] [expr {$y + 0.3}]
}
set top_pad [expr {[m1_row [expr {$rows - 1}]] + $pad}]
rect metal1 -$spine_out [expr {$top_pad - 0.115}] [expr {[m1_finger 29] + 0.145}] [expr {$top_pad + 0.115}]
gate_via [m1_finger 31] $top_pad
rect metal2 [expr {[m1_column 31] - 0.13}] [expr {$top_pad - 0.13}] [expr {[m1_column 32] + 0.13}] [expr {$top_pad + 0.13}]

# gate spines, m1 to m3, fed from below by the DC block
foreach side {-1 1} {
    set inner [expr {$side * $spine_in}]
    set outer [expr {$side * $spine_out}]
    rect metal1 $inner -7.7 $outer 7.7
    rect via1 [expr {$side * ($spine_in + 0.1)}] -7.4 [expr {$side * ($spine_out - 0.1)}] 7.5
    rect metal2 $inner -7.5 $outer 7.7
    rect via2 [expr {$side * ($spine_in + 0.1)}] -7.3 [expr {$side * ($spine_out - 0.1)}] 7.5
    rect metal3 $inner -13.6 $outer 7.7
}

# s bus along the bottom of the ring, wider under M1, reaching Cex, Mref, both resistors and Cvcas
rect metal2 -18.5 $bus_bottom 32.0 $bus_top
rect metal2 -8.2 [expr {$bus_bottom - 0.8}] 8.2 $bus_bottom
rect via1 -8.0 -8.22 8.0 -7.94

# M2: one row of 32 fingers of 5 um, 30 active, one pitch right of M1 on a ring of its own
# The shift puts its odd columns (dm) over the drain columns of M1, so the dummies at both
# ends sit on dm and not on the tank.
place xm2 sky130_fd_pr__nfet_01v8 $pitch $m2_y w 5 l 0.15 nf 32 guard 1 viagl 100
proc m2_finger {k} {expr {[m1_finger $k] + 0.48}}
proc m2_column {j} {expr {[m1_column $j] + 0.48}}
set m2_pad 2.775
set rail_low 7.9
set rail_high 8.5
set rail_top_low [expr {$m2_y + 3.5}]
set rail_top_high [expr {$m2_y + 4.0}]

# dm strap between the arrays
rect metal2 [expr {[m2_column 0] - 0.13}] $rail_low [expr {[m2_column 32] + 0.13}] 8.6

# M2 columns: odd and outer ones are dm, even ones are stack and run up to the stack bus
# The dm columns are taken from their lower half and the stack columns from their upper half,
# so that the m2 of the two nets does not run side by side across the fingers.
set stack_low [expr {$m2_y + 4.4}]
set stack_high [expr {$m2_y + 5.4}]
for {set j 0} {$j <= 32} {incr j} {
    set x [m2_column $j]
    if {$j % 2 == 0 && $j > 0 && $j < 32} {
        column_via $x [expr {$m2_y + 1.2}] 1.15
        rect metal2 [expr {$x - 0.13}] [expr {$m2_y - 0.05}] [expr {$x + 0.13}] $stack_high
    } else {
        column_via $x [expr {$m2_y - 1.2}] 1.15
        if {$j == 0 || $j >= 31} {
            rect metal2 [expr {$x - 0.13}] $rail_low [expr {$x + 0.13}] [expr {$m2_y + ($j == 0 ? 0.05 : $m2_pad + 0.13)}]
        }
    }
}
rect metal2 -7.47 $stack_low 8.77 $stack_high

# M2 ring to s, down to the outer column of M1
rect metal1 -7.95 [expr {$m2_y - 3.0}] -7.6 [expr {$m2_y - 2.4}]
rect via1 -7.9 [expr {$m2_y - 2.95}] -7.64 [expr {$m2_y - 2.45}]
rect metal2 [expr {[m1_column 0] - 0.13}] 7.2 -7.6 [expr {$m2_y - 2.4}]

# cascode gate rails (icore), outside the ring of M2 and on to Mcas
rect metal1 -9.6 $rail_low 12.1 $rail_high
rect metal1 -9.6 $rail_top_low 20.3 $rail_top_high
rect metal1 -9.6 $rail_low -9.0 $rail_top_high
rect metal1 11.6 $rail_low 12.1 $rail_top_high
for {set k 2} {$k <= 30} {incr k 2} {
    set x [m2_finger $k]
    rect metal1 [expr {$x - 0.145}] $rail_high [expr {$x + 0.145}] [expr {$m2_y - $m2_pad + 0.05}]
}
for {set k 1} {$k <= 29} {incr k 2} {
    set x [m2_finger $k]
    rect metal1 [expr {$x - 0.145}] [expr {$m2_y + $m2_pad - 0.05}] [expr {$x + 0.145}] $rail_top_low
}

# M2 dummies, tied to dm
gate_via [m2_finger 0] [expr {$m2_y - $m2_pad}]
rect metal2 [expr {[m2_column 0] - 0.13}] $rail_low [expr {[m2_column 1] + 0.13}] [expr {$m2_y - $m2_pad + 0.13}]
gate_via [m2_finger 31] [expr {$m2_y + $m2_pad}]
rect metal2 [expr {[m2_column 31] - 0.13}] [expr {$m2_y + $m2_pad - 0.13}] [expr {[m2_column 32] + 0.13}] [expr {$m2_y + $m2_pad + 0.13}]

# Mcas: one finger of M2's unit between dummies, its ring shared with M2's
# Finger 1 is the device. Finger 2 lies between r and x, so its gate goes to x and it stays off.
set mcas_x 10.26
place xmcas sky130_fd_pr__nfet_01v8 $mcas_x $m2_y w 5 l 0.15 nf 4 guard 1
proc mcas_finger {k} {expr {$::mcas_x - 0.72 + 0.48 * $k}}
proc mcas_column {j} {expr {$::mcas_x - 0.96 + 0.48 * $j}}
for {set j 0} {$j <= 4} {incr j} {
    set x [mcas_column $j]
    column_via $x $m2_y 2.35
    if {$j == 2} {
        rect metal2 [expr {$x - 0.13}] [expr {$m2_y - 2.45}] [expr {$x + 0.13}] [expr {$stack_low + 0.5}]
    } else {
        rect metal2 [expr {$x - 0.13}] $rail_low [expr {$x + 0.13}] [expr {$m2_y + ($j < 2 ? 2.45 : $m2_pad + 0.13)}]
    }
}
rect metal1 [expr {[mcas_finger 2] - 0.145}] [expr {$rail_high + 0.14}] [expr {[mcas_finger 2] + 0.145}] [expr {$m2_y - $m2_pad + 0.05}]
gate_via [mcas_finger 2] 8.95
rect metal2 [expr {[mcas_finger 2] - 0.13}] 8.2 [expr {[mcas_finger 2] + 0.25}] 9.17
rect metal1 [expr {[mcas_finger 1] - 0.145}] [expr {$m2_y + $m2_pad - 0.05}] [expr {[mcas_finger 1] + 0.145}] $rail_top_low
gate_via [mcas_finger 0] [expr {$m2_y - $m2_pad}]
rect metal2 [expr {[mcas_column 0] - 0.13}] $rail_low [expr {[mcas_column 1] + 0.13}] [expr {$m2_y - $m2_pad + 0.13}]
gate_via [mcas_finger 3] [expr {$m2_y + $m2_pad}]
rect metal2 [expr {[mcas_column 3] - 0.13}] [expr {$m2_y + $m2_pad - 0.13}] [expr {[mcas_column 4] + 0.13}] [expr {$m2_y + $m2_pad + 0.13}]

# x from Mcas down to Mref
rect metal2 [expr {[mcas_column 0] - 0.13}] $rail_low [expr {[mcas_column 4] + 0.13}] 8.3
rect metal2 [expr {[mcas_column 4] - 0.13}] 1.8 [expr {[mcas_column 4] + 0.13}] $rail_low

# r from the drain of Mcas across to the r bus
set r_bus_low 17.2
set r_bus_high 17.7
rect metal2 [expr {[mcas_column 2] - 0.13}] $stack_low $r_bus_high [expr {$stack_low + 0.5}]
rect metal2 $r_bus_low -1.6 $r_bus_high 32.5

# Mref: five unit fingers of M1 in the middle of a 9-finger array, beside the middle row of M1
set mref_x 13.6
place xmref sky130_fd_pr__nfet_01v8 $mref_x 0 w 1.15 l 0.15 nf 9 guard 1 viagl 100
proc mref_finger {k} {expr {$::mref_x - 1.92 + 0.48 * $k}}
proc mref_column {j} {expr {$::mref_x - 2.16 + 0.48 * $j}}
for {set j 0} {$j <= 9} {incr j} {
    set x [mref_column $j]
    column_via $x 0 0.45
    if {$j == 0} {
        rect metal2 [expr {$x - 0.13}] $bus_bottom [expr {$x + 0.13}] 0.55
    } elseif {$j in {1 3 5 7}} {
        rect metal2 [expr {$x - 0.13}] -2.4 [expr {$x + 0.13}] 0.55
    } else {
        rect metal2 [expr {$x - 0.13}] [expr {$j >= 8 ? -0.98 : -0.55}] [expr {$x + 0.13}] 2.3
    }
}
rect metal2 [expr {[mref_column 0] - 0.13}] -2.4 20.3 -1.9
rect metal2 [expr {[mcas_column 4] - 0.13}] 1.8 [expr {[mref_column 9] + 0.13}] 2.3

# Mref gate (r), fingers 2 to 6
# The top bar of fingers 3 and 5 climbs over the top contact of dummy 7 on its way to the r bus.
set mref_over 1.3
rect metal1 [expr {[mref_finger 3] - 0.145}] [expr {$pad - 0.115}] [expr {[mref_finger 5] + 0.145}] [expr {$pad + 0.115}]
rect metal1 [expr {[mref_finger 5] - 0.145}] [expr {$pad - 0.115}] [expr {[mref_finger 5] + 0.145}] [expr {$mref_over + 0.3}]
rect metal1 [expr {[mref_finger 5] - 0.145}] $mref_over $r_bus_high [expr {$mref_over + 0.3}]
rect metal1 [expr {[mref_finger 2] - 0.3}] -1.6 $r_bus_high -1.15
for {set k 2} {$k <= 6} {incr k 2} {
    set x [mref_finger $k]
    rect metal1 [expr {$x - 0.145}] -1.15 [expr {$x + 0.145}] [expr {-$pad + 0.05}]
}
rect metal1 16.6 -1.6 $r_bus_high [expr {$mref_over + 0.3}]
rect via1 [expr {$r_bus_low + 0.05}] -1.2 [expr {$r_bus_high - 0.05}] 0.6

# Mref dummies
# Fingers 0 (on s) and 8 (on x) are shorted. Fingers 1 and 7 lie between s and x, so their
# gates go to s on m1 from the source column beside them and they stay off.
gate_via [mref_finger 0] -$pad
rect metal2 [expr {[mref_column 0] - 0.13}] [expr {-$pad - 0.13}] [expr {[mref_column 1] + 0.13}] [expr {-$pad + 0.13}]
gate_via [mref_finger 8] -$pad
rect metal2 [expr {[mref_column 8] - 0.13}] [expr {-$pad - 0.13}] [expr {[mref_column 9] + 0.13}] [expr {-$pad + 0.13}]
foreach k {1 7} {
    set x [mref_column $k]
    rect metal1 [expr {$x - 0.13}] 0.5 [expr {$x + 0.13}] [expr {$pad + 0.115}]
    rect metal1 [expr {$x - 0.13}] [expr {$pad - 0.115}] [expr {[mref_finger $k] + 0.145}] [expr {$pad + 0.115}]
}

# Mref ring to s
rect via1 10.74 -0.6 11.0 0.6
rect metal2 10.74 -0.98 [expr {[mref_column 0] + 0.13}] 0.65

# Rshift from icore down to r
place xrshift sky130_fd_pr__res_high_po_0p69 20.0 7.5 l 7 guard 1 viagb 100
# icore from the cascode gate rail down to the upper head
rect metal1 19.705 12.9 20.295 16.05
rect metal1 $r_bus_low 2.5 20.295 3.5
rect via1 [expr {$r_bus_low + 0.05}] 2.6 [expr {$r_bus_high - 0.05}] 3.4
rect metal1 19.5 1.225 20.5 1.485
rect via1 19.7 1.225 20.3 1.485
rect metal2 19.7 -2.4 20.3 1.55

# Rb from r down to g
place xrb sky130_fd_pr__res_high_po_0p35 23.5 11.0 l 40 guard 1 viagr 100
rect metal1 $r_bus_low 31.5 23.625 32.5
rect via1 [expr {$r_bus_low + 0.05}] 31.6 [expr {$r_bus_high - 0.05}] 32.4
rect via1 23.37 -10.9 23.63 -10.5
rect metal2 23.3 -10.95 23.7 -9.15
rect via2 23.3 -9.6 23.7 -9.2
rect metal3 $spine_in -10.8 23.7 -9.2
rect via1 24.11 -8.5 24.37 -7.95

# Cvcas from icore to s
set cvcas_x 43.5
place xcvcas sky130_fd_pr__cap_mim_m3_1 $cvcas_x 8.0 w 30 l 30
rect via1 19.72 14.0 20.28 14.4
rect metal2 19.7 13.95 20.3 15.3
rect via2 19.75 14.8 20.25 15.2
rect metal3 19.7 14.7 21.5 16.2
rect via3 20.9 15.5 21.4 16.1
rect metal4 20.8 15.4 [expr {$cvcas_x - 15.0}] 16.5
rect metal3 [expr {$cvcas_x - 15.93}] $bus_bottom [expr {$cvcas_x - 11.5}] -7.0
rect via2 [expr {$cvcas_x - 15.8}] -8.5 [expr {$cvcas_x - 11.7}] -7.95

# M3: the second cascode, a row like M2 one more pitch to the right, in a deep n-well of its
# own with its p-well on stack, so that it has no body effect
# Its odd and outer columns (stack) sit over the stack columns of M2, and its even columns
# (d) run up to the d bus. Both gate rails are gate3, joined on the right.
set m3_x [expr {2 * $pitch}]
set m3_y 21.7
place xm3 sky130_fd_pr__nfet_01v8 $m3_x $m3_y w 5 l 0.15 nf 32 guard 1 viagl 100
proc m3_finger {k} {expr {[m1_finger $k] + 0.96}}
proc m3_column {j} {expr {[m1_column $j] + 0.96}}
set well_left -9.4
set well_right 11.3
set well_bottom 16.2
set well_top 42.33
set tap_right [expr {$well_right - 0.03}]
set tap_top [expr {$well_top - 0.03}]
set m3_rail_low 17.6
set m3_rail_high 18.2
set m3_top_low 25.2
set m3_top_high 25.8
set d_low 26.4
set d_high 27.4
for {set j 0} {$j <= 32} {incr j} {
    set x [m3_column $j]
    if {$j % 2 == 0 && $j > 0 && $j < 32} {
        column_via $x [expr {$m3_y + 1.2}] 1.15
        rect metal2 [expr {$x - 0.13}] [expr {$m3_y - 0.05}] [expr {$x + 0.13}] $d_high
    } else {
        column_via $x [expr {$m3_y - 1.2}] 1.15
        set top [expr {$j == 0 ? $m3_y + 0.05 : ($j >= 31 ? $m3_y + $m2_pad + 0.13 : $m3_y + 0.05)}]
        rect metal2 [expr {$x - 0.13}] $stack_low [expr {$x + 0.13}] $top
    }
}
for {set k 2} {$k <= 30} {incr k 2} {
    set x [m3_finger $k]
    rect metal1 [expr {$x - 0.145}] $m3_rail_high [expr {$x + 0.145}] [expr {$m3_y - $m2_pad + 0.05}]
}
for {set k 1} {$k <= 29} {incr k 2} {
    set x [m3_finger $k]
    rect metal1 [expr {$x - 0.145}] [expr {$m3_y + $m2_pad - 0.05}] [expr {$x + 0.145}] $m3_top_low
}
rect metal1 -5.8 $m3_rail_low 10.1 $m3_rail_high
rect metal1 -8.1 $m3_top_low 10.1 $m3_top_high
rect metal1 9.6 $m3_rail_low 10.1 $m3_top_high

# M3 dummies, tied to stack
gate_via [m3_finger 0] [expr {$m3_y - $m2_pad}]
rect metal2 [expr {[m3_column 0] - 0.13}] [expr {$m3_y - $m2_pad - 0.13}] [expr {[m3_column 1] + 0.13}] [expr {$m3_y - $m2_pad + 0.13}]
gate_via [m3_finger 31] [expr {$m3_y + $m2_pad}]
rect metal2 [expr {[m3_column 31] - 0.13}] [expr {$m3_y + $m2_pad - 0.13}] [expr {[m3_column 32] + 0.13}] [expr {$m3_y + $m2_pad + 0.13}]

# M3 p-well ring to stack, from the left end of the stack bus
rect metal1 -7.47 [expr {$m3_y - 3.0}] -7.12 [expr {$m3_y - 2.4}]
rect via1 -7.42 [expr {$m3_y - 2.95}] -7.16 [expr {$m3_y - 2.45}]
rect metal2 -7.47 $stack_low -7.12 [expr {$m3_y - 2.4}]

# limiter: a row from d to vdd above M3, in its own p-well, tied to s through Rlimiter
# An n-well strip across the deep n-well splits it from the p-well of M3. Odd columns are d
# and run down to the d bus, even and outer columns are vdd and run up to the vdd bus. Even
# fingers are gated from d below the row and odd fingers from vdd above it, so the row holds
# both devices of the pair.
# Its fingers are 10 um, twice those of M3, with the row's lower edge where a 5 um row had it,
# so that only what lies above the row moves up.
set limiter_x $m3_x
set limiter_y 34.5
set limiter_pad [expr {$m2_pad + 2.5}]
place xlimiter sky130_fd_pr__nfet_01v8 $limiter_x $limiter_y w 10 l 0.15 nf 20 guard 1 viagr 100
proc limiter_finger {k} {expr {$::limiter_x - 4.56 + 0.48 * $k}}
proc limiter_column {j} {expr {$::limiter_x - 4.8 + 0.48 * $j}}
set vdd_low 41.6
set vdd_high 42.6
for {set j 0} {$j <= 20} {incr j} {
    set x [limiter_column $j]
    if {$j % 2 == 1} {
        column_via $x [expr {$limiter_y - 2.45}] 2.4
        rect metal2 [expr {$x - 0.13}] $d_low [expr {$x + 0.13}] [expr {$limiter_y + 0.05}]
    } else {
        column_via $x [expr {$limiter_y + 2.45}] 2.4
        rect metal2 [expr {$x - 0.13}] [expr {$limiter_y - 0.05}] [expr {$x + 0.13}] $vdd_high
    }
}

# limiter gates, to d on the rail below the row and to vdd on the rail above it
set limiter_bottom_high 28.4
set limiter_top_low 40.5
set limiter_top_high 41.0
rect metal1 -5.5 [expr {$d_low + 0.2}] 5.7 $limiter_bottom_high
rect metal1 -5.5 $limiter_top_low 5.7 $limiter_top_high
rect metal1 4.8 $limiter_top_low 5.2 [expr {$tap_top + 0.145}]
rect via1 -4.0 [expr {$d_low + 0.3}] 5.5 [expr {$d_high - 0.1}]
for {set k 0} {$k <= 18} {incr k 2} {
    set x [limiter_finger $k]
    rect metal1 [expr {$x - 0.145}] $limiter_bottom_high [expr {$x + 0.145}] [expr {$limiter_y - $limiter_pad + 0.05}]
}
for {set k 1} {$k <= 19} {incr k 2} {
    set x [limiter_finger $k]
    rect metal1 [expr {$x - 0.145}] [expr {$limiter_y + $limiter_pad - 0.05}] [expr {$x + 0.145}] $limiter_top_low
}

# d bus between the rows, over the n-well strip
rect metal2 -6.3 $d_low 8.0 $d_high
box values [expr {$well_left + 0.4}] 26.3 [expr {$well_right - 0.4}] 27.73
paint nwell

# deep n-well under M3 and the limiter, tapped to vdd on the right and at the top
# The kit's procedure reads the box in internal units; under microns it draws nothing.
box values $well_left $well_bottom $well_right $well_top
units internal
sky130::deep_nwell_draw
units microns
rect viali [expr {$tap_right - 0.085}] [expr {$well_bottom + 0.3}] [expr {$tap_right + 0.085}] [expr {$tap_top - 0.3}]
rect metal1 [expr {$tap_right - 0.145}] [expr {$well_bottom + 0.2}] [expr {$tap_right + 0.145}] [expr {$tap_top + 0.145}]
rect viali -3.8 [expr {$tap_top - 0.085}] [expr {$tap_right - 0.3}] [expr {$tap_top + 0.085}]
rect metal1 -4.0 [expr {$tap_top - 0.145}] [expr {$tap_right + 0.145}] [expr {$tap_top + 0.145}]

# limiter p-well ring across the tap on m2 to the top of Rlimiter, whose foot drops onto its
# own substrate ring (s)
set rlimiter_x 14.3
set rlimiter_y 29.0
place xrlimiter sky130_fd_pr__res_high_po_0p35 $rlimiter_x $rlimiter_y l 10 guard 1 viagb 100
rect metal1 [expr {$limiter_x + 5.2}] [expr {$limiter_y - 0.3}] 10.0 [expr {$limiter_y + 0.3}]
rect via1 9.6 [expr {$limiter_y - 0.13}] 9.86 [expr {$limiter_y + 0.13}]
rect metal2 9.5 [expr {$limiter_y - 0.25}] [expr {$rlimiter_x + 0.15}] [expr {$limiter_y + 0.25}]
rect metal2 [expr {$rlimiter_x - 0.15}] [expr {$limiter_y - 0.25}] [expr {$rlimiter_x + 0.15}] [expr {$rlimiter_y + 5.7}]
rect metal1 [expr {$rlimiter_x - 0.2}] [expr {$rlimiter_y + 5.2}] [expr {$rlimiter_x + 0.2}] [expr {$rlimiter_y + 5.8}]
rect via1 [expr {$rlimiter_x - 0.13}] [expr {$rlimiter_y + 5.37}] [expr {$rlimiter_x + 0.13}] [expr {$rlimiter_y + 5.63}]
rect metal1 [expr {$rlimiter_x - 0.125}] [expr {$rlimiter_y - 7.6}] [expr {$rlimiter_x + 0.125}] [expr {$rlimiter_y - 6.9}]

# the vdd bus over the top tap
rect metal2 -4.0 $vdd_low [expr {$tap_right + 0.145}] $vdd_high
rect via1 -3.8 [expr {$tap_top - 0.13}] [expr {$tap_right - 0.3}] [expr {$tap_top + 0.13}]

# Ctank from d to vdd, above the vdd bus
# The top plate (d) is fed by an m4 strip from the left end of the d bus, clear of the
# limiter, and the bottom plate drops onto the vdd bus.
set ctank_x -2.3
set ctank_y [expr {$vdd_high + 1.0 + $ctank_side / 2.0 + 0.2}]
place xctank sky130_fd_pr__cap_mim_m3_1 $ctank_x $ctank_y w $ctank_side l $ctank_side
rect via2 -6.1 [expr {$d_low + 0.1}] -5.3 [expr {$d_high - 0.1}]
rect metal3 -6.3 $d_low -5.1 $d_high
rect via3 -6.1 [expr {$d_low + 0.1}] -5.3 [expr {$d_high - 0.1}]
rect metal4 -6.25 [expr {$d_low + 0.05}] -5.15 [expr {$ctank_y - $ctank_side / 2.0 + 0.3}]
rect metal3 -3.0 [expr {$vdd_low}] 0.0 [expr {$ctank_y - $ctank_side / 2.0}]
rect via2 -2.8 [expr {$vdd_low + 0.1}] -0.2 [expr {$vdd_high - 0.1}]

# gate3 from the left end of the top rail up to m4, on to Cgate3
set gate3_y [expr {($m3_top_low + $m3_top_high) / 2.0}]
rect via1 -7.9 [expr {$gate3_y - 0.13}] -7.64 [expr {$gate3_y + 0.13}]
rect metal2 -14.3 $m3_top_low -7.5 $m3_top_high
rect via2 -7.95 [expr {$gate3_y - 0.2}] -7.55 [expr {$gate3_y + 0.2}]
rect metal3 -8.1 [expr {$gate3_y - 0.35}] -7.4 [expr {$gate3_y + 0.35}]
rect via3 -8.0 [expr {$gate3_y - 0.25}] -7.5 [expr {$gate3_y + 0.25}]

# Cgate3 from gate3 to s, left of the deep n-well, fed at its lower edge
# The generator puts the bottom-plate contact on m4 along the right side, so the top plate
# is fed from below and the unit sits clear above the gate3 line.
set cgate3_side 12
set cgate3_x -16.5
set cgate3_y [expr {$gate3_y + 7.1}]
place xcgate3 sky130_fd_pr__cap_mim_m3_1 $cgate3_x $cgate3_y w $cgate3_side l $cgate3_side
rect metal4 -12.5 [expr {$gate3_y - 0.4}] -7.45 [expr {$gate3_y + 0.4}]
rect metal4 -12.5 [expr {$gate3_y - 0.4}] -11.5 [expr {$cgate3_y - $cgate3_side / 2.0 + 0.3}]
rect via2 -17.5 [expr {$bus_bottom + 0.1}] -16.5 [expr {$bus_top - 0.1}]
rect metal3 -17.6 $bus_bottom -16.4 [expr {$cgate3_y - $cgate3_side / 2.0 + 0.5}]

# Rgate3 from vdd down to gate3, beside the deep n-well
# Its top head sits on the vdd bus, and its bottom head drops to the gate3 line on m2.
set rgate3_x -14.0
set rgate3_y 40.0
place xrgate3 sky130_fd_pr__res_high_po_5p73 $rgate3_x $rgate3_y l 2.24 guard 1 viagb 100
rect metal2 -16.5 $vdd_low -4.0 $vdd_high
rect via1 [expr {$rgate3_x - 2.0}] [expr {$vdd_low + 0.2}] [expr {$rgate3_x + 2.0}] [expr {$vdd_high - 0.2}]
rect via1 [expr {$rgate3_x - 2.0}] [expr {$rgate3_y - 2.9}] [expr {$rgate3_x + 2.0}] [expr {$rgate3_y - 1.3}]
rect metal2 [expr {$rgate3_x - 2.1}] [expr {$rgate3_y - 3.0}] [expr {$rgate3_x + 2.1}] [expr {$rgate3_y - 1.2}]
rect metal2 -14.3 $m3_top_low -13.7 [expr {$rgate3_y - 1.2}]

# Cex from g to s, below the left end of the s bus
set cex_x -15.5
set cex_y -9.5
set cex_half [expr {$cex_side / 2.0 + 0.93}]
if {$cex_side > 0} {
    place xcex sky130_fd_pr__cap_mim_m3_1 $cex_x $cex_y w $cex_side l $cex_side
    rect via2 [expr {$cex_x + $cex_half - 1.4}] -8.5 [expr {$cex_x + $cex_half - 0.8}] -7.95
    rect metal4 [expr {$cex_x - $cex_half + 1.3}] [expr {$cex_y + $cex_side / 2.0 - 0.5}] [expr {$cex_x - 0.5}] -5.0
    rect metal4 [expr {$cex_x - $cex_half + 1.3}] -6.0 -8.7 -5.0
    rect via3 -9.9 -5.9 -8.8 -5.1
}

# Cdc: an array of units under M1, bottom plates (g) on one m3 sheet
# The top plates (in) are joined down each column across the row gaps and by an m4 bus
# under the array, because the bottom-plate contacts of each unit block m4 between columns.
set cdc_half_x [expr {$cdc_side / 2.0 + 0.93}]
set cdc_half_y [expr {$cdc_side / 2.0 + 0.2}]
set cdc_dx [expr {2 * $cdc_half_x + 1.2}]
set cdc_dy [expr {2 * $cdc_half_y + 1.2}]
set cdc_top -13.5
set unit 0
for {set row 0} {$row < $cdc_rows} {incr row} {
    for {set column 0} {$column < $cdc_columns} {incr column} {
        set x [expr {($column - ($cdc_columns - 1) / 2.0) * $cdc_dx}]
        set y [expr {$cdc_top - $cdc_half_y - $row * $cdc_dy}]
        place xcdc$unit sky130_fd_pr__cap_mim_m3_1 $x $y w $cdc_side l $cdc_side
        set left [expr {$x - $cdc_half_x + 0.5}]
        set right [expr {$x - $cdc_half_x + $cdc_side - 0.5}]
        rect metal4 $left [expr {$y - $cdc_half_y - 1.65}] $right [expr {$y - $cdc_half_y + 0.45}]
        incr unit
    }
}
set cdc_left [expr {-($cdc_columns - 1) / 2.0 * $cdc_dx - $cdc_half_x}]
set cdc_bottom [expr {$cdc_top - $cdc_rows * $cdc_dy + 1.2}]
rect metal3 $cdc_left $cdc_bottom [expr {-$cdc_left}] $cdc_top
rect metal4 $cdc_left [expr {$cdc_bottom - 2.8}] [expr {-$cdc_left}] [expr {$cdc_bottom - 0.4}]

# ports and probed inner nets
label_on in metal4 -1.0 [expr {$cdc_bottom - 2.0}] 1.0 [expr {$cdc_bottom - 1.0}] 1
label_on g metal3 [expr {-$spine_out}] -12.0 [expr {-$spine_in}] -11.0 1
label_on s metal2 -6.0 $bus_bottom -5.0 $bus_top 1
label_on d metal2 -1.0 $d_low 0.0 $d_high 1
label_on icore metal1 -9.6 10.0 -9.0 11.0 1
label_on vdd metal2 2.0 $vdd_low 3.0 $vdd_high 1
label_on dm metal2 -4.0 $rail_low -3.0 8.6
label_on x metal2 13.0 1.8 14.0 2.3
label_on r metal2 $r_bus_low 20.0 $r_bus_high 21.0
label_on stack metal2 -4.0 $stack_low -3.0 $stack_high
label_on gate3 metal1 8.0 $m3_top_low 9.0 $m3_top_high

select top cell
drc on
save lna_core
gds write lna_core
quit -noprompt
