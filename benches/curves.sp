S-parameter and noise-figure sweeps of the whole LNA in both bands, for the datasheet plots
.include ../top/lna_top.spice
.include ../top/package.spice
.options sparse

* one copy of the LNA per band and analysis, each behind its own pins
vdd vdd 0 {vdd}
xgnss in_gnss pin_gnss band_gnss vdd_gnss vss_gnss 0 lna_top
xpackage_gnss vdd_gnss vss_gnss pin_gnss vdd out_gnss 0 package
xble in_ble pin_ble band_ble vdd_ble vss_ble 0 lna_top
xpackage_ble vdd_ble vss_ble pin_ble vdd out_ble 0 package
xnoise_gnss nin_gnss npin_gnss nband_gnss nvdd_gnss nvss_gnss 0 lna_top
xnpackage_gnss nvdd_gnss nvss_gnss npin_gnss vdd nout_gnss 0 package
xnoise_ble nin_ble npin_ble nband_ble nvdd_ble nvss_ble 0 lna_top
xnpackage_ble nvdd_ble nvss_ble npin_ble vdd nout_ble 0 package

* band pins, each through 1 kohm
vband_gnss band_pin_gnss 0 0
rband_gnss band_pin_gnss band_gnss 1k
rnband_gnss band_pin_gnss nband_gnss 1k
vband_ble band_pin_ble 0 {vdd}
rband_ble band_pin_ble band_ble 1k
rnband_ble band_pin_ble nband_ble 1k

* ports 1 and 2 in GNSS, 3 and 4 in BLE
vport1 in_gnss 0 dc 0 ac 1 portnum 1 z0 50
vport2 out_gnss 0 dc 0 ac 1 portnum 2 z0 50
vport3 in_ble 0 dc 0 ac 1 portnum 3 z0 50
vport4 out_ble 0 dc 0 ac 1 portnum 4 z0 50

* noiseless 50 ohm source and load of the noise copies
* The 290 K source noise is added in the control block, because an instance temp on a
* resistor does not set its noise temperature in this simulator mode.
vsource_gnss src_gnss 0 dc 0 ac 1
rsource_gnss src_gnss nin_gnss 50 noisy=0
rload_gnss nout_gnss 0 50 noisy=0
vsource_ble src_ble 0 dc 0 ac 1
rsource_ble src_ble nin_ble 50 noisy=0
rload_ble nout_ble 0 50 noisy=0

.control
set num_threads=1
set sqrnoise
set wr_singlescale
set wr_vecnames
option numdgt=7

* S-parameters, 1.0 to 3.2 GHz
sp lin 441 1e9 3.2e9 0
let s21_gnss_db = db(s_2_1)
let s11_gnss_db = db(s_1_1)
let s21_ble_db = db(s_4_3)
let s11_ble_db = db(s_3_3)
wrdata curves_sp.dat s21_gnss_db s11_gnss_db s21_ble_db s11_ble_db
meas sp curve_s21_gnss_db find s21_gnss_db at=1.575e9
meas sp curve_s21_ble_db find s21_ble_db at=2.45e9
let sp_points = length(frequency)
print sp_points

* noise figure, 1.2 to 3.0 GHz in 5 MHz steps
* F = 1 + input-referred noise of the LNA over 4 k 290 K 50 ohm. meas does not work on a
* noise plot, so the centres are read by index (point 75 is 1.575 GHz, point 250 2.45 GHz).
noise v(nout_gnss) vsource_gnss lin 361 1.2e9 3.0e9
setplot noise1
let nf_gnss_db = 10*log10(1 + inoise_spectrum / (4*1.380649e-23*290*50))
let curve_nf_gnss_db = nf_gnss_db[75]
let centre_gnss_ghz = real(frequency[75]) / 1e9
print curve_nf_gnss_db centre_gnss_ghz
noise v(nout_ble) vsource_ble lin 361 1.2e9 3.0e9
setplot noise3
let nf_ble_db = 10*log10(1 + inoise_spectrum / (4*1.380649e-23*290*50))
let curve_nf_ble_db = nf_ble_db[250]
let centre_ble_ghz = real(frequency[250]) / 1e9
print curve_nf_ble_db centre_ble_ghz
let nf_gnss_db = noise1.nf_gnss_db
wrdata curves_noise.dat nf_gnss_db nf_ble_db
let noise_points = length(frequency)
print noise_points

* S-parameters, 0.1 to 10 GHz, beside the model's wideband sweep
* It runs last because an sp run before them was seen to move the names of the noise plots.
sp dec 50 0.1e9 10e9 0
let s21_gnss_db = db(s_2_1)
let s11_gnss_db = db(s_1_1)
let s21_ble_db = db(s_4_3)
let s11_ble_db = db(s_3_3)
wrdata curves_wide.dat s21_gnss_db s11_gnss_db s21_ble_db s11_ble_db
meas sp wide_s21_gnss_100mhz_db find s21_gnss_db at=0.1e9
meas sp wide_s21_ble_100mhz_db find s21_ble_db at=0.1e9
meas sp wide_s21_gnss_10ghz_db find s21_gnss_db at=10e9
meas sp wide_s21_ble_10ghz_db find s21_ble_db at=10e9
.endc
.end
