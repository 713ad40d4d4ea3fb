Rollett K of the core two-port in both bands, over the pin inductance of the package
.include ../top/lna_top.spice
.include ../top/package.spice

* RFIN to the drain through the fixture's DC block, buffer into 50 ohm
vdd vdd 0 {vdd}
xgnss in_gnss pin_gnss band_gnss vdd_gnss vss_gnss 0 lna_top
xpackage_gnss vdd_gnss vss_gnss pin_gnss vdd out_gnss 0 package
xble in_ble pin_ble band_ble vdd_ble vss_ble 0 lna_top
xpackage_ble vdd_ble vss_ble pin_ble vdd out_ble 0 package
rload_gnss out_gnss 0 50
rload_ble out_ble 0 50
cblock_gnss xgnss.d drain_gnss 100p
cblock_ble xble.d drain_ble 100p
vport1 in_gnss 0 dc 0 ac 1 portnum 1 z0 50
vport2 drain_gnss 0 dc 0 ac 1 portnum 2 z0 50
vport3 in_ble 0 dc 0 ac 1 portnum 3 z0 50
vport4 drain_ble 0 dc 0 ac 1 portnum 4 z0 50

* band pins through 1 kohm
vband_gnss band_pin_gnss 0 0
rband_gnss band_pin_gnss band_gnss 1k
vband_ble band_pin_ble 0 {vdd}
rband_ble band_pin_ble band_ble 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The inductors are altered in place, because a reset would read the device models again
* at every step. The post script is given the same list of inductances in pH.
foreach pin 0 25 50 100 200 300 500 1000 1500
  let henry = $pin * 1e-12 + 1e-18
  foreach copy gnss ble
    alter @l.xpackage_{$copy}.lvdd[inductance] = $&henry
    alter @l.xpackage_{$copy}.lvss[inductance] = $&henry
    alter @l.xpackage_{$copy}.lrfout[inductance] = $&henry
  end
  sp dec 100 0.1e9 10e9 0
  wrdata gnss_{$pin}ph.dat s_1_1 s_2_1 s_1_2 s_2_2
  let s_1_1 = s_3_3
  let s_2_1 = s_4_3
  let s_1_2 = s_3_4
  let s_2_2 = s_4_4
  wrdata ble_{$pin}ph.dat s_1_1 s_2_1 s_1_2 s_2_2
end
.endc
.end
