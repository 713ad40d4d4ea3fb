Core mirror ratio and drain voltages after a supply ramp
.include ../top/coil.spice

* The bias feeds the core through a sense source, so the reference current is read without
* naming a device, which an extracted core would not keep. The drain returns straight to
* vdd, as Ld does at DC, through a second sense source that reads the current of M1.
vsupply vdd 0 pwl(0 0 2u {vdd})
xbias icore_bias ibuf vdd 0 bias
vsense_reference icore_bias icore 0
xcore in g s d icore vdd lna_core
vsense_drain vdd d 0
xls s 0 coil l=0.75n
rsource in 0 50
xbuffer d out ibuf vdd vdd 0 buffer
rload out 0 50

.control
set num_threads=1
save i(vsense_reference) i(vsense_drain) v(xcore.dm) v(xcore.x) v(xcore.stack) v(d) v(s)
tran 20n 10u 0 20n uic

* M1 against 42 unit fingers of Mref, once settled
meas tran m1_a find i(vsense_drain) at=10u
meas tran mref_a find i(vsense_reference) at=10u
meas tran vds_m1 find v(xcore.dm) at=10u
meas tran vds_mref find v(xcore.x) at=10u

* headroom of both cascodes
meas tran stack_v find v(xcore.stack) at=10u
meas tran drain_v find v(d) at=10u
let vds_m2 = stack_v - vds_m1
let vds_m3 = drain_v - stack_v
print vds_m2 vds_m3

let ratio_error_pct = 100 * (m1_a / (42 * mref_a) - 1)
let m1_ma = 1000 * m1_a
let mref_ua = 1e6 * mref_a
print m1_ma mref_ua ratio_error_pct
.endc
.end
