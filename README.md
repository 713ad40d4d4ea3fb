# Dual-band LNA for SKY130

A switch-retuned low-noise amplifier for a wearable radio that receives GNSS L1 (1.575 GHz)
and BLE (2.400 to 2.480 GHz) through one input. A static BAND pin picks the band: low for
GNSS, high for BLE. The core is an inductively degenerated cascode in nfet_01v8 with a
second cascode and a limiter on its drain, retuned by two bootstrapped switched MIM banks,
one on the input match and one on the load tank. A follower whose sink is driven in
antiphase from its own drain feeds the 50 ohm output, and a beta-multiplier bias with
start-up sets every current. Supply is 1.71 to 1.89 V and temperature -20 to 85 C.

```
                                          VDD --+-----------+----------+          VDD
                                                |           |          |           |
                                             coil Ld    bank_load   limiter     buffer: follower,
                                                |      (d to vdd)  (d to vdd)   antiphase sink,
 RFIN -- coil Lg -- in - Cdc - g -- M1 -- M2 -- M3 -- d ----+----------+-----> in   BLE gain step
                               |    |                                            out --> RFOUT
                          bank_in   s (input-side ground)                         ^ ibuf
                          (g to s)  |                                 bias (beta multiplier, start-up)
                                 coil Ls (bond wire of vss_rf)        icore --> reference in lna_core
 VSS_RF --------------------------- +
 BAND -- band_ctrl (own rail) -- en, vsd --> banks and the buffer's BLE gain step
 VSS: bias, buffer, band_ctrl, bank_load's bias and the decoupling (half of it damped)
```

Each bank is a cap_mim_m3_1, two stacked nfet_01v8 switches in deep n-well and a second
cap_mim_m3_1, so that every stack node is free of DC. Every terminal is biased through
res_high_po, and a MIM from drain to the upper gate bootstraps the drain swing. An on bank
has its gates at VDD and its stack at 0 V. An off bank has its gates at 0 V and its stack at
VDD/2, which sharpens turn-off and lowers the junction capacitance. A substrate tap ring
around each bank sits on its own ground (s for bank_in).

Under a strong tone the tank would swing d by volts around VDD. M3, whose gate follows vdd,
shares the swing with M2, and an antiparallel pair of 100 um nfets from d to vdd holds d
within about 1.3 V of vdd, so that no device passes 1.95 V at 0 dBm. The pair sits in a
p-well held at s, so that body effect lifts its threshold above the swing of two -30 dBm
tones and its junctions on d stay reversed. In BLE mode en opens a switch that leaves 175 ohm
in series with the output and loads d with about 1 kohm through a MIM and two stacked pfets,
which brings the BLE gain near 14.5 dB, so that the output stage's intercept sets an input
intercept above -12 dBm. Every node of that gain step that swings is held at a DC level of its
own, so that no junction is forward biased under 0 dBm. band_ctrl runs from its own rail, held
to vss above 250 MHz, so its inverters do not see the bounce of vdd against vss.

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
| vdd | the tank (Ld 7 nH, Q 8), limiter, follower, bias and band_ctrl's rail | 1 nH, 0.1 ohm |
| rfout | the output stage, with 175 ohm in series in BLE mode | 1 nH, 0.1 ohm |
| band | static band select, low for GNSS, filtered on chip | through 1 kohm in every bench |

## Results

The figures come from `signoff run signoff/lna.toml` on the benches of the configuration at
the corners of `signoff/lna.limits.toml`. lna_core, bank_in and bank_load are simulated from
their extracted layouts. The bias, the buffer and band_ctrl are not drawn and stay schematic,
which is why signoff's table marks the rows "met on the schematic". The worst column is over
tt, ss_hot, ss_cold and ff_cold.

