Rollett K of the core two-port in both bands
.include ../top/lna_top.spice
.include ../top/package.spice

* one copy per band, port 2 on the drain through the fixture's DC block
vdd vdd 0 {vdd}
xgnss in_gnss out_gnss band_gnss vdd 0 lna_top
xble in_ble out_ble band_ble vdd 0 lna_top
vband_gnss pin_gnss 0 0
rband_gnss pin_gnss band_gnss 1k
vband_ble pin_ble 0 {vdd}
rband_ble pin_ble band_ble 1k
rload_gnss out_gnss 0 50
rload_ble out_ble 0 50
cblock_gnss xgnss.d drain_gnss 100p
cblock_ble xble.d drain_ble 100p
vport1 in_gnss 0 dc 0 ac 1 portnum 1 z0 50
vport2 drain_gnss 0 dc 0 ac 1 portnum 2 z0 50
vport3 in_ble 0 dc 0 ac 1 portnum 3 z0 50
vport4 drain_ble 0 dc 0 ac 1 portnum 4 z0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp dec 100 0.1e9 10e9 0
wrdata stab_gnss.dat s_1_1 s_2_1 s_1_2 s_2_2

* the BLE copy is written under the names that the post script reads
let s_1_1 = s_3_3
let s_2_1 = s_4_3
let s_1_2 = s_3_4
let s_2_2 = s_4_4
wrdata stab_ble.dat s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
