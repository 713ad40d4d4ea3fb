* Constant-gm bias for the LNA core and buffer

.subckt bias icore ibuf vdd vss

* beta multiplier, 16.7 uA a branch at tt
* lvt, because a regular pfet needs 1.4 V of VSG at ss_cold; 2 fingers of 12/4 form the unit
xmp1 vn vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
* same unit as the outputs, so they mirror it with L = 4 um
xmp2 vp vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
* L = 4 um keeps the branch current flat with VDD
xmn1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* four units of xmn1 (K = 4), so gm of xmn1 is close to 1/Rs
xmn2 vp vn vr vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
* Rs of about 6.4 kohm sets the unit current, 0.11 V drop at tt
xrs vr vss vss sky130_fd_pr__res_high_po w=1.41 l=27

* outputs
* Seven units for 117 uA, or 4.7 mA in M1 through the 1:42 replica, because the GNSS noise
* figure at ss_hot read 5.06 dB with 2.5 mA once the package and the split grounds were in
* place. More units here run out of compliance at ss_hot, so the ratio carries the rest.
* L = 4 um holds the current within 5 % down to 0.4 V of VSD.
xmcore icore vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=168 l=4 nf=14 ad=24.36 as=27.84 pd=172.06 ps=196.64
* three units for 50 uA
xmbuf ibuf vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=4 nf=6 ad=10.44 as=13.92 pd=73.74 ps=98.32

* start-up
* While vn is low, kick is high and xminject pulls current from vp into vn. Once the
* multiplier conducts, xmsense holds kick at ground and the keeper draws under 1 uA.
* keeper, two regular pfets, narrow for a low current
* The pair is stacked with the upper gate on vn, so that the middle node sits about a
* threshold above ground and neither device carries the whole rail, which bounces under a
* strong tone. At power-up vn is at ground and the pair conducts as one 4 um device. As vn
* rises the upper device weakens, which slowed the start by up to 0.8 us with 10 um each.
xmkeep keep vn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmkeeplow kick vss keep vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* strong against the keeper once vn passes threshold
xmsense kick vn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* small, since a fraction of a uA is enough to leave the zero state
xminject vp kick vn vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bias
