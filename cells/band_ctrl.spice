* Band control for the switched banks

.subckt band_ctrl band en vsd vdd vss

* band filtered to the local vss
* The pin comes from the board, so its level stays put while the chip's rails bounce under a
* strong tone, and the inverter below passed 1.95 V of gate-source. Held to vss by the MIM,
* the gate moves with the rails. The 10 ns of 20 kohm and 0.5 pF is small against the
* microsecond that the banks take to settle.
xrband band band_local vss sky130_fd_pr__res_high_po w=0.35 l=21.5
xcband band_local vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* local supply filtered to vss
* Under a strong tone the chip's vdd bounces against vss by up to 0.16 V, so an inverter
* across the two rails passed 1.95 V whatever its input. The cell runs from rail instead,
* which the MIM holds to vss above about 250 MHz. The 48 uA of the divider drops 17 mV.
xrrail vdd rail vss sky130_fd_pr__res_high_po w=5.73 l=5
xcrail rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* en inverts band (pfet 2x for even edges)
* en only drives gate resistors, but under a strong tone it is pulled off its rail. At 2 and
* 1 um the inverters of this cell read up to 0.18 V more than the rails' own difference at
* 0 dBm in BLE mode, and 0.07 V more at 8 and 4 um.
xpen en band_local rail rail sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnen en band_local vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* en held to vss at RF
* Six gate resistors of the bootstrapped switches hang on en, and under 0 dBm their gates
* swing by a volt, which pushed en 50 mV past the rail. 1 pF returns that current locally.
xcen en vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* enb follows band and feeds the divider
* The pfet is 16 um so that it drops only about 10 mV at 48 uA at ss_hot and vsd stays at
* VDD/2. The nfet carries no DC.
xpenb enb en rail rail sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnenb enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vsd at half of enb, 18.6 kohm each for 48 uA in BLE mode
* The 9.3 kohm Thevenin charges the six stack MIMs of both banks well inside a microsecond,
* so the bank resistors alone set the settling.
xrupper enb vsd vss sky130_fd_pr__res_high_po w=0.35 l=20
xrlower vsd vss vss sky130_fd_pr__res_high_po w=0.35 l=20

.ends band_ctrl
