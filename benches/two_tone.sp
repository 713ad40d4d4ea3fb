Two tones 25 MHz apart through the whole LNA in each band, a check on the model's IIP3
.include ../top/lna_top.spice
.include ../top/package.spice

* one copy per band, BAND through 1 kohm
vdd vdd 0 {vdd}
xgnss in_gnss pin_gnss band_gnss vdd_gnss vss_gnss 0 lna_top
xpackage_gnss vdd_gnss vss_gnss pin_gnss vdd out_gnss 0 package
xble in_ble pin_ble band_ble vdd_ble vss_ble 0 lna_top
xpackage_ble vdd_ble vss_ble pin_ble vdd out_ble 0 package
rband_gnss band_gnss 0 1k
rband_ble band_ble vdd 1k
rload_gnss out_gnss 0 50
rload_ble out_ble 0 50

* tones at the centre and 25 MHz above, in series behind 50 ohm, set by alter below
vlow_gnss tone_low_gnss 0 dc 0 sin(0 1m 1.575e9 0)
vhigh_gnss tone_high_gnss tone_low_gnss dc 0 sin(0 1m 1.6e9 0)
rsource_gnss tone_high_gnss in_gnss 50
vlow_ble tone_low_ble 0 dc 0 sin(0 1m 2.45e9 0)
vhigh_ble tone_high_ble tone_low_ble dc 0 sin(0 1m 2.475e9 0)
rsource_ble tone_high_ble in_ble 50

.control
set num_threads=1
save v(out_gnss) v(out_ble)

* The 40 ns window from 10 ns holds whole cycles of both tones and of both third-order
* products in each band (63, 64, 62 and 65 cycles at GNSS, 98, 99, 97 and 100 at BLE). A
* 25 MHz spacing keeps the run short, and the products then sit 25 MHz outside the tones,
* where the tank is within about 0.3 dB of its centre.

* -50 dBm available a tone, 2.0000 mV peak EMF
alter @vlow_gnss[sin] = [ 0 0.002 1.575e9 0 ]
alter @vhigh_gnss[sin] = [ 0 0.002 1.6e9 0 ]
alter @vlow_ble[sin] = [ 0 0.002 2.45e9 0 ]
alter @vhigh_ble[sin] = [ 0 0.002 2.475e9 0 ]
tran 1p 50n 0 10p
let wave = 6.283185307179586 * 1.575e+09 * time
let in_phase = v(out_gnss) * sin(wave)
let quadrature = v(out_gnss) * cos(wave)
meas tran sum_i integ in_phase from=10n to=50n
meas tran sum_q integ quadrature from=10n to=50n
let fund_gnss_1_dbm = 10 * log10((2 * sqrt(sum_i^2 + sum_q^2) / 40n)^2 / 100 / 1e-3)
let wave = 6.283185307179586 * 1.55e+09 * time
let in_phase = v(out_gnss) * sin(wave)
let quadrature = v(out_gnss) * cos(wave)
meas tran sum_i integ in_phase from=10n to=50n
meas tran sum_q integ quadrature from=10n to=50n
let low_gnss_1_dbm = 10 * log10((2 * sqrt(sum_i^2 + sum_q^2) / 40n)^2 / 100 / 1e-3)
let wave = 6.283185307179586 * 1.625e+09 * time
let in_phase = v(out_gnss) * sin(wave)
let quadrature = v(out_gnss) * cos(wave)
meas tran sum_i integ in_phase from=10n to=50n
meas tran sum_q integ quadrature from=10n to=50n
let high_gnss_1_dbm = 10 * log10((2 * sqrt(sum_i^2 + sum_q^2) / 40n)^2 / 100 / 1e-3)
let third_gnss_1_dbm = (low_gnss_1_dbm + high_gnss_1_dbm) / 2
let iip3_gnss_1_dbm = -50 + (fund_gnss_1_dbm - third_gnss_1_dbm) / 2
print fund_gnss_1_dbm third_gnss_1_dbm iip3_gnss_1_dbm
set iip3_gnss_1 = "$&iip3_gnss_1_dbm"
set third_gnss_1 = "$&third_gnss_1_dbm"
let wave = 6.283185307179586 * 2.45e+09 * time
let in_phase = v(out_ble) * sin(wave)
let quadrature = v(out_ble) * cos(wave)
meas tran sum_i integ in_phase from=10n to=50n
meas tran sum_q integ quadrature from=10n to=50n
let fund_ble_1_dbm = 10 * log10((2 * sqrt(sum_i^2 + sum_q^2) / 40n)^2 / 100 / 1e-3)
let wave = 6.283185307179586 * 2.425e+09 * time
let in_phase = v(out_ble) * sin(wave)
let quadrature = v(out_ble) * cos(wave)
meas tran sum_i integ in_phase from=10n to=50n
meas tran sum_q integ quadrature from=10n to=50n
let low_ble_1_dbm = 10 * log10((2 * sqrt(sum_i^2 + sum_q^2) / 40n)^2 / 100 / 1e-3)
let wave = 6.283185307179586 * 2.5e+09 * time
let in_phase = v(out_ble) * sin(wave)
let quadrature = v(out_ble) * cos(wave)
meas tran sum_i integ in_phase from=10n to=50n
meas tran sum_q integ quadrature from=10n to=50n
let high_ble_1_dbm = 10 * log10((2 * sqrt(sum_i^2 + sum_q^2) / 40n)^2 / 100 / 1e-3)
let third_ble_1_dbm = (low_ble_1_dbm + high_ble_1_dbm) / 2
let iip3_ble_1_dbm = -50 + (fund_ble_1_dbm - third_ble_1_dbm) / 2
print fund_ble_1_dbm third_ble_1_dbm iip3_ble_1_dbm
set iip3_ble_1 = "$&iip3_ble_1_dbm"
set third_ble_1 = "$&third_ble_1_dbm"

