Design review
=============

The plan of the LNA was reviewed before any design, by hand calculation only. Seven faults
were found and the plan was fixed for each. The table keeps each finding with the run that now
covers it and what that run printed. Every figure here comes from the schematic, from the
bench named in the last column, run with ``signoff sim signoff/lna.toml`` or ``make review``.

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
     - bank_op at every corner: off nodes at least 0.989 of VDD/2, on nodes at most 2.3 mV,
       at most 0.031 uA drawn through the bias network. power at tt: the two modes differ by
       7.9 uA.
   * - R2
     - Stack nodes held at VDD put 1.89 V across an off device at ff_cold before any signal,
       and 0 dBm adds more, past the 1.95 V to which the models hold.
     - high
     - Off-state stack nodes at VDD/2 from a res_high_po divider in band_ctrl.
     - bankls at ff_cold: the worst bank device sees 1.73 V and M1 1.91 V. M2 sees 4.25 V
       from drain to source, which is not met and stands in signoff/pending
       (core_stress_0dbm). Bank ratios rerun with the lower bias: 7.09 and 9.17 at worst.
   * - R3
     - A diode-connected Mref sat at a lower VDS than M1, so the core current, gm and the BLE
       input resistance rose and S11 reached -7.1 dB at ff_cold.
     - medium
     - Mref under a replica of M2, with a 1:30 ratio in unit fingers. The replica gate is
       lifted by a resistor because a diode stack did not fit in 1.71 V (see failures).
     - core_op at tt: ratio error 1.8 to 2.4 % at 1.71, 1.8 and 1.89 V in both modes, VDS of
       M1 0.379 to 0.392 V against 0.338 to 0.345 V for Mref. sp at ff_cold: worst S11
       -12.2 dB in GNSS and -20.5 dB in BLE.
   * - R4
     - The ss_hot allowances were used up before extraction, so a design aimed at 15 dB at tt
       would land near 11 dB extracted.
     - medium
     - Aim at 17.5 dB and 3.3 dB NF at tt on the schematic, with Ron limits on the banks.
     - sp and noise at ss_hot: S21 17.4 dB and NF 4.62 dB in GNSS, 25.3 dB and 2.96 dB in
       BLE. The extracted run waits for the layouts (signoff/pending).
   * - R5
     - The buffer's 1:30 sink passed the noise of its reference to the output unfiltered.
     - medium
     - RC filter (res_high_po and MIM) on the sink gate line, and Rb with the gate
       capacitance of M1 on the core side.
     - noise_detail at ss_hot in GNSS: the sink adds 0.039 to the noise factor and the filter
       resistor 0.00003, against 1.23 for M1 and 0.28 for Lg. A run without the filter was not
       made.
   * - R6
     - The ratio budget left out the bootstrap capacitor, which at a coupling of 0.7 brings
       the input-bank ratio down to 4.0 at the low-cap corner.
     - medium
     - Cf sized for a coupling of at most 0.5, p-well through res_high_po.
     - bank at ss_cold and ff_cold: Cf 55 fF (bank_in) and 115 fF (bank_load), coupling
       0.39 and 0.44, ratios 9.17 and 7.09 at worst.
   * - R7
     - A 10 us ramp under a GHz tone would need millions of time points a corner and about
       40 minutes of CPU in CI.
     - medium
     - A 2 us ramp, the tone started once settled, 20 periods read, faults on short benches.
     - The CPU time of each bench at tt and of the whole CI run is in the README. The main
       bench takes 9.2 s at tt with its tone at 10 us.
