Design failures
===============

Each entry is a failure met while building the LNA, with its cause and its fix.

Core reference out of headroom
------------------------------

Mref diode-connected under a diode-connected replica of M2 put the icore node at 1.69 V at
tt and 1.81 V at ss_cold with 83 uA (scratch operating point, schematic), above the 1.71 V
supply. One 5 um finger at 16.7 uA/um needs 0.77 to 0.85 V of VGS, not 0.6 V, and the
replica adds body effect. The bias outputs then dropped out of saturation and icore read 26 to
61 uA at tt, ss_hot and ss_cold. We lift the replica gate from the reference gate with a res_high_po (xrshift) instead,
so the icore node sits at 1.18 to 1.25 V and M1 keeps 0.38 V of VDS (at the 83 uA of that
design). With the drawn core at 113 uA and 1:42, M1 and Mref share their VDS within 47 mV and
the ratio holds within 2.6 % at every corner (core_op, extracted).

Bias PMOS headroom
------------------

A regular pfet_01v8 needs 1.34 V of VSG at tt and 1.40 V at ss_cold for the beta multiplier's
16.7 uA at W/L 5, which leaves no room at 1.71 V. The mirrors are pfet_01v8_lvt, which need
0.83 V and 0.96 V.

Bias output compliance
----------------------

With 8/4 um fingers the icore output moved 4.1 % over its compliance range at ss_hot, close to
the 5 % allowed. Wider 12/4 um fingers bring it to 3.0 %.

False operating point from the well diode
-----------------------------------------

The kit's well diodes carry a series resistance of a few picohm at these areas, so ngspice
loses their DC current to round-off. At ss_hot the bank_in stack nodes settled at 5.4 V and the
on capacitance read 96 fF. The p-well to deep n-well junction now uses
sky130_fd_pr__diode_pw2nd_05v5 with rs_int=0. Its 1.35 fF/um2 is more than the 0.38 fF/um2
of the real junction, so the off capacitance reads about 4 % high.

Bank over-stress with a shared gate
-----------------------------------

With one gate node for both switches, 0 dBm in BLE mode put 2.06 V from gate to drain on the
upper bank_load device at tt. Each switch now has its own gate resistor and Cf reaches the upper
gate only, which brings the worst bank device to 1.73 V at ff_cold (bankls).

Noise figure too high in GNSS
-----------------------------

With a 4 pF input DC block and 150 um of M1, the input needed 1.45 pF in GNSS and M1's drain
noise alone added 1.18 to the noise factor at tt (noise_detail). NF read 4.31 dB at tt and
6.10 dB at ss_hot (noise, schematic). The DC block is now 8 pF, M1 has 30 fingers of 8 um, and
the input bank switches are 300 um, which gives 3.21 dB at tt and 4.62 dB at ss_hot.

Source resistor temperature in the noise bench
----------------------------------------------

The noise source resistor with temp=16.85 on its instance made noise as if at 317 K, at 27 C
and at 85 C alike, so NF read low. The source is now noiseless and the noise factor is
1 + inoise / (4 k 290 K 50 ohm), which holds at every corner.

ngspice details in the benches
------------------------------

A meas statement does not work on a noise analysis, and a one-point noise run gives scalars, so
the noise bench prints let results. An sp run refuses a single port, so the bank bench runs
four banks as a four-port. Both were seen as ngspice errors and fixed in the decks.

Main bench read low
-------------------

With the tone at 4 us, GNSS gain read 1.0 dB under the sp bench at tt and 2.3 dB under it at
ss_hot, because the banks had not settled through the 90 kohm band_ctrl divider. A free time
step with the default trtol added errors of up to 0.5 dB. The tone now starts at 10 us (20 us
gave the same within 0.02 dB) and the deck sets trtol=1, which matched a 50 ps step within
0.01 dB. BLE still reads 0.4 to 0.7 dB under sp because at 27 dB of gain the -40 dBm tone
drives the follower close to its -12.5 dBm clipping level.

Unstable follower behind the package
------------------------------------