| Figure | Bench | GNSS at tt | BLE at tt | Worst (corner) | Limit |
|---|---|---|---|---|---|
| S21 at the band centre | sp | 23.9 dB | 14.4 dB | 13.5 dB (ss_hot, BLE) | at least 11 dB |
| Noise figure at the band centre | noise | 3.23 dB | 2.86 dB | 4.56 dB (ss_hot, GNSS) | at most 5.0 dB |
| Worst S11 across the band | sp | -11.5 dB | -17.9 dB | -10.8 dB (ff_cold, GNSS) | at most -7 dB |
| Rejection of the other band | sp | 22.7 dB | 9.8 dB | 8.69 dB (ff_cold, BLE) | at least 6 dB |
| Bank on-to-off ratio at 2.45 GHz | bank | 7.26 (input) | 5.82 (load) | 5.10 (ss_cold, load) | at least 4 |
| Supply power, worse mode | power | 11.5 mW | | | at most 15 mW |
| Whole circuit, -40 dBm tone, worse band | main | 14.3 dB | | 13.4 dB (ss_hot) | at least 11 dB |
| Least Rollett K of the core, 0.1 to 10 GHz, pins 0 to 1500 pH | stab | 4.12 | 2.54 | 1.97 (ff_cold, GNSS) | above 1 |
| Least core current after three supply ramps | startup | 4.76 mA | | 4.43 mA (ss_hot) | at least 1.25 mA |
| S21 over 20 mismatch samples (tt) | sp | 23.17 dB least | 13.83 dB least | | at least 11 dB |
| Model against the transistors, centre tone at -35 dBm | model | 0.072 dB | 0.034 dB | 0.082 dB (ff_cold, GNSS) | at most 1 dB |
| Two-tone IIP3 of the model (stretch at 2.45 GHz) | model | -15.6 dBm | -9.7 dBm | -11.7 dBm (ss_hot, BLE) | at least -12 dBm |
| Off-state input-bank shift at 0 dBm (stretch) | bankls | | 0.67 % | 0.67 % (tt) | at most 10 % |
| Worst pair voltage of any MOSFET, 0 dBm at each centre (project row) | stress | | | 1.912 V (ss_hot at 1.89 V) | at most 1.95 V |
| Most forward junction of any MOSFET or well, 0 dBm at each centre (project row) | stress | | | 0.194 V (ss_cold at 1.89 V) | at most 0.3 V |
| Model IIP3 less two tones through the transistors at -30 dBm a tone (project stretch row) | model | | 1.62 dB | 1.62 dB (tt) | at most 1 dB |

Both stretch rows of the specification are met. The model takes its third-order coefficient
at each corner from two tones through the transistors at -35 dBm a tone, so its intercept is
the transistors' at that level. The BLE products rise about 3.6 dB a dB, so at -30 dBm a tone
the transistors read 1.5 to 1.6 dB under the model at three corners, which the project's own
stretch row prints and `signoff/pending` keeps open with the attempts made.

The stress and junction rows are the project's own, unlocked in `signoff/lna.toml`, with
1.5 nH on each pin. The stress row runs at ss_hot and the junction row at ss_cold, both with
the supply at 1.89 V, where `make large` reads each highest, because the leading pairs are DC
plus the bounce of the rails, so slow parts at the highest supply read highest. No junction is
exempt. `make large` runs the stress bench at every corner at 1.89 V,
in both band modes with both tones from -40 to +10 dBm (doc/large_signal.rst). Every pair
and junction holds up to 0 dBm at a band centre in its own mode at every corner, and a
1.575 GHz tone in BLE mode takes M3 to 1.99 V at -5 dBm at ss_cold, so that case is rated
-10 dBm.

The hand-estimated gate resistance of M1 and the strap resistance of the banks are in no
simulation. Added to copies of the cells, they took the GNSS noise figure at ss_hot up by
0.13 dB on the schematic (`make review`, before the second cascode), and a later estimate
from the drawn shapes is higher (R28 in the design review), which later work on the current
budget takes up.

The core runs 4.67 mA at tt (core_op), not the 2.5 mA of the specification's current budget,
because with the package and the split grounds the GNSS noise figure at ss_hot read 5.06 dB at
2.5 mA. The bias delivers 113 uA into the replica at tt and keeps its core mirror at least
0.14 V over its Vdsat at every corner (bias_op), and the replica runs at 1:42. Supply power
stays under its limit at 11.5 mW, and the budget stays open in `signoff/pending`.

The datasheet, `doc/datasheet.rst`, gives every figure over the four corners with its plots,
the ratings and what no simulation holds. The open items are listed in `signoff/pending`.
The review findings and the runs behind them are in the design review, the failures met on
the way in the failure notes, and the blocks' shortest benches at crossed corners (from
before the strong-signal work) in the crossed-corner record, all in doc/.

## Verilog-A model

`models/lna.va` holds, for each band, the gain and phase at the centre with a second-order
tank for selectivity, the input impedance as a series RLC, an input-referred noise source
that gives the band's noise figure into 50 ohm, and the third-order coefficient of a
memoryless cubic ahead of the gain. An instance parameter `band` picks the band. The model
bench (`benches/model.tcl`, a command bench) fits it at each corner to S-parameters, `.noise`
and two tones 25 MHz apart at -35 dBm a tone through the whole LNA, so that the model's
intercept is that of the transistors at that level. It compiles the model with OpenVAF,
compares the gain of the centre tone through the model with that through the transistors,
and runs two BLE tones at -30 dBm a tone through both. The BLE products of the transistors
rise about 3.6 dB a dB, so at -30 dBm a tone the model reads 0.7 to 1.6 dB above them, which
the stretch row iip3_agreement_ble prints and `signoff/pending` keeps open. `make iip3` records
two tones through the transistors at every corner at -40, -35 and -30 dBm a tone beside the
model, and `make sweep` runs wideband sweeps on the model, into `doc/iip3.rst` and
`doc/sweep.rst`.

## Layout

lna_core, bank_in and bank_load are drawn by short Magic Tcl scripts from the kit's device
generators (`layout/lna_core.tcl`, and `layout/bank.tcl` for both banks). `make layout`
builds them into build/layout. Each drawn block has a configuration of kind analog in
signoff/ that checks DRC and LVS, extracts it and holds one figure of that block alone.

