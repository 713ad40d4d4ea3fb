* Dual-band LNA, the blocks with coils, decoupling and estimated pad and wire loads

.include coil.spice

.subckt lna_top rfin rfout band vdd vss vss_rf

* input match and degeneration
* Lg + Ls resonates the input at 2.45 GHz with the off bank and at 1.575 GHz with it on,
* with the DC block in series (tuned on the extracted netlists)
xlg rfin in coil l=7.6n
* Ls is the bond wire of vss_rf, so its chip end s is the input-side ground. It sets the
* input resistance gm Ls / Ctot.
xls s vss_rf coil l=0.75n
cpad_in in s 100f

* core and its banks
xcore in g s d icore vdd lna_core
xbank_in g s en vsd vdd s pwell_in deep_in bank_in
* The tank closes between d and vdd beside Ld, so its current crosses no pin.
xld vdd d coil l=7n
xbank_load d vdd en vsd vdd vss pwell_load deep_load bank_load

* output, bias and band control
xbuffer d rfout ibuf en vdd vss buffer
xbias icore ibuf vdd vss bias
xctrl band en vsd vdd vss band_ctrl
cpad_out rfout vss 100f

* decoupling, 21.6 pF with half of it damped
* The supply loop is both pins and this capacitance, so the damper is sized near
* sqrt(2 Lpin / C) for 1 nH a pin. Each 0.5 um unit reads 101 ohm at tt with its contacts.
xdecouple vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
xdecouple_damped vdd damp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
xdamper damp vss vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=8

* estimated routes between blocks
cw_g g s 20f
cw_s s vss 20f
cw_d d vss 30f
cw_icore icore vss 10f
cw_ibuf ibuf vss 20f
cw_en en vss 30f
cw_vsd vsd vss 30f

.ends lna_top
