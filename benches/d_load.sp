Capacitance that each block puts on the tank node d at 2.45 GHz, one port a block
.include ../top/lna_top.spice

* Each block sits on its own copy of d, fed from vdd through an ideal bias tee of the
* fixture (1 mH and 100 pF), so that every port reads its block alone at its own bias.
vdd vdd 0 {vdd}

* core at its d port, its bias and input network in place, the input at 50 ohm
xbias_core icore ibuf_core vdd 0 bias
xcore in g 0 d_core icore vdd lna_core
xlg source in coil l=7.6n
rsource source 0 50
xsink_core ibuf_core 0 core_load
lfeed_core vdd d_core 1m
cblock_core d_core port_core 100p
vport1 port_core 0 dc 0 ac 1 portnum 1 z0 50

* buffer in GNSS mode (en at VDD) and in BLE mode (en at 0 V), each with its own bias
xbias_gnss icore_gnss ibuf_gnss vdd 0 bias
xsink_gnss icore_gnss 0 core_load
xbuffer_gnss d_gnss out_gnss ibuf_gnss en_gnss vdd 0 buffer
ven_gnss en_gnss 0 {vdd}
rload_gnss out_gnss 0 50
lfeed_gnss vdd d_gnss 1m
cblock_gnss d_gnss port_gnss 100p
vport2 port_gnss 0 dc 0 ac 1 portnum 2 z0 50

xbias_ble icore_ble ibuf_ble vdd 0 bias
xsink_ble icore_ble 0 core_load
xbuffer_ble d_ble out_ble ibuf_ble en_ble vdd 0 buffer
ven_ble en_ble 0 0
rload_ble out_ble 0 50
lfeed_ble vdd d_ble 1m
cblock_ble d_ble port_ble 100p
vport3 port_ble 0 dc 0 ac 1 portnum 3 z0 50

* load bank off (BLE mode), driven by band_ctrl
xctrl band en vsd vdd 0 band_ctrl
vband band 0 {vdd}
xbank d_bank vdd en vsd vdd 0 pwell deep bank_load
lfeed_bank vdd d_bank 1m
cblock_bank d_bank port_bank 100p
vport4 port_bank 0 dc 0 ac 1 portnum 4 z0 50

* The bias outputs that no block here takes need a sink near their usual voltage.
.subckt core_load icore vss
xmload icore icore vss vss sky130_fd_pr__nfet_01v8 w=5.75 l=0.15 nf=5 ad=1.139 as=1.139 pd=8.88 ps=8.88
.ends core_load

.control
set num_threads=1
sp lin 3 2.4e9 2.5e9 0

* C = Im(Y) / omega with Y from each port's reflection
let omega = 2 * 3.141592653589793 * real(frequency)
let y_core = (1 - s_1_1) / (1 + s_1_1) / 50
let y_gnss = (1 - s_2_2) / (1 + s_2_2) / 50
let y_ble = (1 - s_3_3) / (1 + s_3_3) / 50
let y_bank = (1 - s_4_4) / (1 + s_4_4) / 50
let c_core = 1e15 * imag(y_core) / omega
let c_buffer_gnss = 1e15 * imag(y_gnss) / omega
let c_buffer_ble = 1e15 * imag(y_ble) / omega
let c_bank_load_off = 1e15 * imag(y_bank) / omega
let g_buffer_ble = 1e6 * real(y_ble)
let g_buffer_gnss = 1e6 * real(y_gnss)
meas sp c_core_ff find c_core at=2.45e9
meas sp c_buffer_gnss_ff find c_buffer_gnss at=2.45e9
meas sp c_buffer_ble_ff find c_buffer_ble at=2.45e9
meas sp c_bank_load_off_ff find c_bank_load_off at=2.45e9
meas sp g_buffer_gnss_us find g_buffer_gnss at=2.45e9
meas sp g_buffer_ble_us find g_buffer_ble at=2.45e9
.endc
.end
