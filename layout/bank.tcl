# Switched capacitor bank, drawn as $BANK (bank_in or bank_load)

# Sizes follow the schematics. The MIM is the unit written with m, finger is the
# generator's w of one finger, and each resistor is drawn as bars in series.
set sizes {
    bank_in   {mim 30   units 1 finger 7.5 fingers 40 cf 5.5 rgate 100 rstack 60  rwell 200}
    bank_load {mim 21.5 units 2 finger 8   fingers 50 cf 8   rgate 100 rstack 60  rwell 200}
}
set bank $env(BANK)
if {![dict exists $sizes $bank]} {
    puts stderr "bank.tcl: BANK must be one of [dict keys $sizes], not '$bank'"
    exit 1
}
dict with sizes $bank {}

drc off
load $bank -silent
units microns
snap internal

proc grid {value} {
    format %.3f [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc cut {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    erase $layer
}

proc pin {name layer x1 y1 x2 y2 {port 0}} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    if {$port} {
        port make
    }
}

# Place a generator cell so that its own origin lands on (x, y), mirrored on request.
proc place {name device x y args} {
    set flip none
    if {[dict exists $args flip]} {
        set flip [dict get $args flip]
        dict unset args flip
    }
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    set cell [instance list celldef $name]
    select cell $name
    lassign [box values] bx1 by1 bx2 by2

    # A resistor without its guard ring has no fixed box and is symmetric about its origin.
    set fixed ""
    foreach property [cellname list property $cell] {
        if {[lindex $property 0] eq "FIXED_BBOX"} {
            set fixed [lrange $property 1 end]
        }
    }
    if {$fixed eq ""} {
        set ox [expr {($bx1 + $bx2) / 2.0}]
        set oy [expr {($by1 + $by2) / 2.0}]
    } else {
        set ox [expr {-[lindex $fixed 0]}]
        set oy [expr {-[lindex $fixed 1]}]
    }
    if {$flip eq "x"} {
        sideways
        set ox [expr {$bx1 + $bx2 - $ox}]
    }
    select clear
    shift $name [expr {$x - $ox}] [expr {$y - $oy}]
    return $fixed
}

proc shift {name dx dy} {
    set dx [grid $dx]
    set dy [grid $dy]
    select cell $name
    if {$dx > 0} {move e $dx} elseif {$dx < 0} {move w [expr {-$dx}]}
    if {$dy > 0} {move n $dy} elseif {$dy < 0} {move s [expr {-$dy}]}
    select clear
}

# via1 from metal1 to metal2 on a point, 0.26 um square with its metal
proc via12 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# switches
# The two devices share one guard ring row at y = 0, and the ring is the p-well tap. Only
# the lower device's bottom row gets metal1, as it is the one row that no gate line crosses.
set half [expr {$finger / 2.0}]
set upper [place xmupper sky130_fd_pr__nfet_01v8 0 0 w $finger l 0.15 nf $fingers guard 1 viagr 0]
lassign $upper fx1 fy1 fx2 fy2
set fh [expr {$fy2 - $fy1}]
set fw [expr {$fx2 - $fx1}]
set yupper [expr {$fh / 2.0}]
set ylower [expr {-$fh / 2.0}]
set sdhalf [expr {$fingers * 0.24}]
set contacted [expr {$half - 0.06}]
set ring [expr {$fw / 2.0 + 0.085}]
shift xmupper 0 $yupper
place xmlower sky130_fd_pr__nfet_01v8 0 $ylower w $finger l 0.15 nf $fingers guard 1 viagr 0 viagb 100

# finger ties
# Each finger's metal1 carries its current along the finger, and via1 only at one end takes
# it to metal2: the drain fingers at the top, the source fingers at the bottom and the middle
# fingers across the gap between the devices. Metal2 along whole fingers was tried and
# added about half again to the coupling between drain and middle, which is off capacitance.
set tie 1.5
set busin [expr {$yupper + $contacted + 0.3}]
set busout [expr {$busin + 2.5}]
set buswide [expr {$sdhalf + 0.13}]
for {set k [expr {-$fingers / 2}]} {$k <= $fingers / 2} {incr k} {
    set x1 [expr {$k * 0.48 - 0.13}]
    set x2 [expr {$k * 0.48 + 0.13}]
    if {$k % 2} {
        set top [expr {$yupper + $contacted}]
        rect via1 $x1 [expr {$top - $tie}] $x2 $top
        rect metal2 $x1 [expr {$top - $tie}] $x2 $busin
        set bottom [expr {$ylower - $contacted}]
        rect via1 $x1 $bottom $x2 [expr {$bottom + $tie}]
        rect metal2 $x1 -$busin $x2 [expr {$bottom + $tie}]
    } else {
        set top [expr {$ylower + $contacted}]
        set bottom [expr {$yupper - $contacted}]
        rect via1 $x1 [expr {$top - $tie}] $x2 $top
        rect via1 $x1 $bottom $x2 [expr {$bottom + $tie}]
        rect metal2 $x1 [expr {$top - $tie}] $x2 [expr {$bottom + $tie}]
    }
}

# buses over both ends of the stack
foreach side {1 -1} {
    set y1 [expr {$side * $busin}]
    set y2 [expr {$side * $busout}]
    rect metal2 -$buswide $y1 $buswide $y2
    rect metal3 -$buswide $y1 $buswide $y2
    rect via2 -$sdhalf [expr {$y1 + $side * 0.15}] $sdhalf [expr {$y2 - $side * 0.15}]
    rect via3 -$sdhalf [expr {$y1 + $side * 0.15}] $sdhalf [expr {$y2 - $side * 0.15}]
}
rect metal2 -$buswide -0.25 $buswide 0.25

# gate rows and the lines that join them outside the guard ring
set gatein [expr {$ring + 0.2}]
set gateout [expr {$gatein + 0.3}]
foreach y [list $yupper $ylower] {
    foreach side {1 -1} {
        set y1 [expr {$y + $side * ($half + 0.16)}]
        set y2 [expr {$y + $side * ($half + 0.39)}]
        rect metal1 -$gateout $y1 $gateout $y2
    }
}

# bootstrap capacitor over the drain bus, its bottom plate taken to the left gate line
# The right gate line stops at the top gate row, so that the deep n-well tap can leave
# to the right above it.
set cfbase [expr {$busout + 1.3}]
set cfcentre [expr {$cfbase + 0.2 + $cf / 2.0}]

# The generator draws the MIM 0.73 um left of its origin, and its bottom-plate contact strip
# on the right.
place xcf sky130_fd_pr__cap_mim_m3_1 0.73 $cfcentre w $cf l $cf
set cftop [expr {$cfbase + $cf + 0.4}]
set gatetop [expr {$cfbase + 0.6}]
set rowtop [expr {$yupper + $half + 0.39}]
foreach side {1 -1} {
    set x1 [expr {$side * $gatein}]
    set x2 [expr {$side * $gateout}]
    rect metal1 $x1 [expr {$ylower - $half - 0.39}] $x2 [expr {$ylower + $half + 0.39}]
    rect metal1 $x1 [expr {$yupper - $half - 0.39}] $x2 [expr {$side < 0 ? $gatetop : $rowtop}]
}
rect metal3 [expr {-$gateout - 0.15}] $cfbase [expr {-$cf / 2.0}] $gatetop
rect metal2 [expr {-$gateout - 0.15}] $cfbase [expr {-$gatein + 0.15}] $gatetop
rect via1 -$gateout [expr {$cfbase + 0.1}] -$gatein [expr {$gatetop - 0.1}]
rect via2 [expr {-$gateout - 0.1}] [expr {$cfbase + 0.05}] [expr {-$gatein + 0.1}] [expr {$gatetop - 0.05}]

# series MIMs, top plates on the stack side
# Units of bank_load sit side by side with their bottom-plate contacts outside, so that
# the top plates meet in the middle and one metal4 sheet feeds them from the switches.
set mimbase [expr {$cftop + 1.3}]
set mimcentre [expr {$mimbase + 0.2 + $mim / 2.0}]
set mimtop [expr {$mimbase + $mim + 0.4}]
if {$units == 1} {
    place xctop sky130_fd_pr__cap_mim_m3_1 0.73 $mimcentre w $mim l $mim
    place xcbot sky130_fd_pr__cap_mim_m3_1 0.73 -$mimcentre w $mim l $mim
    set plate [expr {$mim / 2.0 - 0.195}]
    set outer [expr {$mim / 2.0 + 1.66}]
} else {
    set x [expr {1.0 + $mim / 2.0}]
    place xctopleft sky130_fd_pr__cap_mim_m3_1 [expr {-$x - 0.73}] $mimcentre w $mim l $mim flip x
    place xctopright sky130_fd_pr__cap_mim_m3_1 [expr {$x + 0.73}] $mimcentre w $mim l $mim
    place xcbotleft sky130_fd_pr__cap_mim_m3_1 [expr {-$x - 0.73}] -$mimcentre w $mim l $mim flip x
    place xcbotright sky130_fd_pr__cap_mim_m3_1 [expr {$x + 0.73}] -$mimcentre w $mim l $mim
    rect metal3 -1.0 $mimbase 1.0 $mimtop
    rect metal3 -1.0 -$mimbase 1.0 -$mimtop
    set plate [expr {1.0 + $mim - 0.195}]
    set outer [expr {1.0 + $mim + 1.66}]
}

# metal4 sheets from the buses into the top plates
set sheet [expr {$mimbase + 1.4}]
rect metal4 -$plate $busin $plate $sheet
rect metal4 -$plate -$busin $plate -$sheet
set strip [expr {$cf / 2.0 + 1.16}]
cut metal4 [expr {$strip - 0.45}] [expr {$cfcentre - $cf / 2.0 - 0.6}] \
    [expr {$strip + 0.93}] [expr {$cfcentre + $cf / 2.0 + 0.6}]

# deep n-well under both switches
# The kit's procedure reads the box in internal units; under microns it draws nothing.
set wellx [expr {$ring + 1.53}]
set welly [expr {$fh + 0.085 + 1.53}]
box values [grid -$wellx] [grid -$welly] [grid $wellx] [grid $welly]
units internal
sky130::deep_nwell_draw
units microns
set tap [expr {$welly + 0.03}]
rect viali -3.8 [expr {$tap - 0.085}] 3.8 [expr {$tap + 0.085}]
rect metal1 -4.0 [expr {$tap - 0.145}] 4.0 [expr {$tap + 0.145}]

# bias resistors
# Every resistor is a meander of equal bars in series, beside the stack in the quadrant of
# its node, so that the node end sits at the node and only the far end carries a long feed.
# Bars are 20 um long (40 um for the wells), so a meander is one bar high.
set column [expr {$outer + 1.0}]
set pitch 1.0

# bar from its near end at y, up (direction 1) or down (-1); returns the via points
proc bar {name x near direction length} {
    set centre [expr {$near + $direction * ($length / 2.0 + 2.08)}]
    place $name sky130_fd_pr__res_high_po_0p35 $x $centre w 0.35 l $length guard 0
    return [list [expr {$near + $direction * 0.28}] [expr {$near + $direction * ($length + 3.88)}]]
}

# meander of count bars in columns first, first + 1, ... on one side; returns the near and
# far via points as {x y}
proc meander {name side first near direction total count} {
    global column pitch
    set length [expr {double($total) / $count}]
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$side * ($column + ($first + $i) * $pitch)}]
        lassign [bar ${name}_$i $x $near $direction $length] nearvia farvia
        if {$i > 0} {
            set end [expr {$i % 2 ? $farvia : $nearvia}]
            set previous [expr {$side * ($column + ($first + $i - 1) * $pitch)}]
            rect metal1 [expr {$previous - $side * 0.16}] [expr {$end - 0.16}] \
                [expr {$x + $side * 0.16}] [expr {$end + 0.16}]
        }
        if {$i == 0} {
            set start [list $x $nearvia]
        }
    }
    set end [expr {$count % 2 ? $farvia : $nearvia}]
    via12 $x $end
    via12 [lindex $start 0] [lindex $start 1]
    return [list $start [list $x $end]]
}

