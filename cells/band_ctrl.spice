* Band control for the switched banks

.subckt band_ctrl band en vsd vdd vss

* band filtered to the local vss
* The pin comes from the board, so its level stays put while the chip's rails bounce under a
* strong tone, and the inverter below passed 1.95 V of gate-source. Held to vss by the MIM,
* the gate moves with the rails. The 10 ns of 20 kohm and 0.5 pF is small against the
* microsecond that the banks take to settle.
xrband band band_local vss sky130_fd_pr__res_high_po w=0.35 l=21.5
xcband band_local vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* en inverts band, small since en only drives gate resistors (pfet 2x for even edges)
xpen en band_local vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnen en band_local vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* enb follows band and feeds the divider
* The pfet is 16 um so that it drops only about 10 mV at 48 uA at ss_hot and vsd stays at
* VDD/2. The nfet carries no DC.
xpenb enb en vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnenb enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vsd at half of enb, 18.6 kohm each for 48 uA in BLE mode
* The 9.3 kohm Thevenin charges the six stack MIMs of both banks well inside a microsecond,
* so the bank resistors alone set the settling.
xrupper enb vsd vss sky130_fd_pr__res_high_po w=0.35 l=20
xrlower vsd vss vss sky130_fd_pr__res_high_po w=0.35 l=20

.ends band_ctrl