| Block | Area | Drawn as |
|---|---|---|
| lna_core | 9345 um2 | M1 as 210 fingers of 1.15 um in a 7 by 32 array with dummies, Mref beside its middle row, M2 and M3 above it, M3 and the limiter pair in one deep n-well, the pair as one row of 20 alternately gated 10 um fingers in its own p-well, Cdc as four 20.5 um MIM units |
| bank_in | 6678 um2 | the stack and its MIMs symmetric about one axis, both switches in one deep n-well, a substrate tap ring on s |
| bank_load | 8441 um2 | as bank_in, with two MIM units a side and its tap ring on vss |

## Commands

```
make test     # measurement tests, layouts, then signoff run on every configuration in signoff/
make layout   # the drawn blocks, into build/layout
make sim      # the whole LNA at tt in both bands: S21, NF, S11 and power
make review   # the runs behind the design review table
make iip3     # two tones and a single tone on the model, and two tones through the
              # transistors at -40, -35 and -30 dBm a tone, at every corner, into doc/iip3.rst
make sweep    # S21, S11 and NF of the model from 0.1 to 10 GHz, into doc/sweep.rst
make large    # compression at tt, and device pairs and junctions at every corner at 1.89 V
              # with both tones in both modes from -40 to +10 dBm, into doc/large_signal.rst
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
lna_core, bank_in and bank_load do. `signoff/lna.toml` ends SIGNOFF PASS with both stretch
rows met, and the project's own open figures stay listed in `signoff/pending` under keys
without a colon.

Five planted faults, patches in tests/faults applied to a copy, show that the checks catch a
designer's slip:

| Fault | Slip | Caught by |
|---|---|---|
| startup_injector_source | the bias start-up injector's source on vp instead of vn | the startup row, every corner |
| band_ctrl_enb_input | the inverter that makes enb takes band instead of en, which drops S21 at 1.575 GHz, and the model's gain with it, by about 8 dB at ss_hot and takes the GNSS noise figure there to 6.40 dB | the nf_gnss row, at ss_hot |
| core_limiter_left_out | the d limiter pair left out of lna_core, schematic and layout alike, so M3 reaches 2.52 V and the follower 2.88 V at 0 dBm at ff_cold | the stress row |
| buffer_switch_level | the resistor that holds the gain-step switch at VDD/3 left out, so the switch sits at 0 V and its drain junction is forward biased by 0.68 V at ff_cold | the junction row |
| source_via3_dropped | a via3 array dropped in bank_in | LVS of bank_in |

The CPU time of one bench at tt, as `signoff sim` with its own start-up and the extraction of
the drawn blocks, with four to six other runs sharing the 8-core machine, was: sp 39 s, noise
19 s, stab 64 s (nine pin inductances), bank 8 s, power 64 s, startup 92 s (three ramps, the
longest 1 ms, with the 4 us largest step of the time), main 252 s and bankls 127 s. The model
bench took 243 s at tt and 301 s at ss_hot (its block runs, two tones through the transistors
at two levels, the comparison and two tones on the model), and stress about 110 s at each of
its corners. Those runs are about 1.5 times the earlier figures of the same benches, mostly
because more runs shared the machine. bankls now reads periods 10 to 20 of its tone, which
took it from 453 to 231 s for two corners, and startup's 20 us largest step took it from 92 to
63 s a corner. Together with a shorter sp sweep (1.2 to 2.8 GHz on the same 5 MHz grid, which
reads every figure the same) and main's tone started at 6 us instead of 10 us (the same gain
within 0.01 dB at tt and ss_hot), they pay for the junction row's stress run and its planted
fault. Outside CI, `make large` took about 45 minutes of wall time for its 36 stress runs, with
other runs sharing the machine, and its compression run about 13 minutes of CPU. A whole CI run
(`.ci/run` in a fresh clone with an empty HOME, 8 cores) took 843 s, or 84 minutes of CPU
(82.2 user and 1.8 system). Before sp, startup and main were shortened and the stress row
was brought to one corner, a whole run took 93 minutes of CPU.

## Files

| Folder | Contents |
|---|---|
| cells/ | the six leaf blocks, one subcircuit a file |
| top/ | lna_top with coils, decoupling and estimated pad and wire loads, the coil model and the package |
| layout/ | the Magic scripts of the drawn blocks |
| benches/ | ngspice testbenches, the model bench and its records, and the script that adds the hand-estimated resistances for the review |
| models/ | the Verilog-A model of the LNA |
| meas/ | Tcl measurement scripts (capacitance and Q from S11, Rollett K and mu, the model's fit) |
| tests/ | tests of meas/, the model, the plot script and the large-signal record (`tclsh tests/run.tcl`) with their cases, and the planted faults |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet with its plots and their script, design review, failure notes, crossed corners and the records of the make targets |
