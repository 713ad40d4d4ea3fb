Design review
=============

The plan of the LNA was reviewed before any design, by hand calculation only. Seven faults
were found and the plan was fixed for each. The landed schematic was then read as a design
review in its turn, which found R8 to R14, and the changed plan was reviewed once more, which
found R15 to R17. The model was reviewed on its own (R18 to R24), the extracted LNA as a
whole (R25 to R32), and the plan for strong signals, modes, the current budget and the whole
IP drawn (R33 to R37), and the strong-signal landing (R38 to R42). The tables keep each
finding with the run that now covers it and what that run printed.

Unless a row says otherwise, a figure comes from ``make review`` or ``signoff run
signoff/lna.toml``, with lna_core, bank_in and bank_load simulated from their extracted
layouts, the bias, buffer and band_ctrl as schematics, and the package of
``top/package.spice`` (1 nH and 0.1 ohm on vdd, vss and rfout).

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 24 37

   * - ID
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - R1
     - Each bank stack ran straight to a DC ground, so in BLE mode the source node stayed at
       0 V, the bottom device took all of VDD and each source resistor leaked about 90 uA.
     - high
     - A second MIM from the stack down to bot, so every stack node is free of DC.
     - bank_op at every corner: off nodes at least 0.987 of VDD/2, on nodes at most 2.6 mV,
       at most 0.045 uA drawn through the bias network. power at tt: the two modes differ by
       10 uA.
   * - R2
     - Stack nodes held at VDD put 1.89 V across an off device at ff_cold before any signal,
       and 0 dBm adds more, past the 1.95 V to which the models hold.
     - high
     - Off-state stack nodes at VDD/2 from a res_high_po divider in band_ctrl.
     - bankls at ff_cold: the worst bank device sees 1.77 V and M1 1.60 V. M2
       sees 4.12 V from drain to source, which is not met and stands in signoff/pending
       (core_stress_0dbm).
   * - R3
     - A diode-connected Mref sat at a lower VDS than M1, so the core current, gm and the BLE
       input resistance rose and S11 reached -7.1 dB at ff_cold.
     - medium
     - Mref under a replica of M2, in unit fingers of M1 (now 1:42). The replica gate is
       lifted by a resistor because a diode stack did not fit in 1.71 V (see failures).
     - core_op at tt on the extracted core: ratio error -1.92, -1.65 and -1.39 % at 1.71,
       1.8 and 1.89 V, VDS of M1 0.525 to 0.564 V against 0.553 to 0.585 V for Mref. At the
       four corners the error is -2.6 to +1.1 %. sp: worst BLE S11 -17.9 dB at ff_cold.
   * - R4
     - The ss_hot allowances were used up before extraction, so a design aimed at 15 dB at tt
       would land near 11 dB extracted.
     - medium
     - Aim at 17.5 dB and 3.3 dB NF at tt on the schematic, with Ron limits on the banks.
     - sp and noise at ss_hot, extracted: S21 17.7 dB and NF 4.59 dB in GNSS,
       23.8 dB and 3.43 dB in BLE. Stack Ron at ss_hot from the bank bench: 6.3
       ohm (input) and 4.7 ohm (load), 7.2 and 5.4 ohm with the estimated straps.
   * - R5
     - The buffer's 1:30 sink passed the noise of its reference to the output unfiltered.
     - medium
     - RC filter (res_high_po and MIM) on the sink gate line, and Rb with the gate
       capacitance of M1 on the core side.
     - noise_detail at ss_hot in GNSS (schematic, because it names devices): the sink adds
       0.021 to the noise factor and the filter resistor 0.00002, against 1.05 for M1 and
       0.23 for Lg. A run without the filter was not made.
   * - R6
     - The ratio budget left out the bootstrap capacitor, which at a coupling of 0.7 brings
       the input-bank ratio down to 4.0 at the low-cap corner.
     - medium
     - Cf sized for a coupling of at most 0.5, p-well through res_high_po.
     - bank at ss_cold and ff_cold: Cf drawn at 60.5 fF (bank_in) and 128 fF (bank_load)
       nominal, coupling 0.36 and 0.42, ratios 5.83 and 4.71 at worst (ss_cold).
   * - R7
     - A 10 us ramp under a GHz tone would need millions of time points a corner and about
       40 minutes of CPU in CI.
     - medium
     - A 2 us ramp, the tone started once settled, 20 periods read, faults on short benches.
     - The CPU time of each bench at tt and of the whole CI run is in the README. The main
       bench takes 230 s of CPU at tt on the extracted netlists with its tone at 10 us.

