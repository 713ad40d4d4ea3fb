Start-up of the bias and core from supply ramps of 100 ns, 10 us and 1 ms
.include ../top/lna_top.spice
.include ../top/package.spice

* one copy a ramp, each on its own supply
vfast vdd_fast 0 pwl(0 0 100n {vdd})
vmid vdd_mid 0 pwl(0 0 10u {vdd})
vslow vdd_slow 0 pwl(0 0 1m {vdd})
xfast rfin_fast pin_fast band_fast chip_vdd_fast chip_vss_fast 0 lna_top
xpackage_fast chip_vdd_fast chip_vss_fast pin_fast vdd_fast rfout_fast 0 package
xmid rfin_mid pin_mid band_mid chip_vdd_mid chip_vss_mid 0 lna_top
xpackage_mid chip_vdd_mid chip_vss_mid pin_mid vdd_mid rfout_mid 0 package
xslow rfin_slow pin_slow band_slow chip_vdd_slow chip_vss_slow 0 lna_top
xpackage_slow chip_vdd_slow chip_vss_slow pin_slow vdd_slow rfout_slow 0 package
rband_fast band_fast 0 1k
rband_mid band_mid 0 1k
rband_slow band_slow 0 1k
rsource_fast rfin_fast 0 50
rsource_mid rfin_mid 0 50
rsource_slow rfin_slow 0 50
rload_fast rfout_fast 0 50
rload_mid rfout_mid 0 50
rload_slow rfout_slow 0 50

.control
set num_threads=1
save l.xfast.xls.lcoil#branch l.xmid.xls.lcoil#branch l.xslow.xls.lcoil#branch
* every node starts at 0 V
* A 20 us largest step reads the same core currents as 4 us at tt and ss_hot in under three
* quarters of the CPU, and 4 us read the same as 1 us within 0.1 uA at tt, since the slow
* ramp moves the supply by only 38 mV a step.
tran 50n 1.04m 0 20u uic

* core current 40 us after each ramp ends, taken in the inductance of Ls (its shunt loss
* carries under 0.5 %)
let core_fast = 1000 * l.xfast.xls.lcoil#branch
let core_mid = 1000 * l.xmid.xls.lcoil#branch
let core_slow = 1000 * l.xslow.xls.lcoil#branch
meas tran core_fast_ma find core_fast at=40.1u
meas tran core_mid_ma find core_mid at=50u
meas tran core_slow_ma find core_slow at=1.04m
let core_ma = min(core_fast_ma, min(core_mid_ma, core_slow_ma))
print core_ma
.endc
.end
