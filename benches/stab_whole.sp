Rollett K and in-band S21 from RFIN to RFOUT in both bands, over the pin inductance
.include ../top/lna_top.spice
.include ../top/package.spice

vdd vdd 0 {vdd}
xgnss in_gnss pin_gnss band_gnss vdd_gnss vss_gnss 0 lna_top
xpackage_gnss vdd_gnss vss_gnss pin_gnss vdd out_gnss 0 package
xble in_ble pin_ble band_ble vdd_ble vss_ble 0 lna_top
xpackage_ble vdd_ble vss_ble pin_ble vdd out_ble 0 package
vport1 in_gnss 0 dc 0 ac 1 portnum 1 z0 50
vport2 out_gnss 0 dc 0 ac 1 portnum 2 z0 50
vport3 in_ble 0 dc 0 ac 1 portnum 3 z0 50
vport4 out_ble 0 dc 0 ac 1 portnum 4 z0 50

* band pins through 1 kohm
vband_gnss band_pin_gnss 0 0
rband_gnss band_pin_gnss band_gnss 1k
vband_ble band_pin_ble 0 {vdd}
rband_ble band_pin_ble band_ble 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let s21_least_gnss_db = 1000
let s21_least_ble_db = 1000

* same sweep as the stab bench
foreach pin 0 25 50 100 200 300 500 1000 1500
  let henry = $pin * 1e-12 + 1e-18
  foreach copy gnss ble
    alter @l.xpackage_{$copy}.lvdd[inductance] = $&henry
    alter @l.xpackage_{$copy}.lvss[inductance] = $&henry
    alter @l.xpackage_{$copy}.lrfout[inductance] = $&henry
  end
  sp dec 100 0.1e9 10e9 0

  * least gain at each centre over the sweep
  let s21_gnss = db(s_2_1)
  let s21_ble = db(s_4_3)
  meas sp s21_gnss_now find s21_gnss at=1.575e9
  meas sp s21_ble_now find s21_ble at=2.45e9
  let s21_least_gnss_db = min(s21_least_gnss_db, s21_gnss_now)
  let s21_least_ble_db = min(s21_least_ble_db, s21_ble_now)

  wrdata gnss_{$pin}ph.dat s_1_1 s_2_1 s_1_2 s_2_2
  let s_1_1 = s_3_3
  let s_2_1 = s_4_3
  let s_1_2 = s_3_4
  let s_2_2 = s_4_4
  wrdata ble_{$pin}ph.dat s_1_1 s_2_1 s_1_2 s_2_2
end
print s21_least_gnss_db s21_least_ble_db
.endc
.end