With 500 pH on each pin the core two-port read a least K of 0.73 at 7.8 GHz in BLE mode at
ff_cold (stab, schematic), and with vdd and vss at 1 nH and rfout at 0 pH it read -10. The
follower's capacitive source load gives it a negative input resistance, which appeared across
the high-Q BLE tank. A 100 ohm res_high_po in series with the follower gate brings the least K
to 3.5 at ff_cold on the schematic.

Noise figure after the split grounds
------------------------------------

Once the package was in every bench and the input side moved onto vss_rf, the GNSS noise
figure at ss_hot read 5.06 dB at 2.5 mA of core current (noise, schematic), and 5.35 dB with
the core and banks extracted. M1 alone added 1.54 to the noise factor. Retuning Lg and Ld moved
it by only 0.1 dB. More bias units ran the bias output out of compliance at ss_hot (twelve
units gave 3.6 mA there). The core now runs 4.7 mA from the same 113 uA reference through a
1:42 replica, and the input was retuned on the extracted netlists, which gives 4.59 dB.

Input tuning range after extraction
-----------------------------------

The drawn gate network and bank added about 80 fF and 60 fF of fixed capacitance on g, so the
BLE input resonance fell to 2.38 GHz at tt and the BLE S11 at ss_hot read -6.6 dB. The series
DC block narrows the ratio between the two input resonances, so it was resized (four 21.1 um
units) together with Lg (7.6 nH) and Ls (0.75 nH), and Ctank shrank to 9.4 um for the tank.

Eight-port sp run too slow
--------------------------

A single stab deck with both the core two-ports and the RFIN to RFOUT two-ports had eight
ports, and ngspice took 67 s for one 201-point sweep against 0.75 s with four ports, so the
nine-step package sweep took 9 minutes a corner. The sweep is now two four-port benches
(stab and stab_whole). A reset between steps also reads the device models again, so the pin
inductors are changed with alter instead.

ngspice crash on deriv
----------------------

deriv() on a dB vector of an sp plot crashed ngspice (exit -11) at every corner. The sp bench
finds each tuned centre with a loop over the points instead.

Bank layout
-----------

These came up while drawing the banks with layout/bank.tcl:

- res_high_po drawn with guard 0 has no FIXED_BBOX property, so the script stopped on an
  empty string. It takes the centre of the cell's bounding box instead. Magic exits 0 on a
  Tcl error, so only the Makefile's copy of the GDS catches a failed draw.
- Metal2 along the whole of each finger raised the drain to middle coupling from 50 to 78 fF
  in bank_in. Each finger is tied to metal2 at one end only.
- 100 um bias resistors across the cell needed 40 to 60 um of wire a node. 20 um meanders
  next to each node took the ss_cold input-bank ratio from 5.76 to 5.94.
- Cf broke capm.2b, capm.11 and met4.5 spacings until it got 1.3 um gaps and a slot in the
  metal4 sheet around its bottom-plate strip.
- The generator's snake resistor extracts as 96.36 um for 100 um, outside the 1 % of LVS, so
  each resistor is separate bars joined by metal.

Core layout
-----------

These came up while drawing lna_core with layout/lna_core.tcl:

- M2 shifted one pitch with its ring merged into M1's interleaved their diffusion contacts
  (88 licon.2 errors). M2 has its own ring, tied to s by metal2.
- 0.26 um vias on 0.23 um metal1 stripes gave 2064 enclosure errors. The stripes are widened
  at each via and the gate pads are 0.32 um.
- Via4 on the MIM top plates overlapped the generator's own contact, which Magic refuses
  between subcells. The top plates are joined with metal4 instead.
- A shorted dummy is given the whole diffusion area of its net on extraction. With M2's
  dummies on d the tank read 56.6 um2 of diffusion instead of about 30 and the BLE S11 read
  about 6 dB worse. M2 moved one pitch so its dummies sit on dm, where the same artifact
  (69 um2 on one dummy) costs 0.02 dB of GNSS noise figure at ss_hot.
- Interleaved metal2 of d and dm coupled them by 39 fF. d leaves from the upper half of each
  finger and dm from the lower half, which gives 27 fF.
- The replica first read a 3.8 % mirror error because M2's high drain voltage lowers its VGS.
  Mcas became two unit fingers of M2.
- The narrow 1.15 um fingers that hold the gate resistance under 2 ohm cost about 0.18 dB of
  noise figure at ss_hot through lower gm (schematic, 2.5 mA).

