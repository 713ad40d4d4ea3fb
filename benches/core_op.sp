Core mirror ratio and drain voltages in both bands
.include ../top/lna_top.spice
.include ../top/package.spice

vdd vdd 0 pwl(0 0 2u {vdd})
xgnss in_gnss pin_gnss band_gnss vdd_gnss vss_gnss 0 lna_top
xpackage_gnss vdd_gnss vss_gnss pin_gnss vdd out_gnss 0 package
xble in_ble pin_ble band_ble vdd_ble vss_ble 0 lna_top
xpackage_ble vdd_ble vss_ble pin_ble vdd out_ble 0 package
rband_gnss band_gnss 0 1k
rband_ble band_ble vdd 1k
rsource_gnss in_gnss 0 50
rsource_ble in_ble 0 50
rload_gnss out_gnss 0 50
rload_ble out_ble 0 50

.save @m.xgnss.xcore.xm1.msky130_fd_pr__nfet_01v8[id] @m.xgnss.xcore.xmref.msky130_fd_pr__nfet_01v8[id]
.save @m.xble.xcore.xm1.msky130_fd_pr__nfet_01v8[id] @m.xble.xcore.xmref.msky130_fd_pr__nfet_01v8[id]
.save xgnss.xcore.dm xgnss.xcore.x xgnss.s xble.xcore.dm xble.xcore.x xble.s

.control
set num_threads=1
tran 20n 10u 0 20n uic

* M1 against 30 unit fingers of Mref, once settled (the source of M1 sits within 2 mV of 0 V)
meas tran m1_gnss_a find @m.xgnss.xcore.xm1.msky130_fd_pr__nfet_01v8[id] at=10u
meas tran mref_gnss_a find @m.xgnss.xcore.xmref.msky130_fd_pr__nfet_01v8[id] at=10u
meas tran m1_ble_a find @m.xble.xcore.xm1.msky130_fd_pr__nfet_01v8[id] at=10u
meas tran mref_ble_a find @m.xble.xcore.xmref.msky130_fd_pr__nfet_01v8[id] at=10u
meas tran vds_m1_gnss find v(xgnss.xcore.dm) at=10u
meas tran vds_mref_gnss find v(xgnss.xcore.x) at=10u
meas tran vds_m1_ble find v(xble.xcore.dm) at=10u
meas tran vds_mref_ble find v(xble.xcore.x) at=10u
let ratio_error_gnss_pct = 100 * (m1_gnss_a / (30 * mref_gnss_a) - 1)
let ratio_error_ble_pct = 100 * (m1_ble_a / (30 * mref_ble_a) - 1)
let m1_gnss_ma = 1000 * m1_gnss_a
let m1_ble_ma = 1000 * m1_ble_a
let mref_gnss_ua = 1e6 * mref_gnss_a
let mref_ble_ua = 1e6 * mref_ble_a
print m1_gnss_ma mref_gnss_ua ratio_error_gnss_pct m1_ble_ma mref_ble_ua ratio_error_ble_pct
.endc
.end
