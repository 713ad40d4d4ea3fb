* Output buffer: follower with an antiphase sink, and the BLE gain step

.subckt buffer in out ibuf en vdd vss

* follower
* The gate resistor cancels the negative input resistance that the capacitive source load
* gives the follower, which took the core two-port's K to 0.73 at 7.8 GHz (BLE, ff_cold).
* 172 ohm with its heads
xrgate in gate vss sky130_fd_pr__res_high_po w=5.73 l=1.76
* 20 fingers give 1/gm near 53 ohm at 1.47 mA
xmf fdrain gate src vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4
* The drain resistor turns the follower's signal current into an antiphase drive for the sink,
* so the sink pulls harder as the follower lets go. 80 to 110 ohm (gm of the sink times Rd
* near 2) was best of 40 to 230 ohm in two tones, because more puts the drain pole near the
* band. This is 100 ohm with its heads.
xrdrain vdd fdrain vss sky130_fd_pr__res_high_po w=5.73 l=0.5

* sink, 1:26 from ibuf
xmdiode ibuf ibuf vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 26 fingers keep the whole buffer within 1.5 mA
xmsink src gsink vss vss sky130_fd_pr__nfet_01v8 w=130 l=0.15 nf=26 ad=18.85 as=20.3 pd=137.54 ps=148.12
* The mirror gate is filtered at about 2 MHz because its noise would reach the port unfiltered.
xrfilt ibuf gfilt vss sky130_fd_pr__res_high_po w=0.35 l=40
xcfilt gfilt vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
* 21 kohm isolates the filter from the drive
xrsink gfilt gsink vss sky130_fd_pr__res_high_po w=0.35 l=20
* 1 pF, ten times the sink's gate capacitance
xcsink fdrain gsink sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* output coupling
* Two MIMs in series, so that the gain-step switch between them has a DC level of its own.
* Between one MIM and the port it sat at 0 V, and outi swung 0.69 V below vss in BLE mode
* under 0 dBm, which forward biased the switch's drain into the substrate.
xcout src outi sky130_fd_pr__cap_mim_m3_1 w=63 l=63
xcport outj out sky130_fd_pr__cap_mim_m3_1 w=63 l=63

* switch level, VDD/3 from 186 and 93 kohm
* 0.6 V keeps outi above vss under its swing in BLE mode and leaves the switch 1.2 V of gate
* drive in GNSS mode. 62 kohm and the two MIMs settle in about 1 us.
xrholdup vdd outi vss sky130_fd_pr__res_high_po w=0.35 l=200
xrholddown outi vss vss sky130_fd_pr__res_high_po w=0.35 l=100

* BLE gain step
* en is low in BLE mode. The switch then opens and leaves 175 ohm in series with the port,
* and the pfets load d with about 1 kohm. Together they take about 13 dB off the BLE gain,
* so the follower's output intercept (about +7 dBm) keeps the input intercept above -12 dBm.
* Most of the step is at the output, because loading d alone lowers the BLE rejection dB for
* dB.
xrseries outi outj vss sky130_fd_pr__res_high_po w=5.73 l=1.8
* The switch's gate is bootstrapped to the port side through 93 kohm and 1.8 pF, so that its
* drive holds under the swing in GNSS mode. A second MIM to outi would bypass the 175 ohm in
* BLE mode.
xrswitch en gate_switch vss sky130_fd_pr__res_high_po w=0.35 l=100
xcswitch gate_switch outj sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* 240 um, because it has 1.2 V of gate drive above the switch level, 1.1 V at ss_hot
xmswitch outi gate_switch outj vss sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=48 ad=34.8 as=36.25 pd=253.92 ps=264.5

* BLE load on d
* 0.33 pF, 890 ohm and the pfets load d with about 1 kohm in BLE mode, as the single pfet on d
* did. The MIM keeps the pfets off d, which swings 1.1 V above VDD under 0 dBm and forward
* biased that pfet's drain into its n-well on vdd.
xcload in load sky130_fd_pr__cap_mim_m3_1 w=12.8 l=12.8
xrload load lsw vss sky130_fd_pr__res_high_po w=2.85 l=6.5
* In GNSS mode the pfets are off and lsw follows d from 0.45 VDD, set by 186 and 152 kohm, so
* that it stays clear of the n-well on the upswing. In BLE mode the pfets hold lsw at VDD.
* Each swinging node takes the level through one resistor of its own, because the poly's
* capacitance on load counts on d in GNSS mode.
xrlevelup vdd level vss sky130_fd_pr__res_high_po w=0.35 l=200
xrleveldown level vss vss sky130_fd_pr__res_high_po w=0.35 l=164
xrhold level load vss sky130_fd_pr__res_high_po w=0.35 l=200
* Two stacked pfets, because lsw swings 2.1 V from about 1 V under VDD in GNSS mode, which is
* more than one device holds from vdd. The middle sits at the level through its own resistor,
* and the lower gate floats on its own resistor, so that it rides the swing between lsw and
* the middle.
xrmiddle level middle vss sky130_fd_pr__res_high_po w=0.35 l=200
* The gates sit at 0.18 V in BLE mode from a 19 and 163 kohm divider between en and vdd. Lower
* would put the bounce of vdd against vss, up to 1.96 V, across the upper pfet.
xrpload en gate_load vss sky130_fd_pr__res_high_po w=0.35 l=20
xrpup vdd gate_load vss sky130_fd_pr__res_high_po w=0.35 l=176
xrplower gate_load gate_lower vss sky130_fd_pr__res_high_po w=0.35 l=200
* The lower gate sits at 0.45 of gate_load, 0.85 V in GNSS mode and 0.08 V in BLE mode. At
* VDD in GNSS mode it put 2.2 V between gate and drain, because lsw swings below 0 V there.
xrplowerdown gate_lower vss vss sky130_fd_pr__res_high_po w=0.35 l=176
* The upper pfet is wide because its drain is on the quiet middle. The lower one is narrower
* because d sees its capacitance on lsw in GNSS mode. Together about 160 ohm at ss_cold, so
* that lsw rises about 0.19 V over its n-well in BLE mode under 0 dBm.
xpupper middle gate_load vdd vdd sky130_fd_pr__pfet_01v8 w=112 l=0.15 nf=16 ad=16.24 as=18.27 pd=116.64 ps=131.22
xplower lsw gate_lower middle vdd sky130_fd_pr__pfet_01v8 w=42 l=0.15 nf=6 ad=6.09 as=8.12 pd=43.74 ps=58.32

.ends buffer