Band settling
-------------

The off banks took 1.2 to 2.0 us after a 100 ns supply ramp to bring their stack nodes to
90 % of VDD/2, against the 1 us we aimed for (bank_op, extracted banks). The band_ctrl divider
had been sized for current, two 180 kohm resistors for 5 uA, and its 90 kohm Thevenin
resistance charged both 1.8 pF stack MIMs of a bank at once. That gave a time constant near
0.5 us, two thirds of it from the divider, and 26 % more at ss_hot. The divider is now two
18.6 kohm resistors (48 uA, in BLE mode only) fed by a 16 um pfet that drops about 10 mV, and
the bank_in stack resistors went from 93 to 56 kohm as in bank_load. The worst settling is
now 0.66 us (load bank, ss_hot). The cost is 0.07 mW of supply power and an off-state Q of the
input bank up to 6 % lower, with no change in ratio, S21 or noise figure.

Cascode stress under a strong tone
----------------------------------

At ff_cold, M2 passes 1.95 V from drain to source above -22 dBm available at 1.575 GHz and
above -25.4 dBm at 2.45 GHz, and reaches 4.40 V at 0 dBm in BLE mode (overload, extracted core
and banks). The tank node d sits at VDD and carries the whole tank swing while the source of
M2 stays near 0.55 V, so only about 0.6 V of peak swing is left. The follower clips near
-12.5 dBm out well before the core does, so the swing on d keeps growing past the 1 dB
compression point. The gates of the band_ctrl inverter (the band pin) and of the bias keeper
carry the on-chip supply and ground bounce on top of 1.89 V and pass 1.95 V a few dB higher,
so a fix for M2 alone gains about 1 dB in BLE mode. The fix is a second cascode with a d
limiter (see "Second cascode and d limiter"), a filtered rail for band_ctrl and a stacked
keeper (see "Control and bias inputs under supply bounce").

Model
-----

These came up while fitting the Verilog-A model (R18 to R24 in the design review):

- a3 was first fitted at -36, -33 and -30 dBm. In BLE mode the gain there is already 3 dB
  down and the gate is past the peak of the fitted cubic, so the model's BLE IIP3 read
  0.9 dB above a two-tone run on the transistors. The sweep is now -48 to -39 dBm, and the
  fit fails when a gain lies off the cubic's line.
- The phase at the centre first came from a quadrature tap of the tank, a low-pass path that
  held S21 at +2.4 dB at 100 MHz in BLE mode against about -20 dB on the transistors. A
  first-order all-pass now takes the phase.
- The fitted card was written before the comparison and the two-tone runs, so a corner whose
  bench failed after the fit still left a card for make iip3 and make sweep. It is now
  written last.
- An sp analysis placed before two noise analyses in one deck was seen to move the names of
  the noise plots (noise1 was missing), which the curves bench reads by name. The wide sp
  sweep runs after them.
- `sp lin 2` from 1.575 to 2.45 GHz gave only its first point, so the sweep record reads the
  centres from 5 MHz sweeps.

Second cascode and d limiter
----------------------------

M3 above M2 with its gate on vdd, and a 100 um diode-connected nfet_01v8 from d to vdd, held
every core device under 1.95 V at 0 dBm, but the least Rollett K fell from 1.81 to 0.61 (stab,
BLE, ss_cold, 0.5 nH pins, extracted core). Behind the vdd pin the gate of M3 is inductive, so
the common-gate device shows a negative resistance near 7 to 9 GHz. Holding the gate to s
alone (37 kohm from vdd, 0.8 pF to s) brought K back to 2.4, but then the whole bounce of vdd
against s landed on M3, which reached 2.13 V drain to source at 0 dBm in BLE mode (ff_cold,
1.5 nH pins, extracted core run as a schematic). A half-and-half split of the gate's
capacitance between vdd and s was worse on both counts (K 0.91). The gate now takes 200 ohm
from vdd and 0.29 pF to s, so it follows vdd at the signal and s above about 2.6 GHz. K reads
1.80 at worst and M3 1.6 V.

