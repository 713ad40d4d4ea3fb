# Dual-band LNA for SKY130

A switch-retuned low-noise amplifier for a wearable radio that receives GNSS L1 (1.575 GHz)
and BLE (2.400 to 2.480 GHz) through one input. A static BAND pin picks the band: low for
GNSS, high for BLE. The core is an inductively degenerated cascode in nfet_01v8, retuned by
two bootstrapped switched MIM banks, one on the input match and one on the load tank. A
source follower drives the 50 ohm output, and a beta-multiplier bias with start-up sets every
current. Supply is 1.71 to 1.89 V and temperature -20 to 85 C.

```
                                        VDD --+----------+            VDD
                                              |          |             |
                                           coil Ld   bank_load     buffer (source
                                              |     (d to vdd)      follower)
 RFIN -- coil Lg -- in - Cdc - g -- M1 -- M2 -- d -------+-------> in   out -- Cout --> RFOUT
                               |    |                                ^ ibuf
                          bank_in   s (input-side ground)            |
                          (g to s)  |                           bias (beta multiplier, start-up)
                                 coil Ls (bond wire of vss_rf)  icore --> reference in lna_core
 VSS_RF --------------------------- +
 BAND -- band_ctrl -- en, vsd --> gates and stack nodes of bank_in and bank_load
 VSS: bias, buffer, band_ctrl, bank_load's bias and the decoupling (half of it damped)
```

Each bank is a cap_mim_m3_1, two stacked nfet_01v8 switches in deep n-well and a second
cap_mim_m3_1, so that every stack node is free of DC. Every terminal is biased through
res_high_po, and a MIM from drain to the upper gate bootstraps the drain swing. An on bank
has its gates at VDD and its stack at 0 V. An off bank has its gates at 0 V and its stack at
VDD/2, which sharpens turn-off and lowers the junction capacitance.

## Pins and package

The input side has a ground pin of its own. Ls is the bond wire of vss_rf, so its chip end s
is the ground of M1, its substrate taps, the replica, the DC block and bank_in. Nothing that
carries the amplified signal returns there: the tank's fixed capacitor and bank_load return
to vdd beside Ld, so the tank current crosses no pin. Every figure below assumes the package
of `top/package.spice`, which puts 1 nH and 0.1 ohm on each of vdd, vss and rfout.

| Pin | Carries | Board side |
|---|---|---|
| rfin | the input, through Lg (7.6 nH, Q 8) | Lg holds the bond wire |
| vss_rf | the input side, at s | Ls (0.75 nH, Q 8) is its bond wire |
| vss | bias, buffer, band_ctrl, bank_load's bias and the decoupling | 1 nH, 0.1 ohm |
| vdd | the tank (Ld 7 nH, Q 8), follower, bias and band_ctrl | 1 nH, 0.1 ohm |
| rfout | the follower's output | 1 nH, 0.1 ohm |
| band | static band select, low for GNSS | through 1 kohm in every bench |

## Results

All figures come from `signoff run signoff/lna.toml` at the corners of
`signoff/lna.limits.toml`. lna_core, bank_in and bank_load are simulated from their extracted
layouts. The bias, the buffer and band_ctrl are not drawn and stay schematic, which is why
signoff's table marks the rows "met on the schematic". The worst column is over tt, ss_hot,
ss_cold and ff_cold.

| Figure | Bench | GNSS at tt | BLE at tt | Worst (corner) | Limit |
|---|---|---|---|---|---|
| S21 at the band centre | sp | 21.7 dB | 25.1 dB | 17.7 dB (ss_hot, GNSS) | at least 11 dB |
| Noise figure at the band centre | noise | 3.15 dB | 2.59 dB | 4.59 dB (ss_hot, GNSS) | at most 5.0 dB |
| Worst S11 across the band | sp | -9.72 dB | -16.4 dB | -9.26 dB (ss_hot, GNSS) | at most -7 dB |
| Rejection of the other band | sp | 21.4 dB | 11.6 dB | 10.6 dB (ff_cold, BLE) | at least 6 dB |
| Bank on-to-off ratio at 2.45 GHz | bank | 6.70 (input) | 5.39 (load) | 4.71 (ss_cold, load) | at least 4 |
| Supply power, worse mode | power | 11.8 mW | | | at most 15 mW |
| Whole circuit, -40 dBm tone, worse band | main | 21.5 dB | | 17.6 dB (ss_hot) | at least 11 dB |
| Least Rollett K of the core, 0.1 to 10 GHz, pins 0 to 1500 pH | stab | 5.58 | 2.24 | 1.81 (ss_cold, BLE) | above 1 |
| Least core current after three supply ramps | startup | 4.76 mA | | 4.11 mA (ss_hot) | at least 1.25 mA |
| S21 over 20 mismatch samples (tt) | sp | 20.8 dB least | 24.9 dB least | | at least 11 dB |
| Model against the transistors, -40 dBm tone | model | 0.001 dB | 0.002 dB | 0.010 dB (ss_hot, BLE) | at most 1 dB |
| Two-tone IIP3 of the model (stretch at 2.45 GHz) | model | -22.1 dBm | -25.4 dBm | -25.6 dBm (ss_cold, BLE) | at least -12 dBm |
| Off-state input-bank shift at 0 dBm (stretch) | bankls | | 11.8 % | 14.9 % (ff_cold) | at most 10 % |

The hand-estimated gate resistance of M1 and the strap resistance of the banks are in no
simulation. Added to copies of the cells, they take the GNSS noise figure at ss_hot up by
0.13 dB on the schematic (`make review`), so about 4.7 dB is expected for the extracted core
(see R8 and R14 in the design review).

