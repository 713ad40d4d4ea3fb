* Source-follower output buffer into 50 ohm

.subckt buffer in out ibuf vdd vss

* follower
* The gate resistor cancels the negative input resistance that the capacitive source load
* gives the follower, which took the core two-port's K to 0.73 at 7.8 GHz (BLE, ff_cold).
xrgate in gate vss sky130_fd_pr__res_high_po w=5.73 l=1.76
* 20 fingers give 1/gm near 47 ohm at 1.5 mA
xmf vdd gate src vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4

* 1:30 sink mirror from ibuf
xmdiode ibuf ibuf vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmsink src gsink vss vss sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.3
* The mirror gate is filtered at about 2 MHz because its noise would reach the port unfiltered.
xrfilt ibuf gsink vss sky130_fd_pr__res_high_po w=0.35 l=40
xcfilt gsink vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* output coupling
* 8 pF is 13 ohm at 1.575 GHz against the 50 ohm port
xcout src out sky130_fd_pr__cap_mim_m3_1 w=63 l=63

.ends buffer
