Noise figure of the whole LNA in both bands
.include ../top/lna_top.spice
.include ../top/package.spice
.options sparse

* one copy of the LNA per band
vdd vdd 0 {vdd}
xgnss in_gnss pin_gnss band_gnss vdd_gnss vss_gnss 0 lna_top
xpackage_gnss vdd_gnss vss_gnss pin_gnss vdd out_gnss 0 package
xble in_ble pin_ble band_ble vdd_ble vss_ble 0 lna_top
xpackage_ble vdd_ble vss_ble pin_ble vdd out_ble 0 package
vband_gnss band_pin_gnss 0 0
rband_gnss band_pin_gnss band_gnss 1k
vband_ble band_pin_ble 0 {vdd}
rband_ble band_pin_ble band_ble 1k

* 50 ohm sources
* They are noiseless and their 290 K noise is added below, because an instance temp=16.85
* was seen to put the resistor at 317 K in this simulator mode.
vsource_gnss src_gnss 0 dc 0 ac 1
rsource_gnss src_gnss in_gnss 50 noisy=0
vsource_ble src_ble 0 dc 0 ac 1
rsource_ble src_ble in_ble 50 noisy=0

* The 50 ohm loads are noiseless because they stand for the next stage.
rload_gnss out_gnss 0 50 noisy=0
rload_ble out_ble 0 50 noisy=0

.control
set num_threads=1
set sqrnoise

* F = 1 + input-referred noise of the LNA over 4 k 290 K 50 ohm
noise v(out_gnss) vsource_gnss lin 1 1.575e9 1.575e9
let nf_gnss_db = 10*log10(1 + inoise_spectrum / (4*1.380649e-23*290*50))
print nf_gnss_db
noise v(out_ble) vsource_ble lin 1 2.45e9 2.45e9
let nf_ble_db = 10*log10(1 + inoise_spectrum / (4*1.380649e-23*290*50))
print nf_ble_db
.endc
.end
