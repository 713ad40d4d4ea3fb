* Inductively degenerated cascode core with its replica reference

.subckt lna_core in g s d icore vdd

* input DC block
* Four 20.5 um units (3.4 pF). The series block narrows the tuning ratio of the input, so
* its size sets the GNSS resonance against the BLE one once Lg centres BLE. Each unit's
* bottom plate puts about 9 fF on g, which is why it is not the 8 pF of the first design.
xcdc in g sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5 m=4

* gain device and cascodes
* 210 fingers of 1.15 um keep Cgs of the 240 um device and bring the gate to 1.6 ohm
xm1 dm g s s sky130_fd_pr__nfet_01v8 w=241.5 l=0.15 nf=210 ad=36.43 as=38.86 pd=301.35 ps=321.44
* 30 fingers of 5 um
xm2 stack icore dm s sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=24.75 as=26.4 pd=159.9 ps=170.56
* M3 splits the swing on d with M2, which alone would pass 1.95 V above -25 dBm. Its own
* p-well in deep n-well sits on stack, because with the body on s it would leave M2 about
* 0.15 V at ss_cold.
xm3 d gate3 stack stack sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=24.75 as=26.4 pd=159.9 ps=170.56
* The gate of M3 follows vdd at the signal and s above about 2.6 GHz. Tied to vdd alone it
* took the least K to 0.61 (BLE, ss_cold, 0.5 nH pins), and held to s alone it passed the
* whole bounce of vdd on to M3 at 0 dBm (2.1 V). 200 ohm and 0.29 pF split the bounce
* between M2 and M3.
xrgate3 vdd gate3 s sky130_fd_pr__res_high_po w=5.73 l=2.24
xcgate3 gate3 s sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* d limiter
* A diode-connected pair from d to vdd, one for each direction, so its current stays in the
* tank loop. It holds d within about 1.3 V of vdd at 0 dBm, where M3 would otherwise pass
* 1.95 V. Its p-well sits at s through xrlimiter, so that the body effect lifts both
* thresholds to about 0.8 V and the drain junctions on d stay reversed by about 1.8 V. On
* vdd the pair bent at the 0.6 V swing of two -30 dBm BLE tones, and the d junction
* conducted into the well below vdd. The two share one row of fingers, alternately gated.
* 100 um each, because at 50 um the raised threshold let d reach 1.51 V above vdd at ss_cold
* and 1.89 V, where M3 and the follower passed 1.95 V once no junction clamped d.
xlimiter d d vdd lbody sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=15.95 pd=105.8 ps=116.4
xlimiterdown vdd vdd d lbody sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=15.95 as=14.5 pd=116.4 ps=105.8
xrlimiter lbody s s sky130_fd_pr__res_high_po w=0.35 l=10

* No fixed Cex from g to s: the drawn gate network and the bottom plates of Cdc already add
* more than its 44 fF.

* replica reference
* five unit fingers of M1 for the 1:42 mirror
xmref x r s s sky130_fd_pr__nfet_01v8 w=5.75 l=0.15 nf=5 ad=1.139 as=1.139 pd=8.88 ps=8.88
* The two dummies beside Mref sit between its drain and source, so they are held off on s.
xmrefdummy x s s s sky130_fd_pr__nfet_01v8 w=2.3 l=0.15 nf=2 ad=0.3795 as=0.3795 pd=2.96 ps=2.96
* One unit finger of M2 runs the replica at about two thirds of the current density of M2,
* which lowers its VGS by about as much as the drain voltage of M2 under M3 lowers the VGS of
* M2, so Mref sits within 40 mV of the VDS of M1.
xmcas r icore x s sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* The dummy beside Mcas sits between its drain and source, so it is held off on x.
xmcasdummy r x x s sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* A diode stack of Mref and the replica needs 1.81 V at ss_cold, so the cascode gate
* is lifted from the reference gate by this resistor instead. Its 0.37 V leaves M1 0.35 to
* 0.40 V, and icore low enough for the bias's core mirror to stay out of triode, which at
* 10 um (0.53 V) it entered at both slow corners.
xrshift icore r s sky130_fd_pr__res_high_po w=0.69 l=7

* gate feed and cascode decoupling
* Rb with Cgs of M1 filters the reference noise, and 40 kohm adds little noise at the gate
xrb r g s sky130_fd_pr__res_high_po w=0.35 l=40
xcvcas icore s sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* fixed part of the tank capacitance
* sets the BLE resonance of Ld with the off load bank, sized on the extracted netlists
* because the drawn cascode and bank add their own capacitance on d
* It returns to vdd beside Ld, because on s its current would move the source of M1.
xctank d vdd sky130_fd_pr__cap_mim_m3_1 w=7 l=7

.ends lna_core