* -45 dBm available a tone, 3.5566 mV peak EMF
alter @vlow_gnss[sin] = [ 0 0.003556559 1.575e9 0 ]
alter @vhigh_gnss[sin] = [ 0 0.003556559 1.6e9 0 ]
alter @vlow_ble[sin] = [ 0 0.003556559 2.45e9 0 ]
alter @vhigh_ble[sin] = [ 0 0.003556559 2.475e9 0 ]
tran 1p 50n 0 10p
let wave = 6.283185307179586 * 1.575e+09 * time
let in_phase = v(out_gnss) * sin(wave)
let quadrature = v(out_gnss) * cos(wave)
meas tran sum_i integ in_phase from=10n to=50n
meas tran sum_q integ quadrature from=10n to=50n
let fund_gnss_2_dbm = 10 * log10((2 * sqrt(sum_i^2 + sum_q^2) / 40n)^2 / 100 / 1e-3)
let wave = 6.283185307179586 * 1.55e+09 * time
let in_phase = v(out_gnss) * sin(wave)
let quadrature = v(out_gnss) * cos(wave)
meas tran sum_i integ in_phase from=10n to=50n
meas tran sum_q integ quadrature from=10n to=50n
let low_gnss_2_dbm = 10 * log10((2 * sqrt(sum_i^2 + sum_q^2) / 40n)^2 / 100 / 1e-3)
let wave = 6.283185307179586 * 1.625e+09 * time
let in_phase = v(out_gnss) * sin(wave)
let quadrature = v(out_gnss) * cos(wave)
meas tran sum_i integ in_phase from=10n to=50n
meas tran sum_q integ quadrature from=10n to=50n
let high_gnss_2_dbm = 10 * log10((2 * sqrt(sum_i^2 + sum_q^2) / 40n)^2 / 100 / 1e-3)
let third_gnss_2_dbm = (low_gnss_2_dbm + high_gnss_2_dbm) / 2
let iip3_gnss_2_dbm = -45 + (fund_gnss_2_dbm - third_gnss_2_dbm) / 2
print fund_gnss_2_dbm third_gnss_2_dbm iip3_gnss_2_dbm
set iip3_gnss_2 = "$&iip3_gnss_2_dbm"
set third_gnss_2 = "$&third_gnss_2_dbm"
let wave = 6.283185307179586 * 2.45e+09 * time
let in_phase = v(out_ble) * sin(wave)
let quadrature = v(out_ble) * cos(wave)
meas tran sum_i integ in_phase from=10n to=50n
meas tran sum_q integ quadrature from=10n to=50n
let fund_ble_2_dbm = 10 * log10((2 * sqrt(sum_i^2 + sum_q^2) / 40n)^2 / 100 / 1e-3)
let wave = 6.283185307179586 * 2.425e+09 * time
let in_phase = v(out_ble) * sin(wave)
let quadrature = v(out_ble) * cos(wave)
meas tran sum_i integ in_phase from=10n to=50n
meas tran sum_q integ quadrature from=10n to=50n
let low_ble_2_dbm = 10 * log10((2 * sqrt(sum_i^2 + sum_q^2) / 40n)^2 / 100 / 1e-3)
let wave = 6.283185307179586 * 2.5e+09 * time
let in_phase = v(out_ble) * sin(wave)
let quadrature = v(out_ble) * cos(wave)
meas tran sum_i integ in_phase from=10n to=50n
meas tran sum_q integ quadrature from=10n to=50n
let high_ble_2_dbm = 10 * log10((2 * sqrt(sum_i^2 + sum_q^2) / 40n)^2 / 100 / 1e-3)
let third_ble_2_dbm = (low_ble_2_dbm + high_ble_2_dbm) / 2
let iip3_ble_2_dbm = -45 + (fund_ble_2_dbm - third_ble_2_dbm) / 2
print fund_ble_2_dbm third_ble_2_dbm iip3_ble_2_dbm
set iip3_ble_2 = "$&iip3_ble_2_dbm"
set third_ble_2 = "$&third_ble_2_dbm"

* intercept from the lower point, and the products' slope between the two
let iip3_gnss_dbm = $iip3_gnss_1
let iip3_ble_dbm = $iip3_ble_1
let im3_slope_gnss = ($third_gnss_2 - $third_gnss_1) / 5
let im3_slope_ble = ($third_ble_2 - $third_ble_1) / 5
print iip3_gnss_dbm iip3_ble_dbm im3_slope_gnss im3_slope_ble
.endc
.end