Review of the first circuit
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 24 37

   * - ID
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - R8
     - M1's gate resistance is in no simulation. 30 fingers of 8 um with one gate contact a
       finger come to about 33 ohm, which takes the GNSS NF at ss_hot to about 5.7 dB.
     - high
     - M1 is 210 fingers of 1.15 um, with the replica in unit fingers of it. By hand from
       the drawn geometry: 48.2 ohm/sq times 7.67 squares is 369.5 ohm a finger, a third of
       it for one contact is 123.2 ohm, plus 145 ohm of contact, over 210 fingers gives
       1.28 ohm. The gate bars, spines and trunk add 0.29 ohm and the poly necks 0.17 ohm,
       so 1.74 ohm in all, or 2.14 ohm with the 229 ohm contact of res high.
     - make review, noise at ss_hot on copies of the cells with 2.14 ohm in the gate and the
       straps of R14 (schematic): GNSS NF 4.10 dB without them and 4.24 dB with them. The
       schematic reads lower than the extracted 4.59 dB because it lacks the drawn
       capacitance that the tuning allows for, so about 4.7 dB is expected extracted.
   * - R9
     - The well diodes sat inside the bank schematics, but Magic extracts no such device, so
       LVS of a drawn bank could not match.
     - high
     - The banks have pwell and deep ports, and the junctions sit at the level above in
       ``top/wells.spice``, sized from the drawn wells.
     - LVS of bank_in and bank_load match (signoff/bank_in.toml, signoff/bank_load.toml).
       bank_op as in R1. Magic extracts the well capacitances as plain capacitors, so they
       are counted twice, which costs the off state 7.5 fF (bank_in) and 10 fF (bank_load).
   * - R10
     - The bank bench read the bootstrap capacitor by device name, which fails on an
       extracted bank.
     - medium
     - The coupling comes from node voltages only, and Cf from its drawn size.
     - bank at every corner on the extracted banks: ratios 5.83 to 6.97 (input) and 4.71 to
       5.61 (load).
   * - R11
     - One supply ramp of 10 us could hide a start-up that fails at a faster or slower edge.
     - medium
     - Ramps of 100 ns, 10 us and 1 ms, and core_ma is the least of the three.
     - startup at every corner: the three ramps agree within 0.1 uA, least 4.11 mA at
       ss_hot and at most 5.52 mA at ff_cold. The planted fault in the injector leaves the
       core at zero current after every ramp.
   * - R12
     - The 8 pF DC block was one 63 um MIM, which the generator clips to 30 um.
     - medium
     - Every MIM over 30 um is written as its unit with m and drawn as that array. The DC
       block is now four 21.1 um units (3.6 pF), sized with Lg after extraction (see
       failures).
     - LVS of lna_core matches. sp and noise at ss_hot as in R4.
   * - R13
     - One vdd and one vss pin carried everything, and with 1 nH a pin the LNA was unstable.
     - high
     - The input side is on vss_rf, whose bond wire is Ls, the tank returns to vdd, and the
       output side and the decoupling use vss. Half of the 21.6 pF of decoupling sits behind
       a 12.6 ohm damper. The follower gate has 100 ohm in series (see failures).
     - stab at every corner over pins of 0 to 1500 pH: least K 4.19 (GNSS, ff_cold) and 1.81
       (BLE, ss_cold). main with the package: 17.6 dB at ss_hot.
   * - R14
     - The bank current crosses metal straps that a capacitance-only extraction does not
       carry.
     - medium
     - Wide straps fed from both ends. By hand from the drawn widths, 0.90 ohm a path in
       bank_in and 0.72 ohm in bank_load, each finger counted as collecting its current at
       one end.
     - The same copies and run as R8.

