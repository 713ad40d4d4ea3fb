* Inductively degenerated cascode core with its replica reference

.subckt lna_core in g s d icore vdd

* input DC block
* Four 21.1 um units (3.6 pF). The series block narrows the tuning ratio of the input, so
* its size sets the GNSS resonance against the BLE one once Lg centres BLE. Each unit's
* bottom plate puts about 9 fF on g, which is why it is not the 8 pF of the first design.
xcdc in g sky130_fd_pr__cap_mim_m3_1 w=21.1 l=21.1 m=4

* gain device and cascode
* 210 fingers of 1.15 um keep Cgs of the 240 um device and bring the gate to 1.6 ohm
xm1 dm g s s sky130_fd_pr__nfet_01v8 w=241.5 l=0.15 nf=210 ad=36.43 as=38.86 pd=301.35 ps=321.44
* 30 fingers of 5 um
xm2 d icore dm s sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=24.75 as=26.4 pd=159.9 ps=170.56

* No fixed Cex from g to s: the drawn gate network and the bottom plates of Cdc already add
* more than its 44 fF.

* replica reference
* five unit fingers of M1 for the 1:42 mirror
xmref x r s s sky130_fd_pr__nfet_01v8 w=5.75 l=0.15 nf=5 ad=1.139 as=1.139 pd=8.88 ps=8.88
* The two dummies beside Mref sit between its drain and source, so they are held off on s.
xmrefdummy x s s s sky130_fd_pr__nfet_01v8 w=2.3 l=0.15 nf=2 ad=0.3795 as=0.3795 pd=2.96 ps=2.96
* Two unit fingers of M2 run the replica at about a third of the current density of M2,
* which lowers its VGS by about as much as the high drain voltage of M2 lowers the VGS of
* M2, so Mref sits within 50 mV of the VDS of M1.
xmcas r icore x s sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.65 as=3.3 pd=10.66 ps=21.32
* A diode stack of Mref and the replica needs 1.81 V at ss_cold, so the cascode gate
* is lifted from the reference gate by this resistor instead, leaving M1 about 0.5 V.
xrshift icore r s sky130_fd_pr__res_high_po w=0.69 l=10

* gate feed and cascode decoupling
* Rb with Cgs of M1 filters the reference noise, and 40 kohm adds little noise at the gate
xrb r g s sky130_fd_pr__res_high_po w=0.35 l=40
xcvcas icore s sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* fixed part of the tank capacitance
* sets the BLE resonance of Ld with the off load bank, sized on the extracted netlists
* because the drawn cascode and bank add their own capacitance on d
* It returns to vdd beside Ld, because on s its current would move the source of M1.
xctank d vdd sky130_fd_pr__cap_mim_m3_1 w=9.4 l=9.4

.ends lna_core
