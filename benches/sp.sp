S-parameters of the whole LNA in both bands
.include ../top/lna_top.spice
.include ../top/package.spice

* one copy of the LNA per band, each behind its own pins, ports 1 and 2 in GNSS, 3 and 4 in BLE
vdd vdd 0 {vdd}
xgnss in_gnss pin_gnss band_gnss vdd_gnss vss_gnss 0 lna_top
xpackage_gnss vdd_gnss vss_gnss pin_gnss vdd out_gnss 0 package
xble in_ble pin_ble band_ble vdd_ble vss_ble 0 lna_top
xpackage_ble vdd_ble vss_ble pin_ble vdd out_ble 0 package
vband_gnss band_pin_gnss 0 0
rband_gnss band_pin_gnss band_gnss 1k
vband_ble band_pin_ble 0 {vdd}
rband_ble band_pin_ble band_ble 1k
vport1 in_gnss 0 dc 0 ac 1 portnum 1 z0 50
vport2 out_gnss 0 dc 0 ac 1 portnum 2 z0 50
vport3 in_ble 0 dc 0 ac 1 portnum 3 z0 50
vport4 out_ble 0 dc 0 ac 1 portnum 4 z0 50

.control
set num_threads=1
* 5 MHz steps from 1.2 to 2.8 GHz put every band edge and centre on a point
sp lin 321 1.2e9 2.8e9 0

* gain at each centre
let s21_gnss = db(s_2_1)
let s21_ble = db(s_4_3)
meas sp s21_gnss_db find s21_gnss at=1.575e9
meas sp s21_ble_db find s21_ble at=2.45e9
meas sp s21_gnss_ble_db find s21_gnss at=2.45e9
meas sp s21_ble_gnss_db find s21_ble at=1.575e9
let rej_gnss_db = s21_gnss_db - s21_gnss_ble_db
let rej_ble_db = s21_ble_db - s21_ble_gnss_db
print rej_gnss_db rej_ble_db

* worst match across each band
let s11_gnss = db(s_1_1)
let s11_ble = db(s_3_3)
meas sp s11_gnss_db max s11_gnss from=1.565e9 to=1.585e9
meas sp s11_ble_db max s11_ble from=2.4e9 to=2.48e9

* worst output match across each band, for the datasheet
let s22_gnss = db(s_2_2)
let s22_ble = db(s_4_4)
meas sp s22_gnss_db max s22_gnss from=1.565e9 to=1.585e9
meas sp s22_ble_db max s22_ble from=2.4e9 to=2.48e9

* peak and tuned centre of each mode, the greatest S21 within its half of the sweep
let gain_gnss = real(s21_gnss)
let gain_ble = real(s21_ble)
let hertz = real(frequency)
let centre_gnss_ghz = 0
let centre_ble_ghz = 0
let peak_gnss_db = -1000
let peak_ble_db = -1000
let point = 0
while point < length(hertz)
  if hertz[point] ge 1.2e9 & hertz[point] le 2.0e9 & gain_gnss[point] gt peak_gnss_db
    let peak_gnss_db = gain_gnss[point]
    let centre_gnss_ghz = hertz[point] / 1e9
  end
  if hertz[point] ge 2.0e9 & hertz[point] le 3.0e9 & gain_ble[point] gt peak_ble_db
    let peak_ble_db = gain_ble[point]
    let centre_ble_ghz = hertz[point] / 1e9
  end
  let point = point + 1
end
print peak_gnss_db peak_ble_db centre_gnss_ghz centre_ble_ghz
.endc
.end
