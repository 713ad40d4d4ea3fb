Start-up of the bias and core from a supply ramp
.include ../top/lna_top.spice
.include ../top/package.spice

vdd vdd 0 pwl(0 0 10u {vdd})
xlna rfin pin band chip_vdd chip_vss 0 lna_top
xpackage chip_vdd chip_vss pin vdd rfout 0 package
rband band 0 1k
rsource rfin 0 50
rload rfout 0 50

.control
set num_threads=1
* every node starts at 0 V
tran 50n 50u 0 50n uic

* core current, taken in the inductance of Ls (its shunt loss carries under 0.5 %)
let core = 1000 * l.xlna.xls.lcoil#branch
meas tran core_ma find core at=50u
meas tran core_ma_20us find core at=20u
.endc
.end
