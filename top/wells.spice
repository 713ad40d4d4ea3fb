* Well junctions of the switched banks, sized from their wells

* Magic extracts no well diodes, so these sit outside the drawn banks, on their pwell and
* deep ports. The kit gives the junction diode a series resistance of a few picohm at this
* area, which leaves the p-well node without a usable DC solution, so we set rs_int to zero.

* 24 x 10 um p-well in a 28 x 14 um deep n-well
.subckt bank_in_wells pwell deep substrate
xpwell pwell deep sky130_fd_pr__diode_pw2nd_05v5 area=240 perim=68 rs_int=0
xdeep substrate deep sky130_fd_pr__model__parasitic__diode_ps2dn area=392 perim=84
.ends bank_in_wells

* 24 x 20 um p-well in a 28 x 24 um deep n-well
.subckt bank_load_wells pwell deep substrate
xpwell pwell deep sky130_fd_pr__diode_pw2nd_05v5 area=480 perim=88 rs_int=0
xdeep substrate deep sky130_fd_pr__model__parasitic__diode_ps2dn area=672 perim=104
.ends bank_load_wells
