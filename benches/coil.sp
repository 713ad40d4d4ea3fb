Quality factor of the lumped coil model
.include ../top/coil.spice

* 5 nH from port 1 to ground, port 2 on a plain 50 ohm load
xcoil port 0 coil l=5n
vport1 port 0 dc 0 ac 1 portnum 1 z0 50
vport2 dummy 0 dc 0 ac 1 portnum 2 z0 50
rdummy dummy 0 50

.control
set num_threads=1
sp lin 36 1.575e9 2.45e9 0
let z = 50 * (1 + s_1_1) / (1 - s_1_1)
let q = imag(z) / real(z)
meas sp coil_q_gnss find q at=1.575e9
meas sp coil_q_ble find q at=2.45e9
.endc
.end
