Switched banks alone, one-port S11 in both modes
* The four ports share only the ideal supply and ground, so each S_ii is the one-port S11
* of its own bank. Each is copied into a plot of its own as s_1_1 before it is written.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

sp lin 41 1.5e9 2.5e9
set spplot = $curplot

* on-state capacitance and series resistance at 1.575 GHz
let omega = 2*pi*frequency
let z_in_on = 50*(1+s_1_1)/(1-s_1_1)
let z_load_on = 50*(1+s_3_3)/(1-s_3_3)
let c_in_on_pf = -1e12/(omega*imag(z_in_on))
let c_load_on_pf = -1e12/(omega*imag(z_load_on))
let r_in_on = real(z_in_on)
let r_load_on = real(z_load_on)
meas sp c_in_gnss_pf find c_in_on_pf at=1.575e9
meas sp c_load_gnss_pf find c_load_on_pf at=1.575e9
meas sp ron_in_ohm find r_in_on at=1.575e9
meas sp ron_load_ohm find r_load_on at=1.575e9

* S11 tables for the ratio script
wrdata bank_in_on.dat s_1_1

setplot new
let frequency = {$spplot}.frequency
let s_1_1 = {$spplot}.s_2_2
setscale frequency
wrdata bank_in_off.dat s_1_1

setplot new
let frequency = {$spplot}.frequency
let s_1_1 = {$spplot}.s_3_3
setscale frequency
wrdata bank_load_on.dat s_1_1

setplot new
let frequency = {$spplot}.frequency
let s_1_1 = {$spplot}.s_4_4
setscale frequency
wrdata bank_load_off.dat s_1_1

* off-state share of each device's own drain-source swing on its gate
ac lin 1 2.45e9 2.45e9
let k_in = mag((v(xin_off.gate_upper) - v(xin_off.middle))/(v(xin_off.drain) - v(xin_off.middle)))
let k_load = mag((v(xload_off.gate_upper) - v(xload_off.middle))
+ /(v(xload_off.drain) - v(xload_off.middle)))
let k_in_lower = mag((v(xin_off.gate_lower) - v(xin_off.source))
+ /(v(xin_off.middle) - v(xin_off.source)))
let k_load_lower = mag((v(xload_off.gate_lower) - v(xload_off.source))
+ /(v(xload_off.middle) - v(xload_off.source)))
print k_in k_load k_in_lower k_load_lower

* bootstrap MIMs as drawn (5.5 and 8 um square at 2 fF/um2), nominal
let cf_in_ff = 2 * 5.5 * 5.5
let cf_load_ff = 2 * 8 * 8
print cf_in_ff cf_load_ff
.endc

vsupply vdd 0 {vdd}
vgnss gnss 0 0
vble ble 0 {vdd}

* input bank, GNSS and BLE
rband1 gnss band1 1k
xctrl1 band1 en1 vsd1 vdd 0 band_ctrl
xin_on top1 0 en1 vsd1 vdd 0 pwell1 deep1 bank_in
vport1 top1 0 dc 0 ac 1 portnum 1 z0 50

rband2 ble band2 1k
xctrl2 band2 en2 vsd2 vdd 0 band_ctrl
xin_off top2 0 en2 vsd2 vdd 0 pwell2 deep2 bank_in
vport2 top2 0 dc 0 ac 1 portnum 2 z0 50

* load bank, GNSS and BLE
rband3 gnss band3 1k
xctrl3 band3 en3 vsd3 vdd 0 band_ctrl
xload_on top3 0 en3 vsd3 vdd 0 pwell3 deep3 bank_load
vport3 top3 0 dc 0 ac 1 portnum 3 z0 50

rband4 ble band4 1k
xctrl4 band4 en4 vsd4 vdd 0 band_ctrl
xload_off top4 0 en4 vsd4 vdd 0 pwell4 deep4 bank_load
vport4 top4 0 dc 0 ac 1 portnum 4 z0 50

.end
