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
so the icore node sits at 1.18 to 1.25 V and M1 keeps 0.38 V of VDS. M1 and Mref still share
their VDS within 45 mV and the 1:30 ratio holds within 2.4 % (core_op).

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