With M3 in place M2 runs at 0.35 to 0.56 V of VDS instead of about 1.2 V, and its VGS rises,
so M1 lost about 40 mV of VDS against Mref. Two Mcas fingers left a mirror error of -5.8 % at
ff_cold and -4.5 % at tt (core_op, schematic). One finger, with the second held off on x,
runs the replica at two thirds of the current density of M2 and brings the error to -2.18 %
at worst (ss_cold).

A 50 um limiter let d rise 1.2 to 1.3 V above vdd and M3 reach 1.91 V in GNSS mode at 0 dBm
(schematic). It is 100 um now. A second limiter device for the swing below vdd was tried at
40 and 100 um and bought under 0.1 V on M3 for up to 90 fF more on d, so it was left out.

The GNSS noise figure at ss_hot reads 4.61 dB with the core extracted, against 4.59 dB before
and the 4.6 dB aimed for. M3 adds about 0.013 dB through the capacitance at stack, and the
gate network about as much again. Three attempts did not close it: Ctank at 4.5 um read
4.609 dB with the BLE centre at 2.56 GHz at tt; Cgate3 at 10 um read 4.607 dB with K down
to 1.56; Cdc from 19.5 to 21.7 um (gate of M3 still on vdd) moved it by under 0.005 dB, and
18.5 um made it 0.015 dB worse. Cdc stays at 20.5 um. Once the banks' taps and the single
count of their wells had taken 14 to 17 fF off the off banks, the BLE centre sat at 2.55 GHz
at tt, and Ctank went back up to 7.1 um to bring it to 2.44 GHz.

BLE gain step on the tank alone
-------------------------------

The first BLE gain step loaded d with a pfet of 20 um and 300 ohm of res_high_po, switched by
en. It took the BLE gain at tt from 27.3 to 21.4 dB but the BLE rejection from 11.6 to 5.1 dB,
under the 6 dB row (sp, tt, extracted core and banks, schematic buffer). At 1.575 GHz the BLE
tank is reactive, so a resistor across it lowers the gain at 2.45 GHz and hardly at all at
1.575 GHz, and the rejection falls dB for dB with the step. Its on-state capacitance also moved
the BLE peak from 2.475 to 2.315 GHz. The load on d is now 1.1 kohm through a 10 um pfet, about
3 dB of the step, and the rest is a 130 ohm res_high_po in series with the output that an nfet
shorts in GNSS mode. BLE rejection then reads 8.2 dB at ff_cold, its lowest corner.

The same first cell wired the pfet's drain to a net d inside the buffer, which is not a port,
so the load floated and the first sp run read no gain step at all. The drain is on the input
port now, and d_load reads each band state of the buffer on its own.

Short res_high_po is mostly heads
---------------------------------

The follower's drain resistor was swept by its length at 5.73 um, and l=0.1 was taken for
about 6 ohm. The operating point read 78 ohm, because each head of a 5.73 um res_high_po adds
about 35 ohm, so the sweep that seemed to run from 6 to 160 ohm ran from 78 to 230 ohm. The
values in the buffer now count the heads, and the drain resistor is 100 ohm at l=0.5, the
shortest that the kit's generator draws.

Series capacitor as the output step
-----------------------------------

A smaller output capacitor was tried as a lossless gain step, since its reactance falls with
frequency and would have raised the BLE rejection. With 1 pF in place of 8 pF the BLE gain
rose by 0.7 dB and the output intercept fell from +7.3 to +5.4 dBm (two tones at -40 dBm,
50 MHz apart, tt, extracted core and banks, schematic buffer, BLE load off). The follower's
source load is then mostly capacitive, and its negative input resistance undamps the tank. The
step is a res_high_po instead.

Untied bank substrate
---------------------

Under 0 dBm the off input bank read a capacitance shift of 11.8 % at tt and 14.9 % at ff_cold
extracted, against 0.4 % on the schematic (bankls). Neither bank had a substrate tap, so the
extraction left the substrate capacitance of bank_in's deep n-well (69 fF), of its MIM plates
(36 fF) and of its resistors on an untied net, which the simulation ties to the board ground
behind Ls. On the schematic the same capacitance returns to s. The bench then read a shift
that the bank does not make, because s moves against the board by half the bank swing in the
-20 dBm reference copy and by much less in the compressed 0 dBm copy. Each bank now has a
substrate tap ring around the whole cell on its vss port (s for bank_in), and no extracted
netlist holds an untied substrate. The shift reads 0.5 to 1.4 % over the four corners (bankls,
extracted core and banks).