proc hop {x1 x2 y} {
    rect metal1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

proc riser {x y1 y2} {
    rect metal2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

proc columnx {side index} {
    global column pitch
    expr {$side * ($column + $index * $pitch)}
}

set stackbars [expr {$rstack / 20}]
set gatebars [expr {$rgate / 20}]
set wellbars [expr {$rwell / 40}]

# drain and upper gate, upper left
set nodey [expr {$busout - 0.25}]
lassign [meander xrdrain -1 0 [expr {$nodey - 0.28}] 1 $rstack $stackbars] near drainfar
rect metal2 [lindex $near 0] [expr {$busout - 0.5}] -$buswide $busout
lassign [meander xrgateupper -1 5 [expr {$yupper - 0.28}] 1 $rgate $gatebars] near gateupperfar
hop -$gatein [lindex $near 0] $yupper

# source and lower gate, lower right
lassign [meander xrsource 1 0 [expr {0.28 - $nodey}] -1 $rstack $stackbars] near sourcefar
rect metal2 $buswide -$busout [lindex $near 0] [expr {0.5 - $busout}]
lassign [meander xrgatelower 1 5 [expr {$ylower + 0.28}] -1 $rgate $gatebars] near gatelowerfar
hop $gatein [lindex $near 0] $ylower

# middle, upper right from the line between the switches
lassign [meander xrmiddle 1 5 -0.28 1 $rstack $stackbars] near middlefar
rect metal2 $buswide -0.25 [expr {$gateout + 2.0}] 0.25
via12 [expr {$gateout + 1.84}] 0.0
hop [expr {$gateout + 1.84}] [lindex $near 0] 0.0

# p-well from the guard row, lower left; its far end is vss
set row [expr {$ylower - $fh / 2.0}]
lassign [meander xrpwell -1 0 [expr {$row + 0.28}] -1 $rwell $wellbars] near vssend
rect metal1 [lindex $near 0] [expr {$row - 0.145}] 0 [expr {$row + 0.145}]

# deep n-well from its tap, upper right; its far end is vdd
lassign [meander xrdeep 1 0 [expr {$tap - 0.28}] 1 $rwell $wellbars] near vddend
hop 4.0 [lindex $near 0] $tap

# feeds over the top of the cell and down the right side
set railen [expr {[lindex $vddend 1] + 1.5}]
set railvsd [expr {$railen + 1.0}]
set risenx [columnx 1 11]
set risevsdx [columnx 1 12]
riser [lindex $gateupperfar 0] [lindex $gateupperfar 1] $railen
via12 [lindex $gateupperfar 0] $railen
hop [lindex $gateupperfar 0] $risenx $railen
via12 $risenx $railen
riser $risenx [lindex $gatelowerfar 1] $railen
via12 $risenx [lindex $gatelowerfar 1]
hop [lindex $gatelowerfar 0] $risenx [lindex $gatelowerfar 1]
foreach end [list $drainfar $middlefar] {
    riser [lindex $end 0] [lindex $end 1] $railvsd
    via12 [lindex $end 0] $railvsd
}
hop [lindex $drainfar 0] $risevsdx $railvsd
via12 $risevsdx $railvsd
riser $risevsdx [lindex $sourcefar 1] $railvsd
via12 $risevsdx [lindex $sourcefar 1]
hop [lindex $sourcefar 0] $risevsdx [lindex $sourcefar 1]

# substrate tap ring around the whole cell, on vss
# Without it the extraction leaves the substrate capacitance of the deep n-well, the MIMs
# and the resistors on an untied net, which the level above ties to the board ground and
# not to the bank's own ground.
select top cell
lassign [box values] cellx1 celly1 cellx2 celly2
select clear
set ringx1 [expr {$cellx1 - 1.0}]
set ringy1 [expr {$celly1 - 1.0}]
set ringx2 [expr {$cellx2 + 1.0}]
set ringy2 [expr {$celly2 + 1.0}]
foreach {x1 y1 x2 y2} [list $ringx1 $ringy1 $ringx2 $ringy1  $ringx1 $ringy2 $ringx2 $ringy2 \
        $ringx1 $ringy1 $ringx1 $ringy2  $ringx2 $ringy1 $ringx2 $ringy2] {
    foreach {layer half} {psd 0.205 li 0.165 psc 0.085 metal1 0.175 viali 0.085} {
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    }
}
lassign $vssend vssx vssy
riser $vssx $ringy1 $vssy
via12 $vssx $ringy1

# ports in the schematic's order, then the inner nets that the benches probe
proc pad {name layer x y {port 1}} {
    pin $name $layer [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}] $port
}
pin top metal3 -1.0 [expr {$mimtop - 1.0}] 1.0 $mimtop 1
pin bot metal3 -1.0 -$mimtop 1.0 [expr {-$mimtop + 1.0}] 1
pin en metal1 -1.0 [expr {$railen - 0.15}] 1.0 [expr {$railen + 0.15}] 1
pin vsd metal1 -1.0 [expr {$railvsd - 0.15}] 1.0 [expr {$railvsd + 0.15}] 1
pad vdd metal1 {*}$vddend
pad vss metal1 {*}$vssend
pin pwell metal1 [expr {-$gateout - 1.0}] [expr {$row - 0.145}] -$gateout [expr {$row + 0.145}] 1
pin deep metal1 -4.0 [expr {$tap - 0.145}] -3.0 [expr {$tap + 0.145}] 1
pin drain metal2 -1.0 [expr {$busout - 1.0}] 1.0 $busout
pin middle metal2 -1.0 -0.25 1.0 0.25
pin source metal2 -1.0 -$busout 1.0 [expr {-$busout + 1.0}]
pin gate_upper metal1 -$gateout [expr {$yupper + 0.5}] -$gatein [expr {$yupper + 1.0}]
pin gate_lower metal1 $gatein [expr {$ylower - 1.0}] $gateout [expr {$ylower - 0.5}]

select top cell
gds write $bank
quit -noprompt
