Crossed corners
===============

The locked corners pair slow transistors with both passive corners (ss_hot with res and cap
high, ss_cold with them low) and fast transistors with the low passives at cold (ff_cold).
The specification's supply range of 1.71 to 1.89 V and temperature range of -20 to 85 C
allow other pairings, and in this PDK res and cap move together, either both low or both high.
We ran the shortest testbench of each block once at eight such crossings, outside CI, to see
whether any block stops working or misses a row away from the locked corners. The locked
corners are unchanged, and these runs gate nothing. The runs below predate the second cascode
and d limiter, the new output stage with its BLE gain step, the banks' substrate taps and
band_ctrl's own rail, and they have not been run again since.

What was run
------------

The configuration is a scratch copy of ``signoff/lna.toml`` whose ``include`` is replaced by
the text of ``signoff/lna.limits.toml``, with the eight crossings below added after the four
locked corners. The run that made the crossings' figures was

::

   signoff sim build/helper_cross/lna.toml sp noise bank stab bank_op startup \
       --corner ss_cold_high,ff_hot_low,ff_hot_high,ff_cold_high,ss_hot_low,tt_high,tt_low,ss_cold_high_supply \
       --samples 0 -j 2 --out build/helper_cross/run

and the same six benches at tt, ss_hot, ss_cold and ff_cold went to
``build/helper_cross/locked``, so that both sets come from the same netlists (commit 5e62d18).
lna_core, bank_in and bank_load were simulated from their extracted layouts in
``build/layout``. The bias, the buffer and band_ctrl are schematic, which is why signoff marks
every row "met on the schematic". No mismatch sample was run. The crossings took 1501 s of
CPU and the locked corners 757 s.

============================ ======= ======= ======== =============== ========
Corner                       Process VDD (V) Temp (C) res and cap     Set
============================ ======= ======= ======== =============== ========
tt                           tt      1.80    27       typical         locked
ss_hot                       ss      1.71    85       high            locked
ss_cold                      ss      1.71    -20      low             locked
ff_cold                      ff      1.89    -20      low             locked
ss_cold_high                 ss      1.71    -20      high            crossing
ff_hot_low                   ff      1.71    85       low             crossing
ff_hot_high                  ff      1.71    85       high            crossing
ff_cold_high                 ff      1.89    -20      high            crossing
ss_hot_low                   ss      1.71    85       low             crossing
tt_high                      tt      1.80    27       high            crossing
tt_low                       tt      1.80    27       low             crossing
ss_cold_high_supply          ss      1.89    -20      low             crossing
============================ ======= ======= ======== =============== ========

Results
-------

The columns are the figures as the benches print them. S21, S11, rejection and NF are in dB
(sp and noise), with S11 the worst over each band. ratio_in and ratio_load are the banks'
on-to-off capacitance ratios at 2.45 GHz (bank). kmin is the least Rollett K of the core from
0.1 to 10 GHz over pin inductances of 0 to 1500 pH (stab). core_ma is the least core current
after three supply ramps (startup). From bank_op, the settle columns give the time in us for
the off stack to reach 90 % of VDD/2 after a 100 ns supply ramp, held_min_frac the lowest
held-up node as a fraction of its target, and low_max_mv the largest voltage on a node that
should sit at 0 V. The rows of the specification are S21 at least 11 dB, S11 at most -7 dB,
rejection at least 6 dB, NF at most 5.0 dB, bank ratio at least 4, K at least 1 and core
current at least 1.25 mA. The settling time is aimed under 1 us, and the last two columns have
no limit. The worst value of each column over all twelve corners is in bold. A miss would
carry an X, and no value does.