Well junctions counted twice
----------------------------

top/wells.spice added a p-well to deep n-well diode and a deep n-well to substrate diode for
each bank, while the extraction already carries the same junctions as plain capacitors (53
and 69 fF in bank_in). The diodes are gone, and both wells keep their DC path through their
186 kohm resistors. The off capacitance fell from 149 to 135 fF (bank_in) and from 192 to
175 fF (bank_load) at tt, and the worst ratios at ss_cold rose from 5.83 to 6.35 and from
4.71 to 5.11 (bank, extracted banks).

Shared band node in bankls
--------------------------

The two copies of the LNA in bankls took band from one node through one 1 kohm resistor, so
the copy under 0 dBm reached the reference through it. Switching the large tone off moved the
reference reading by 1.6 to 2.8 %. Each copy now has its own band node and
resistor.

Control and bias inputs under supply bounce
-------------------------------------------

With 1.5 nH on each supply pin and 0 dBm at either band centre (overload at ff_cold, powers cut
to 0 dBm, extracted core and banks), the chip's vdd rose to 2.5 to 2.6 V against the board,
and its two rails moved apart by up to 2.05 V (GNSS) and 1.97 V (BLE). The band pin stays at
its board level through 1 kohm, so band_ctrl's input inverter read 2.50 V of gate-source in
GNSS mode (pfet) and 2.34 V in BLE mode (nfet). The start-up keeper of the bias, one pfet from
vdd to kick, read 2.17 and 2.10 V of drain-source.

