# Dual-band LNA for SKY130

A switch-retuned low-noise amplifier for a wearable radio that receives GNSS L1 (1.575 GHz)
and BLE (2.400 to 2.480 GHz) through one input. A static BAND pin picks the band: low for
GNSS, high for BLE. The core is an inductively degenerated cascode in nfet_01v8, retuned by
two bootstrapped switched MIM banks, one on the input match and one on the load tank. A
source follower drives the 50 ohm output, and a beta-multiplier bias with start-up sets every
current. Supply is 1.71 to 1.89 V and temperature -20 to 85 C.

```
                                               VDD         VDD
                                                |           |
                                             coil Ld    buffer (source
                                                |         follower)
 RFIN -- coil Lg -- in - Cdc - g -- M1 -- M2 -- d ------> in   out -- Cout --> RFOUT (50 ohm)
                               |    |           |         ^ ibuf
                          bank_in   s       bank_load     |
                          (g to s)  |           |        bias (beta multiplier, start-up)
                                 coil Ls        |        icore --> reference in lna_core
 VSS -------------------------------+-----------+
 BAND -- band_ctrl -- en, vsd --> gates and stack nodes of bank_in and bank_load
```

Each bank is a cap_mim_m3_1, two stacked nfet_01v8 switches in deep n-well and a second
cap_mim_m3_1, so that every stack node is free of DC. Every terminal is biased through
res_high_po, and a MIM from drain to the upper gate bootstraps the drain swing. An on bank
has its gates at VDD and its stack at 0 V. An off bank has its gates at 0 V and its stack at
VDD/2, which sharpens turn-off and lowers the junction capacitance.

## Results

All figures come from `signoff run signoff/lna.toml` on the schematics (no block is drawn
yet), at the corners of `signoff/lna.limits.toml`. The worst column is over tt, ss_hot,
ss_cold and ff_cold.

| Figure | Bench | GNSS at tt | BLE at tt | Worst (corner) | Limit |
|---|---|---|---|---|---|
| S21 at the band centre | sp | 21.4 dB | 27.5 dB | 17.4 dB (ss_hot, GNSS) | at least 11 dB |
| Noise figure at the band centre | noise | 3.21 dB | 2.36 dB | 4.62 dB (ss_hot, GNSS) | at most 5.0 dB |
| Worst S11 across the band | sp | -11.0 dB | -16.6 dB | -10.1 dB (ss_hot, GNSS) | at most -7 dB |
| Rejection of the other band | sp | 22.3 dB | 15.5 dB | 14.1 dB (ss_hot, BLE) | at least 6 dB |
| Bank on-to-off ratio at 2.45 GHz | bank | 10.9 (input) | 8.4 (load) | 7.09 (ss_cold, load) | at least 4 |
| Supply power, worse mode | power | 7.86 mW | | | at most 15 mW |
| Whole circuit, -40 dBm tone, worse band | main | 21.3 dB | | 17.3 dB (ss_hot) | at least 11 dB |
| Least Rollett K, 0.1 to 10 GHz | stab | 21.9 | 5.13 | 4.23 (ff_cold, BLE) | above 1 |
| Core current after a supply ramp | startup | 2.54 mA | | 2.38 mA (ss_hot) | at least 1.25 mA |
| S21 over 20 mismatch samples (tt) | sp | 21.2 dB least | 27.0 dB least | | at least 11 dB |
| Off-state input-bank shift at 0 dBm (stretch) | bankls | | 1.80 % | 3.00 % (ff_cold) | at most 10 % |

The model rows (agreement within 1 dB, and the IIP3 stretch row) wait for the Verilog-A model.
The open items are listed in `signoff/pending`. The review findings and the runs behind them
are in `doc/design_review.rst`, and the failures met on the way in `doc/failures.rst`.

BLE has about 6 dB more gain than GNSS, so at 27 dB the -40 dBm tone of the main bench already
drives the follower near its -12.5 dBm clipping level, and main reads 0.4 to 0.7 dB under sp in
BLE.

## Commands

```
make test     # measurement tests, then signoff run on every configuration in signoff/
make sim      # the whole LNA at tt in both bands: S21, NF, S11 and power
make review   # the runs behind the design review table
```

`make test` is the test command that CI runs (`.ci/run`).

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine image with
ngspice, Magic, Netgen and OpenVAF, and the SKY130 PDK under `$PDK_ROOT`. It runs the benches
of `signoff/lna.toml` at every corner, holds each figure to the locked limits, and prints a
verdict as its last line. Only SIGNOFF PASS is signed off. While items stand in
`signoff/pending` the run ends SIGNOFF OPEN.

The CPU time of one bench at tt, as `signoff sim` with its own start-up (about 1.7 s), was:
sp 2.6 s, noise 2.3 s, stab 2.3 s, bank 2.2 s, power 2.9 s, startup 2.5 s, main 9.2 s and
bankls 6.7 s. A whole CI run (`.ci/run` in a fresh clone, 8 cores) took 14 s, or 77 s of
CPU.

## Files

| Folder | Contents |
|---|---|
| cells/ | the six leaf blocks, one subcircuit a file |
| top/ | lna_top with coils, decoupling and estimated pad and wire loads, and the coil model |
| benches/ | ngspice testbenches |
| meas/ | Tcl measurement scripts run after the benches (capacitance and Q from S11, Rollett K and mu) |
| tests/ | tests of meas/ (`tclsh tests/run.tcl`) and their cases |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review and failure notes |
