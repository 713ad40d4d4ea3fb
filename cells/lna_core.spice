* Inductively degenerated cascode core with its replica reference

.subckt lna_core in g s d icore vdd

* input DC block
* 8 pF, because its series reactance raises the input capacitance that GNSS needs
xcdc in g sky130_fd_pr__cap_mim_m3_1 w=63 l=63

* gain device and cascode
* 30 fingers of 8 um give 33 mS at 2.5 mA, for less drain noise at the input
xm1 dm g s s sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=30 ad=34.8 as=37.12 pd=248.7 ps=265.3
* 30 fingers of 5 um, tracked one to one by the replica below
xm2 d icore dm s sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.3

* fixed part of the input capacitance
* sets the BLE resonance with Lg + Ls, together with Cgs and the off bank
xcex g s sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7

* replica reference, one unit finger of M1 and of M2
xmref x r s s sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmcas r icore x s sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* A diode stack of Mref and the replica needs 1.81 V at ss_cold, so the cascode gate
* is lifted from the reference gate by this resistor instead, leaving M1 about 0.38 V.
xrshift icore r s sky130_fd_pr__res_high_po w=0.69 l=10

* gate feed and cascode decoupling
* Rb with Cgs of M1 filters the reference noise, and 40 kohm adds little noise at the gate
xrb r g s sky130_fd_pr__res_high_po w=0.35 l=40
xcvcas icore s sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* fixed part of the tank capacitance
* puts the BLE resonance of Ld at 2.45 GHz with the off load bank
* It returns to vdd beside Ld, because on s its current would move the source of M1.
xctank d vdd sky130_fd_pr__cap_mim_m3_1 w=11.7 l=11.7

.ends lna_core