The band input now reaches the inverter through 20 kohm with 0.5 pF to vss, which brings its
gate-source to 2.05 V (GNSS, the rails' own difference) and 1.89 V (BLE). The keeper is two
stacked 0.42/2 um pfets, the upper gate on vn and the lower on vss, which read at most 0.86
and 1.26 V of drain-source and 1.25 V of gate-source. Other stacks were tried first. With the
upper gate on vss and the lower on vn, the lower device still read 1.90 V and the upper gate
the whole rail. With the lower gate on vr, the lower device read 1.71 V. The chosen stack
weakens as vn rises, and with 10 um devices the core current settled up to 0.76 us later
after a 100 ns ramp (timing, ss_cold). With 2 um devices the bias reaches 90 % of its
current 0.5 to 1.1 us later after a 10 us ramp (bias_op) and the core current settles
within 0.15 us of before (timing), with the bias currents unchanged.

The inverters of band_ctrl went on reading 2.07 V (GNSS) and 2.14 to 2.15 V (BLE), because en
was pulled off its rail. With the en inverter at 8 and 4 um instead of 2 and 1 um, every
band_ctrl device reads at most 2.08 V (GNSS) and 2.04 V (BLE). That is still over 1.95 V,
because the inverters sit across rails that themselves move apart by more than 1.95 V. That
comes from the core's current and is not bounded here.

The inverters' own supply fixes that. band_ctrl now runs from a rail of its own, 356 ohm of
res_high_po from vdd with 1.8 pF to vss, which follows vss above about 250 MHz, so every
inverter sits across a rail that does not bounce. That alone left 1.96 V (GNSS, ff_cold,
stress), because en still rose 50 mV past the rail at the start of the tone. The six gate
resistors of the bootstrapped switches hang on en, and their gates swing by a volt. 1 pF from
en to vss returns that current locally, and every band_ctrl device then reads at most 1.91 V.

Gain-step switches under 0 dBm
------------------------------

The gain step's two switches first took their gates straight from en. With 0 dBm at ff_cold
(stress, 1.5 nH pins, extracted core and banks) the output switch read 2.21 V of gate-source
in GNSS mode, because the port swings below 0 V under a gate at VDD, and the BLE load pfet read
2.77 V from drain to gate, because d swings 1.1 V above VDD under a gate at 0 V. Both switches
also pumped en through their gate capacitance. The output switch's gate is now bootstrapped to
the port through 93 kohm and 1.8 pF, and reads 1.93 V. The pfet's gate bootstrapped to d from
0 V still read 2.17 V, against the end of its channel on the 830 ohm resistor, which follows d
by only three quarters. Its gate now also sits at 0.35 V in BLE mode, from a 37 and 163 kohm
divider between en and vdd, and the pfet is 14 um instead of 10 um to keep its on
resistance. It then reads under 1.9 V.

Planted fault no longer caught
------------------------------

The band_ctrl_enb_input fault (the enb inverter reading band) took the GNSS gain at ss_hot to
only 11.31 dB once the new output stage had raised the GNSS gain by about 1.4 dB, which is
over the 11 dB of the s21_gnss row, so the fault was no longer caught there (sp, ss_hot, on a
patched copy). The GNSS gain was not lowered to catch it. The same copy reads a GNSS noise
figure of 6.46 dB at ss_hot, so the fault is now aimed at the nf_gnss row.

Model intercept fitted too low in power
---------------------------------------

With the new output stage and the BLE gain near 15 dB, the single-tone sweep of -48 to
-39 dBm compressed the BLE gain by only a few thousandths of a dB, which the simulator's error
swamps. The fitted BLE intercept read -6.67 dBm against -8.44 dBm from two tones through the
transistors at -35 dBm a tone (tt). The sweep now runs from -39 to -30 dBm in GNSS mode and
from -36 to -27 dBm in BLE mode, where each band compresses by about 0.02 to 0.3 dB at tt.


Core mirror in triode at the slow corners
-----------------------------------------

The bias's core mirror (xmcore) ran in triode at ss_hot and ss_cold, because icore sat V(r)
plus 0.53 V of xrshift above ground, 0.25 V under vdd, against a Vdsat of 0.30 V. The core
then ran 8 to 11 % under its ratio where the GNSS noise margin is thinnest, and bias_op could
not show it because its forced copy stopped at vdd - 0.4 V. A shorter xrshift alone (5 um)
gave the mirror its margin but left M1 only 0.26 to 0.33 V of VDS, which at L = 0.15 um
raised M1's share of the noise factor from 0.599 to 0.630 (noise_detail, tt, schematic) and
the GNSS noise figure at ss_hot from 4.605 to 4.624 dB (noise, extracted). 6 um left 0.114 V
of margin at ss_hot and 8 um with the wider mirrors 0.092 V (both from a schematic probe of
@m[vdsat]). We doubled the width of the multiplier's pfet unit, which lowers the output
mirrors' Vdsat from 0.30 to 0.23 V at ss_hot, and took xrshift to 7 um. The mirror now keeps
0.14 V over its Vdsat at ss_hot (bias_op), M1 keeps 0.35 to 0.40 V (core_op), and xmcore's
fingers are 11.55 um so that the core current at tt did not rise (4.665 mA against 4.676 mA).
A first trim from the wrong base width gave 11.85 um and 4.783 mA at tt.

Gain-step junctions forward biased under 0 dBm
----------------------------------------------

At 0 dBm d rises about 1.1 V above vdd, and the BLE gain step's pfet had its p+ drain on d in
an n-well on vdd, so the drain junction was forward biased by 1.075 V at ff_cold and 1.175 V
at ss_cold with 1.89 V (stress, extracted core and banks), a latch-up trigger through the
vertical PNP. In BLE mode the output switch's node behind the coupling MIM sat at 0 V and swung
0.69 V below vss, which forward biased the switch's drain into the substrate. The stress bench
read reverse bias only and no pfet, so no row saw either. The bench now reads every junction
and well, and the gain step was rebuilt so that no junction sits on a node that swings past a
rail. The output switch sits between two 8 pF MIMs, held at VDD/3 through res_high_po, and the
BLE load reaches d through 0.33 pF and 890 ohm into two stacked pfets whose nodes idle at
0.45 VDD. The worst junction is now 0.198 V (a pfet drain in BLE mode, ss_cold at 1.89 V).

Several tries were needed on the way:

- A single pfet from vdd cannot hold. With its drain node swinging +1.11 and -1.03 V, the DC
  level that keeps the junction under 0.3 V and drain to source under 1.95 V is only 0.11 V
  wide (hand estimate), so the load became two stacked pfets.
- Two 42 um pfets with their gate at 0.35 V let the drain node rise 0.306 V above its n-well in
  BLE mode at ss_cold with 1.89 V, because about 250 ohm of channel is too much. Two 84 um
  devices added 16 fF on d in GNSS mode. 112 and 42 um with the gate at 0.18 V hold it.
- The switch's gate bootstrapped to both of its ends through two 0.9 pF MIMs bypassed the
  series resistor, and the BLE gain read 18.35 dB at tt. The gate is now bootstrapped to the
  port side only.
- A 160 um switch with the divider's poly capacitance on the coupled node took 0.47 dB off the
  GNSS gain at ss_hot (18.99 dB). The switch is 240 um, because it has only 1.2 V of gate drive
  at VDD/3, and each swinging node has a hold resistor of its own.
- The load MIM was first written on an inner net named d instead of the port, and d_load
  stopped on a singular matrix.

Model intercept fitted to a single tone
---------------------------------------

The model's third-order coefficient was fitted to a single-tone power sweep, and in BLE mode
it read 0.4 to 3 dB above two tones through the transistors, because the d limiter's
conduction and capacitance bend at its idle point and the products rose 3.4 to 3.6 dB a dB.
The stretch row was met on the model and missed at ss_hot on the transistors. The model bench
now fits a3 from two tones 25 MHz apart at -35 dBm a tone through the transistors, scales it
until two tones on the model read the same intercept within 0.01 dB, and runs two BLE tones at
-30 dBm a tone to print how far the model is from the transistors there. A largest step of
20 ps moved the BLE products by 2 dB against 10 ps (-9.09 against -10.10 dBm at -35 dBm a
tone), so both two-tone decks keep 10 ps.

d limiter off vdd
-----------------

The limiter was a 100 um diode-connected nfet from d to vdd in a p-well on vdd. Its d junction
conducted into that well on every downswing at 0 dBm, and its threshold sat low enough to bend
at the swing of two -30 dBm BLE tones. Moving the p-well off vdd lifts the threshold by body
effect and reverses the d junction, but that junction had also clamped the downswing. With the
p-well at s through 20 kohm and one device, the stress row read 2.03 V at ff_cold, and with the
p-well on stack 2.02 V (schematic core). A second device gated from vdd now takes the downswing,
so the limiter is an antiparallel pair in a p-well held at s through 9.3 kohm. On the gain step
of that time, a 50 um pair held 1.926 V at ff_cold and read a BLE intercept 0.2 dB better than
a 100 um pair (two_tone, ss_hot, schematic core).

Once the gain step no longer forward biased its pfet on d, nothing but the limiter held d. With
the 50 um pair d reached 1.51 V above vdd at ss_cold with 1.89 V, and M3 read 1.94 V, the
follower 2.00 V and the gain step's lower pfet 2.31 V, with its drain junction at 0.34 V
(stress, extracted core). A 150 um pair still left the lower pfet at 2.09 V, because its gate
sat at VDD in GNSS mode while its drain followed d below 0 V (schematic trials at ss_cold).
The pair is now 100 um a device, which holds d within 1.33 V of vdd there, and the lower pfet's
gate sits at 0.45 of its drive (0.85 V in GNSS mode, 0.08 V in BLE mode). Holding the gate at
0.45 VDD in both modes instead left the pfet too weak in BLE mode, and its drain rose 0.45 V
over its n-well. The wider pair added about 120 fF on d and pulled the BLE centre to 2.33 GHz,
so Ctank went back from 9 to 7 um. At 9 um Ctank had also broken the MIM spacing to Cgate3
(capm.11) and was moved 1 um right.

The review's figure of -5.1 dBm without the limiter was read with the tank detuned. Re-tuned,
with no limiter at all, the BLE products still rise about 3.6 dB a dB and ss_hot reads
-12.5 dBm at -30 dBm a tone (two_tone, schematic core), so the rest of the bend comes from the
output stage.

Compression run stopped by the time limit
-----------------------------------------

``make large`` ran its compression sweep (about 13 minutes of CPU) while the whole sign-off
run, the stress matrix and the two-tone record shared the 8-core machine, and signoff stopped
it after its default 30 minutes of wall time with the BLE half unfinished. The compression
bench now has an hour, and the sweep was run again on its own.
