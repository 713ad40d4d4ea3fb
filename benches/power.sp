Idle supply power of the whole LNA in both bands
.include ../top/lna_top.spice
.include ../top/package.spice

* one copy per band, each on its own supply
vdd_gnss vdd_gnss 0 pwl(0 0 2u {vdd})
vdd_ble vdd_ble 0 pwl(0 0 2u {vdd})
xgnss in_gnss pin_gnss band_gnss chip_vdd_gnss chip_vss_gnss 0 lna_top
xpackage_gnss chip_vdd_gnss chip_vss_gnss pin_gnss vdd_gnss out_gnss 0 package
xble in_ble pin_ble band_ble chip_vdd_ble chip_vss_ble 0 lna_top
xpackage_ble chip_vdd_ble chip_vss_ble pin_ble vdd_ble out_ble 0 package
rband_gnss band_gnss 0 1k
rband_ble band_ble vdd_ble 1k
rsource_gnss in_gnss 0 50
rsource_ble in_ble 0 50
rload_gnss out_gnss 0 50
rload_ble out_ble 0 50

.control
set num_threads=1
tran 10n 10u 0 10n uic

* average over the last microsecond, once settled
let supply_gnss = -i(vdd_gnss)
let supply_ble = -i(vdd_ble)
let power_gnss = v(vdd_gnss) * supply_gnss
let power_ble = v(vdd_ble) * supply_ble
meas tran supply_gnss_a avg supply_gnss from=9u to=10u
meas tran supply_ble_a avg supply_ble from=9u to=10u
meas tran power_gnss_w avg power_gnss from=9u to=10u
meas tran power_ble_w avg power_ble from=9u to=10u
let power_gnss_mw = 1000 * power_gnss_w
let power_ble_mw = 1000 * power_ble_w
let total_mw = max(power_gnss_mw, power_ble_mw)
let mode_difference_ua = 1e6 * abs(supply_gnss_a - supply_ble_a)
let supply_gnss_ma = 1000 * supply_gnss_a
let supply_ble_ma = 1000 * supply_ble_a
print power_gnss_mw power_ble_mw total_mw mode_difference_ua supply_gnss_ma supply_ble_ma
.endc
.end
