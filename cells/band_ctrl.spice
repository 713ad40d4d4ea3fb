* Band control for the switched banks

.subckt band_ctrl band en vsd vdd vss

* en inverts band, small since en only drives gate resistors (pfet 2x for even edges)
xpen en band vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnen en band vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* enb follows band, same sizes since the 5 uA divider drops only millivolts
xpenb enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnenb enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vsd at half of enb, 180 kohm each for 5 uA in BLE mode
xrupper enb vsd vss sky130_fd_pr__res_high_po w=0.35 l=180
xrlower vsd vss vss sky130_fd_pr__res_high_po w=0.35 l=180

.ends band_ctrl