The core runs 4.8 mA at tt, not the 2.5 mA of the specification's current budget, because
with the package and the split grounds the GNSS noise figure at ss_hot read 5.06 dB at
2.5 mA. The bias still delivers 113 uA into the replica, and the replica runs at 1:42. Supply
power stays under its limit at 11.8 mW.

The datasheet, `doc/datasheet.rst`, gives every figure over the four corners with its plots,
the ratings and what no simulation holds. The IIP3 stretch row is missed by 11.6 to 13.6 dB
(model bench) because the follower clips near -12.5 dBm out, and the datasheet gives the
analysis. The open items are listed in `signoff/pending`. The review findings and the runs
behind them are in the design review, the failures met on the way in the failure notes, and
the blocks' shortest benches at crossed corners in the crossed-corner record, all in doc/.

## Verilog-A model

`models/lna.va` holds, for each band, the gain and phase at the centre with a second-order
tank for selectivity, the input impedance as a series RLC, an input-referred noise source
that gives the band's noise figure into 50 ohm, and the third-order coefficient of a
memoryless cubic ahead of the gain. An instance parameter `band` picks the band. The model
bench (`benches/model.tcl`, a command bench) fits it at each corner to S-parameters, `.noise`
and a single-tone power sweep of the whole LNA, compiles it with OpenVAF, compares a -40 dBm
tone through the model with one through the transistors, and runs two tones on the model
for IIP3. `make iip3` and `make sweep` run longer records on the model and write
`doc/iip3.rst` and `doc/sweep.rst`.

## Layout

lna_core, bank_in and bank_load are drawn by short Magic Tcl scripts from the kit's device
generators (`layout/lna_core.tcl`, and `layout/bank.tcl` for both banks). `make layout`
builds them into build/layout. Each drawn block has a configuration of kind analog in
signoff/ that checks DRC and LVS, extracts it and holds one figure of that block alone.

| Block | Area | Drawn as |
|---|---|---|
| lna_core | 7678 um2 | M1 as 210 fingers of 1.15 um in a 7 by 32 array with dummies, Mref beside its middle row, Cdc as four 21.1 um MIM units |
| bank_in | 6290 um2 | the stack and its MIMs symmetric about one axis, both switches in one deep n-well |
| bank_load | 8014 um2 | as bank_in, with two MIM units a side |

## Commands

```
make test     # measurement tests, layouts, then signoff run on every configuration in signoff/
make layout   # the drawn blocks, into build/layout
make sim      # the whole LNA at tt in both bands: S21, NF, S11 and power
make review   # the runs behind the design review table
make iip3     # two tones and a single tone on the model at every corner, into doc/iip3.rst,
              # and two tones through the transistors at tt
make sweep    # S21, S11 and NF of the model from 0.1 to 10 GHz, into doc/sweep.rst
make large    # compression at tt and device stress at ff_cold on the transistors,
              # into doc/large_signal.rst
make datasheet  # supply current, power, start-up and band-change time at every corner
make plots    # the datasheet's PNGs in doc/plots, from the curves bench, the layouts and make iip3
```

`make test` is the test command that CI runs (`.ci/run`).

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine image with
ngspice, Magic, Netgen, KLayout and OpenVAF, and the SKY130 PDK under `$PDK_ROOT`. It runs the
benches of `signoff/lna.toml` at every corner, holds each figure to the locked limits, and
prints a verdict as its last line. Only SIGNOFF PASS is signed off. A sign-off item in
`signoff/pending` (a key with a colon) makes its configuration end SIGNOFF OPEN, as
lna_core, bank_in and bank_load do. `signoff/lna.toml` ends SIGNOFF PASS, with its two
stretch rows printed as missed, and the project's own open figures stay listed in
`signoff/pending` under keys without a colon.

Three planted faults, patches in tests/faults applied to a copy, show that the checks
catch a designer's slip:

| Fault | Slip | Caught by |
|---|---|---|
| startup_injector_source | the bias start-up injector's source on vp instead of vn | the startup row, every corner |
| band_ctrl_enb_input | the inverter that makes enb takes band instead of en, which drops S21 at 1.575 GHz, and the model's gain with it, by 7.1 dB at tt and 8.0 dB at ss_hot | the s21_gnss row, at ss_hot |
| source_via3_dropped | a via3 array dropped in bank_in | LVS of bank_in |

The CPU time of one bench at tt, as `signoff sim` with its own start-up and the extraction of
the drawn blocks, was: sp 19 s, noise 9 s, stab 30 s (nine pin
inductances), bank 6 s, power 42 s, startup 109 s (three ramps, the longest 1 ms), main
230 s, bankls 336 s and model 160 s (its block runs, the comparison and two tones on the
model). Outside CI, compression took 569 s at tt and overload about 1500 s at ff_cold (make large).
A whole CI run (`.ci/run` in a fresh clone with an empty HOME, 8 cores)
took 959 s, or 88 minutes of CPU, most of it in the main, bankls and model benches on the
extracted netlists.

## Files

| Folder | Contents |
|---|---|
| cells/ | the six leaf blocks, one subcircuit a file |
| top/ | lna_top with coils, decoupling and estimated pad and wire loads, the well junctions of the banks, the coil model and the package |
| layout/ | the Magic scripts of the drawn blocks |
| benches/ | ngspice testbenches, the model bench and its records, and the script that adds the hand-estimated resistances for the review |
| models/ | the Verilog-A model of the LNA |
| meas/ | Tcl measurement scripts (capacitance and Q from S11, Rollett K and mu, the model's fit) |
| tests/ | tests of meas/, the model and the plot script (`tclsh tests/run.tcl`) with their cases, and the planted faults |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet with its plots and their script, design review, failure notes, crossed corners and the records of the make targets |
