* Well junctions of the switched banks, sized from their wells

* Magic extracts no well diodes, so these sit outside the drawn banks, on their pwell and
* deep ports. The kit gives the junction diode a series resistance of a few picohm at this
* area, which leaves the p-well node without a usable DC solution, so we set rs_int to zero.

* 21.51 x 19.31 um p-well in a 24.37 x 22.17 um deep n-well tub (outer edge of its n-well ring)
.subckt bank_in_wells pwell deep substrate
xpwell pwell deep sky130_fd_pr__diode_pw2nd_05v5 area=415.36 perim=81.64 rs_int=0
xdeep substrate deep sky130_fd_pr__model__parasitic__diode_ps2dn area=540.28 perim=93.08
.ends bank_in_wells

* 26.31 x 20.31 um p-well in a 29.17 x 23.17 um deep n-well tub (outer edge of its n-well ring)
.subckt bank_load_wells pwell deep substrate
xpwell pwell deep sky130_fd_pr__diode_pw2nd_05v5 area=534.36 perim=93.24 rs_int=0
xdeep substrate deep sky130_fd_pr__model__parasitic__diode_ps2dn area=675.87 perim=104.68
.ends bank_load_wells