The changed plan, reviewed
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 24 37

   * - ID
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - R15
     - With Ls as the bond wire of vss_rf, a tank capacitor on the core's ground puts part
       of the drain swing onto M1's source.
     - high
     - The tank's fixed capacitor returns to vdd beside Ld.
     - sp and stab with the package, as in R4 and R13.
   * - R16
     - With bank_load on vss, the GNSS tank current crossed the decoupling and both pins.
     - high
     - bank_load's bot returns to vdd beside Ld.
     - stab_whole over pins of 0 to 1500 pH: least in-band S21 17.5 dB (GNSS) and
       23.4 dB (BLE), least K from RFIN to RFOUT 2.50 (BLE, ss_cold).
   * - R17
     - A sweep of 0, 0.5 and 1 nH a pin missed the in-band resonances of the supply loop.
     - medium
     - stab and stab_whole sweep vdd, vss and rfout over 0, 25, 50, 100, 200, 300, 500, 1000
       and 1500 pH.
     - stab at every corner as in R13, stab_whole as in R16.

Checked and found sound in the first circuit: the off-state bank held its capacitance under
0 dBm on the schematic (1.80 % at tt), the least K from RFIN to RFOUT with ideal pins, and the
noise bench's method (a noiseless source with its 290 K noise added). Known and kept pending:
M2's drain-source stress under 0 dBm. The off bank stacks settled in 1.2 to 2.0 us against the
1 us aimed for, and after the band_ctrl divider was cut to 9.3 kohm they settle in 0.66 us at
worst (bank_op, see the failure notes). The band change of the whole LNA still takes 0.97 to
1.62 us (make datasheet, timing), set by the core current, and stands in signoff/pending. With the extracted core and banks the
off-state shift under 0 dBm reads up to 14.9 % (bankls, ff_cold) against 0.2 % on the
schematic at tt, which stands in signoff/pending while its cause in the drawn bank is found.

The model, reviewed
-------------------

The Verilog-A model, its fitting bench and the make targets on it were read and run as a
review of their own, by working cases through them at the four corners.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 24 37

   * - ID
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - R18
     - a3 was fitted at -36, -33 and -30 dBm, where the BLE gain is already 3 dB down and the
       gate is past the peak of the fitted cubic, so the model's BLE IIP3 read 0.9 dB above
       a two-tone run on the transistors.
     - medium
     - The sweep is -48 to -39 dBm, and the fit fails when a gain lies more than 0.05 dB off
       the line or a gate passes the peak of the cubic. benches/two_tone.sp measures IIP3 on
       the transistors.
     - model at four corners and two_tone at tt: IIP3 at tt -22.13 dBm (GNSS) and
       -25.45 dBm (BLE) from the model against -21.97 and -25.33 dBm from the transistors,
       whose products rise with a slope of 3.05 and 3.12. With the new output stage the sweep
       moved to -39 to -30 dBm (GNSS) and -36 to -27 dBm (BLE), and the BLE model reads 3 dB
       above the transistors (see R26 and the failure notes).
   * - R19
     - The phase at the centre came from a quadrature tap of the tank, a low-pass path that
       held S21 at -5 dB (GNSS) and +2.4 dB (BLE) at 100 MHz.
     - medium
     - A gain, a sign and a first-order all-pass take the phase, which keeps the tank's
       skirts.
     - make sweep at tt: the model reads -19.9 dB (GNSS) and -21.7 dB (BLE) at 100 MHz,
       against -21.1 and -19.6 dB on the transistors (curves).
   * - R20
     - The sweep record read its centre figures at the nearest point of a logarithmic sweep,
       1.585 GHz for GNSS, up to 0.29 dB off.
     - low
     - The record reads exactly 1.575 and 2.45 GHz from 5 MHz sweeps.
     - make sweep: S21 and NF equal the block runs at every corner.
   * - R21
     - A tank peak on the edge of the half band that it is sought in passed as a fit.
     - low
     - The fit fails there.
     - tests/run.tcl, "tank peak on the edge of its half".
   * - R22
     - The fitted card was written before the comparison and the two-tone runs, so a corner
       whose bench failed later still left a card for make iip3 and make sweep.
     - medium
     - The card is written last.
     - Read from benches/model.tcl.
   * - R23
     - No test drove the cubic past its peak, and a wrong-signed clamp passed every test.
     - low
     - A test drives the gate to twice the peak and checks the fundamental and the mean.
     - tests/run.tcl, "model past the peak of its cubic", fails with the clamp's sign
       flipped.
   * - R24
     - L and C from a 5 MHz slope at the centre missed S11 at the BLE band edges by up to
       2.3 dB.
     - low
     - L and C give the reactance at the two band edges exactly. The resistance still
       changes across the BLE band, which one series RLC cannot follow, so the datasheet
       takes S11 from the transistors.
     - Model (make sweep) against the block runs at tt: S11 equal at both centres, 1.1 dB
       better at 2.48 GHz and 2.0 dB worse at 2.40 GHz.

