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
* 8 pF is 13 ohm at 1.575 GHz against the 50 ohm port
xcout src outi sky130_fd_pr__cap_mim_m3_1 w=63 l=63

* BLE gain step
* en is low in BLE mode. The switch then opens and leaves 180 ohm in series with the port,
* and the pfet loads d with about 1.1 kohm. Together they take about 13 dB off the BLE gain,
* so the follower's output intercept (about +7 dBm) keeps the input intercept above -12 dBm.
* Most of the step is at the output, because loading d alone lowers the BLE rejection dB for
* dB.
xrseries outi out vss sky130_fd_pr__res_high_po w=5.73 l=1.9
* 100 um is 6 ohm in GNSS mode, fully on because the port sits at 0 V
* Its gate is bootstrapped to the port through 93 kohm and 1.8 pF, because with the gate on
* en the port's swing under 0 dBm put 2.21 V from gate to source and pumped en itself.
xrswitch en gate_switch vss sky130_fd_pr__res_high_po w=0.35 l=100
xcswitch gate_switch out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmswitch outi gate_switch out vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4
* 280 ohm on and 830 ohm of res_high_po. d sits within 30 mV of VDD, so the load draws
* only 20 to 30 uA.
* The gate is bootstrapped to d through 1 pF, bottom plate on the gate, and sits at 0.35 V in
* BLE mode from a 37 and 163 kohm divider between en and vdd. With the gate on en, d swinging
* 1.1 V over VDD under 0 dBm put 2.77 V from drain to gate, and bootstrapped from 0 V the
* gate still took 2.17 V against the other end of the channel.
xrpload en gate_load vss sky130_fd_pr__res_high_po w=0.35 l=40
xrpup vdd gate_load vss sky130_fd_pr__res_high_po w=0.35 l=176
xcpload in gate_load sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
* 14 um because the gate is driven 0.35 V short of the rail
xpload in gate_load lsw vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xrload lsw vdd vss sky130_fd_pr__res_high_po w=2.85 l=6

.ends buffer