=================== =========== ========== =========== ========== =========== ========== ========== ========= ======== ========== ========= ======== ======== ============ ============== ============= ==========
Corner              s21_gnss_db s21_ble_db s11_gnss_db s11_ble_db rej_gnss_db rej_ble_db nf_gnss_db nf_ble_db ratio_in ratio_load kmin_gnss kmin_ble core_ma  in_settle_us load_settle_us held_min_frac low_max_mv
=================== =========== ========== =========== ========== =========== ========== ========== ========= ======== ========== ========= ======== ======== ============ ============== ============= ==========
tt                  21.65       25.11      -9.72       -16.43     21.43       11.62      3.15       2.59      6.70     5.39       5.58      2.24     4.76     0.50         0.54           0.995         0.05
ss_hot              **17.75**   23.83      -9.26       **-11.61** 22.19       11.96      **4.59**   **3.43**  6.98     5.61       5.37      2.24     4.11     0.62         0.66           0.995         **0.30**
ss_cold             21.82       25.94      -9.69       -16.39     18.27       11.94      2.55       2.25      5.83     4.71       4.72      1.81     5.11     0.40         0.42           **0.993**     0.03
ff_cold             23.42       26.21      -9.75       -17.78     **17.74**   **10.62**  2.19       1.99      6.44     5.18       4.19      2.17     5.52     0.40         0.43           0.995         0.03
ss_cold_high        18.22       23.74      **-8.98**   -11.76     22.51       11.78      3.40       2.56      7.02     5.64       6.10      2.28     **3.29** 0.59         0.64           0.995         0.13
ff_hot_low          21.39       24.76      -9.59       -17.23     17.91       10.66      3.20       2.78      6.36     5.12       3.65      2.15     5.95     0.42         0.45           0.995         0.16
ff_hot_high         18.21       **23.21**  -9.73       -12.95     21.84       10.67      4.07       3.03      7.66     6.14       5.59      2.74     4.23     **0.64**     **0.68**       0.996         0.20
ff_cold_high        20.75       25.20      -9.18       -15.58     22.86       11.63      2.89       2.24      7.76     6.22       6.05      2.61     3.39     0.61         0.65           0.996         0.06
ss_hot_low          21.07       25.82      -9.57       -17.07     18.27       12.38      3.64       3.13      **5.80** **4.69**   **3.56**  **1.64** 5.67     0.41         0.44           0.993         0.12
tt_high             18.77       24.01      -9.32       -13.07     22.32       11.49      3.66       2.76      7.34     5.89       6.08      2.47     3.86     0.61         0.66           0.996         0.09
tt_low              22.13       25.75      -9.74       -18.16     17.99       11.27      2.78       2.45      6.09     4.91       4.83      2.01     6.01     0.40         0.43           0.994         0.03
ss_cold_high_supply 22.38       26.28      -9.82       -16.05     18.16       11.77      2.47       2.19      5.89     4.75       4.48      1.81     5.53     0.39         0.42           0.994         0.03
=================== =========== ========== =========== ========== =========== ========== ========== ========= ======== ========== ========= ======== ======== ============ ============== ============= ==========

Findings
--------

No block stops working at any crossing, and every row is met. The bias starts from all three
ramps, both banks switch and settle, and the core stays stable in both bands. GNSS S21, NF,
BLE S11 and rejection are still worst at a locked corner (ss_hot for the first three, ff_cold
for rejection). Six figures are worse at a crossing than at any locked corner:

- The GNSS S11 reads -8.98 dB at ss_cold_high, against -9.26 dB at ss_hot. The high
  passives pull the GNSS tuning low (the tuned centre moves to 1.505 to 1.515 GHz), and among
  the corners with high passives the GNSS S11 tends to worsen as the core current falls, from
  -9.73 dB at 4.23 mA (ff_hot_high) to -8.98 dB at 3.29 mA (ss_cold_high).
- The BLE S21 reads 23.21 dB at ff_hot_high, against 23.83 dB at ss_hot. The peak itself is
  lower (23.34 dB against 24.07 dB), so the BLE tuning, which sits at 2.41 GHz with high
  passives, is not the only cause. We have not traced it further, and it leaves 12.2 dB of
  margin.
- The bank ratios read 5.80 (input) and 4.69 (load) at ss_hot_low, against 5.83 and 4.71 at
  ss_cold. The on capacitance follows the MIM corner (0.92 to 0.93 pF for bank_load with cap
  low, 1.15 to 1.16 pF with cap high), while the off capacitance comes from the switch
  junctions and the extracted wiring. It does not follow the MIM and rises a little with
  temperature (0.198 pF at ss_hot_low, 0.197 pF at ss_cold). Slow transistors, low passives
  and heat together give the least ratio.
- The least K reads 3.56 (GNSS) and 1.64 (BLE) at ss_hot_low, against 4.19 at ff_cold and
  1.81 at ss_cold. In BLE the least K is lower at every corner with low passives (1.64 to 2.17,
  against 2.24 to 2.74 with typical or high ones) and is lower with slow transistors than
  with fast ones at the same passives. It sits near 5.5 GHz with no pin inductance, above both
  bands. With low res the bias runs the core at 5.1 to 6.0 mA instead of 3.3 to 4.8 mA, which
  raises the gm of M1, but we have not traced the mechanism beyond this pattern.
- The core current after start-up reads 3.29 mA at ss_cold_high, against 4.11 mA at ss_hot.
  The constant-gm bias gives its least current with a high resistor and high mobility, so at
  cold with res high, a pairing that no locked corner has. ff_cold_high is close at 3.39 mA.
- The off stacks settle in 0.64 us (input) and 0.68 us (load) at ff_hot_high, against 0.62 and
  0.66 us at ss_hot. The time follows the RC of the res_high_po stack resistors and the MIMs
  (0.39 to 0.45 us with low passives, 0.59 to 0.68 us with high ones).

The tightest of these against its row is the load bank ratio at ss_hot_low, 4.69 against 4.
