* Constant-gm bias for the LNA core and buffer

.subckt bias icore ibuf vdd vss

* beta multiplier, 16.7 uA a branch at tt
* lvt, because a regular pfet needs 1.4 V of VSG at ss_cold
* Four fingers of 12/4 form the unit. At half that width the output mirrors needed 0.30 V of
* Vdsat at ss_hot, which left no room for the drain voltage that M1 needs under icore.
xmp1 vn vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=4 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
* same unit as the outputs, so they mirror it with L = 4 um
xmp2 vp vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=4 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
* L = 4 um keeps the branch current flat with VDD
xmn1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* four units of xmn1 (K = 4), so gm of xmn1 is close to 1/Rs
xmn2 vp vn vr vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
* Rs of about 6.4 kohm sets the unit current, 0.11 V drop at tt
xrs vr vss vss sky130_fd_pr__res_high_po w=1.41 l=27

* outputs
* Seven units for 113 uA, or 4.7 mA in M1 through the 1:42 replica, because the GNSS noise
* figure at ss_hot read 5.06 dB with 2.5 mA once the package and the split grounds were in
* place. An eighth unit would leave under 0.1 V over its Vdsat at ss_hot, so the ratio
* carries the rest. icore sits 0.37 V (slow corners) to 0.63 V (ff_cold) under vdd, at
* least 0.14 V over the Vdsat of this device. Its fingers are 11.55 um, not the unit's 12,
* to hold the tt current where it was while this mirror ran in triode at the slow corners.
xmcore icore vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=323.4 l=4 nf=28 ad=46.893 as=50.243 pd=331.52 ps=355.2
* three units for 50 uA
xmbuf ibuf vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=144 l=4 nf=12 ad=20.88 as=24.36 pd=147.48 ps=172.06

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