Review of the extracted LNA
---------------------------

The LNA with lna_core, bank_in and bank_load drawn and extracted, its model and its datasheet
were read as a design review, with waveform probes and single-change scratch copies of the
bankls deck. R28, R29 and R31 are covered by later work on the current budget and the whole
IP drawn, and each says so.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 24 37

   * - ID
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - R25
     - The rated input was -22 dBm (GNSS) and -26 dBm (BLE), because at ff_cold M2 passed
       1.95 V from drain to source there and reached 4.4 V at 0 dBm.
     - high
     - A second cascode M3 above M2 (gate on vdd through 200 ohm, 0.29 pF to s) and a
       100 um diode-connected limiter from d to vdd, both drawn in lna_core. band_ctrl runs
       from a rail of its own held to vss, with en held to vss at RF, the bias keeper is two
       stacked pfets, and the gain-step switches are bootstrapped.
     - stress at ff_cold, 0 dBm at each centre in its own mode, 1.5 nH pins: worst pair
       1.93 V (the output's gain-step switch, GNSS mode), M1 1.41 V, M2 1.26 V, M3 1.49 V, the
       limiter 1.07 V. make large over every corner, both tones in both modes: every pair holds
       1.95 V up to 0 dBm in each band's own mode at every corner. A 1.575 GHz tone in BLE mode
       takes M3 to 1.952 V at ss_cold, which stays in signoff/pending (stress_cross_band).
   * - R26
     - IIP3 was -25.3 dBm and IP1dB -35.5 dBm at 2.45 GHz, because the class-A follower
       clipped at -12.5 dBm out behind 25 dB of BLE gain.
     - high
     - An output stage whose sink is driven in antiphase from the follower's drain, and a
       BLE gain step (180 ohm in series with the port and about 1.1 kohm on d) that brings
       the BLE gain near 15 dB.
     - model at every corner: BLE IIP3 -7.8 to -9.6 dBm (make iip3), the stretch row met.
       two_tone at tt on the transistors: -10.9 dBm at -35 dBm a tone, -12.4 dBm at -30 dBm,
       3 dB under the model, which stays in signoff/pending. compression at tt: IP1dB -25.3 dBm
       (GNSS) and -22.5 dBm (BLE).
   * - R27
     - The core runs 4.8 mA against the 2.5 mA budget and the LNA 11.8 mW against 7.6 mW,
       and signoff/pending did not list it.
     - medium
     - Listed in signoff/pending (current_budget_2p5ma) and worked in later work on the
       current budget. The core current did not rise here.
     - power at tt: 11.42 mW, core current 4.77 mA (startup).
   * - R28
     - M1's gate (2.59 ohm), the bank paths (0.88 to 1.24 ohm) and M1's source path
       (0.46 ohm) measured from the drawn shapes at res high and 85 C are in no run.
     - medium
     - Covered by later work on the current budget, which redraws M1 and the banks and
       redoes these estimates term by term.
     - make review still adds the earlier 2.14, 0.90 and 0.72 ohm.
   * - R29
     - The analog configurations end SIGNOFF OPEN because their benches hold the bias, buffer
       and band_ctrl as schematics.
     - medium
     - Covered by later work that draws the bias, buffer and control block.
     - lna_core, bank_in and bank_load still end SIGNOFF OPEN on their listed rows.
   * - R30
     - The off input bank read 11.8 % (tt) and 14.9 % (ff_cold) under 0 dBm, because its
       substrate capacitance was extracted onto an untied substrate at the board ground, and
       the two copies of the bankls deck shared one band node.
     - high
     - A substrate tap ring around each bank on its vss port, and a band node for each copy.
     - bankls at every corner: 0.48 % (tt), 0.20 % (ss_hot), 0.13 % (ss_cold) and 0.86 %
       (ff_cold). No extracted netlist holds an untied substrate.
   * - R31
     - M1's tap ring has metal on one side only, Mref sits beside M1 with 4.3 um of
       diffusion against 15.65 um, and Cdc's bottom plates sit over untapped substrate.
     - low
     - The banks' rings are closed in metal. The core's ring, Mref and the taps near Cdc are
       covered by later work on the whole IP drawn.
     - LVS and DRC of bank_in and bank_load. core_op mirror error: -1.51, -1.63, -2.18 and +0.12
       % at tt, ss_hot, ss_cold and ff_cold.
   * - R32
     - Magic's extracted well capacitance and the diodes of top/wells.spice counted each bank
       well junction twice.
     - low
     - The diodes are gone, so the extraction alone carries each junction. A schematic run
       of a bank holds no well junction.
     - bank at every corner: ratios 6.35 to 7.63 (input) and 5.10 to 6.11 (load), worst at
       ss_cold, against 5.83 and 4.71 before.

The plan beyond the specification, reviewed
-------------------------------------------

The plan for strong signals, modes, the current budget and the whole IP drawn went to one
reviewer, who worked it by hand against the landed cells and records. R34 is covered by later
work on the modes.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 24 37

   * - ID
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - R33
     - A complementary output stage and a limiter would add about 0.3 pF on d, which once
       retuned costs about 5 dB of GNSS gain.
     - high
     - The output stage keeps the follower's input, and Ctank was cut from 9.4 to 7.1 um
       against the limiter and M3.
     - d_load at tt: 272 fF from the core with its bias (M3, the limiter and Ctank at 7.1 um)
       against 338 fF before, 94 fF (GNSS) and 80 fF (BLE) from the buffer against 83 fF from
       the follower, and 175 fF from the off load bank against 192 fF, so the fixed capacitance
       on d fell. sp at ss_hot: GNSS S21 19.5 dB and BLE 13.2 dB.
   * - R34
     - In standby band_ctrl's divider would still draw 48 uA, and a new pin en would join the
       internal net en.
     - high
     - Covered by later work on standby and a low-gain mode.
     - None yet.
   * - R35
     - A d limiter alone must be off at 0.3 V on d and take milliamps by 0.5 V, a window under
       0.2 V.
     - high
     - M3 takes part of the swing, so the limiter may clamp d near 1.1 V above vdd. It
       conducts 8 to 53 nA on average at -30 dBm at ss_hot (a scratch copy with a sense source
       in series with the limiter, schematic).
     - stress as in R25, compression at tt: IP1dB -25.3 dBm (GNSS) and -22.5 dBm (BLE), which
       misses the -22 dBm aimed for in BLE mode by 0.5 dB and stays in signoff/pending.
   * - R36
     - With d held, band_ctrl's input inverter and the bias keeper still passed 1.95 V
       through the bounce of the chip's rails.
     - medium
     - The band input is filtered to vss, band_ctrl runs from a rail held to vss above
       250 MHz, en is held to vss at RF, and the keeper is two stacked pfets. The stress row
       runs with 1.5 nH a pin.
     - stress as in R25: band_ctrl devices at most 1.91 V, the keeper 1.25 V.
   * - R37
     - The new rows would take CI past 90 minutes of CPU.
     - medium
     - bankls starts from the operating point, main reads its tones sooner, startup takes
       4 us steps, stress runs at ff_cold only, and the stress matrix is a make target.
     - The CPU of each bench at tt is in the README: bankls 164 s, main 166 s and startup 76 s
       against 336, 230 and 109 s before, stress 107 s at ff_cold. .ci/run in a fresh clone
       with an empty HOME: 828 s and 86 minutes of CPU on 8 cores.

Review of the strong-signal landing
-----------------------------------

The landed strong-signal work was read with its netlists, and probes were run on copies:
forward currents with sense sources in series with the bodies, the bias operating point at
four corners, two tones at three levels and three corners, and stress at 1.89 V on the slow
corners. The limiter and the gain step of R39 were changed together, because once the gain
step no longer clamped d, the limiter alone had to hold it.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 24 37

   * - ID
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - R38
     - The BLE intercept fell with the tone level and missed -12 dBm at ss_hot on the
       transistors (-12.24 dBm at -35 dBm a tone), while the model's cubic, fitted to a
       single tone, read 0.4 to 3 dB higher, so the stretch row was met on the model alone.
     - high
     - The model bench fits a3 at each corner from two tones through the transistors at
       -35 dBm a tone, and prints the model against two tones at -30 dBm a tone. The limiter
       is an antiparallel pair in a p-well held at s, whose threshold is lifted by body
       effect so that it stays off over the swing of two -30 dBm tones.
     - model at every corner: BLE IIP3 -9.71 (tt), -11.71 (ss_hot), -9.81 (ss_cold) and
       -9.93 dBm (ff_cold), against -10.88, -12.24, -11.50 and -10.61 dBm through the
       transistors before. At -30 dBm a tone the model reads 1.62, 1.47, 1.52 and 0.66 dB
       above the transistors, because the products still rise 3.3 to 3.7 dB a dB; that row
       is printed as a stretch row and stays in signoff/pending with five recorded
       attempts. make iip3 records two tones through the transistors at every corner at
       -40, -35 and -30 dBm a tone.
   * - R39
     - At 0 dBm the gain step's pfet drain on d was forward biased by about 1 V into its
       n-well on vdd, the output switch's drain by 0.69 V into the substrate, and the
       limiter's drain by 1.03 V into its p-well, and the stress bench read none of them.
     - high
     - The stress bench reads every drain-body and source-body junction of every MOSFET and
       every well, and the junction row bounds them at 0.3 V with no exception. The output
       switch sits between two MIMs at VDD/3, the BLE load reaches d through a MIM into two
       stacked pfets whose nodes idle at 0.45 VDD, and the limiter's p-well is off vdd.
     - stress: most forward junction 0.194 V at ss_cold with 1.89 V (the gain step's lower
       pfet drain in BLE mode), against 1.175 V before, and at most 0.160 V at the other
       corners (make large). The planted fault buffer_switch_level (the switch level left
       out) reads 0.68 V and is caught by the junction row.
   * - R40
     - The bias's core mirror was in triode at both slow corners, so the core ran 8 to 11 %
       under its ratio where the GNSS noise margin is thinnest, and bias_op never reached
       the operating point.
     - medium
     - xrshift from 10 to 7 um, the bias's pfet unit twice as wide for a lower Vdsat, and
       xmcore trimmed so that the core current at tt did not rise. bias_op's forced copy
       now ramps each output past its operating point.
     - bias_op at every corner: the core mirror keeps 0.141 V over its Vdsat at ss_hot and
       0.180 V at ss_cold, against -0.051 and -0.005 V before, and the buffer mirror at
       least 0.69 V. core_op: M1 4.343 mA at ss_hot against 4.057 mA before, 4.665 mA at tt
       against 4.676 mA, ratio error -2.34 to -0.28 % at the four corners, -2.14 and
       -1.38 % at 1.71 and 1.89 V (tt). The GNSS noise figure at ss_hot fell from 4.605 to
       4.563 dB.
   * - R41
     - The stress row ran at ff_cold only, but slow parts at 1.89 V read higher, because the
       leading pairs are DC plus the bounce of the rails.
     - low
     - The stress row runs at ss_hot and the junction row at ss_cold, both with 1.89 V,
       where make large reads the highest pair and the most forward junction, and make large
       runs every corner at 1.89 V.
     - make large at 0 dBm and 1.89 V: worst pair 1.912 V (ss_hot), 1.907 V (tt), 1.906 V
       (ss_cold) and 1.902 V (ff_cold), most forward junction 0.194 V at ss_cold. The CPU of
       the junction row's run is paid for by shorter bankls, startup and sp runs (README).
   * - R42
     - The datasheet's GNSS compression, -25.58 dBm, read as a continuous tone's, but the
       bench reads it 6 to 19 ns after onset, before the bias settles.
     - low
     - The datasheet states the window.
     - None, because only the datasheet's words changed.
