* Dual-band LNA, the blocks with coils, decoupling and estimated pad and wire loads

.include coil.spice

.subckt lna_top rfin rfout band vdd vss

* RF pads
cpad_in rfin vss 100f
cpad_out rfout vss 100f

* input match and degeneration
* 10 nH in all resonates the input at 2.45 GHz with the off bank and at 1.575 GHz with it on
xlg rfin in coil l=9.3n
* Ls sets the real part gm Ls / Ctot near 60 ohm in BLE
xls s vss coil l=0.7n

* core and its banks
xcore in g s d icore vdd vss lna_core
xbank_in g s en vsd vdd vss bank_in
* 7 nH for a tank resistance near 860 ohm at 2.45 GHz
xld vdd d coil l=7n
xbank_load d vss en vsd vdd vss bank_load

* output, bias and band control
xbuffer d rfout ibuf vdd vss buffer
xbias icore ibuf vdd vss bias
xctrl band en vsd vdd vss band_ctrl

* decoupling, 4 x 6.25 pF
xdec1 vdd vss sky130_fd_pr__cap_mim_m3_1 w=50 l=62.5
xdec2 vdd vss sky130_fd_pr__cap_mim_m3_1 w=50 l=62.5
xdec3 vdd vss sky130_fd_pr__cap_mim_m3_1 w=50 l=62.5
xdec4 vdd vss sky130_fd_pr__cap_mim_m3_1 w=50 l=62.5

* estimated routes between blocks
cw_g g vss 20f
cw_s s vss 20f
cw_d d vss 30f
cw_icore icore vss 10f
cw_ibuf ibuf vss 20f
cw_en en vss 30f
cw_vsd vsd vss 30f

.ends lna_top
