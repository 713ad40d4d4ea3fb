Switched banks, bias of every stack node after a supply ramp from 0 V

.control
set num_threads=1
save v(vdd) v(xin_on.drain) v(xin_on.middle) v(xin_on.source) v(xin_on.gate_upper) v(xin_on.gate_lower)
+ v(pwell1)
+ v(xin_off.drain) v(xin_off.middle) v(xin_off.source) v(xin_off.gate_upper) v(xin_off.gate_lower)
+ v(pwell2)
+ v(xload_on.drain) v(xload_on.middle) v(xload_on.source) v(xload_on.gate_upper) v(xload_on.gate_lower)
+ v(pwell3)
+ v(xload_off.drain) v(xload_off.middle) v(xload_off.source) v(xload_off.gate_upper) v(xload_off.gate_lower)
+ v(pwell4)
+ i(vvsd1) i(vvsd2) i(vvsd3) i(vvsd4) i(ven1) i(ven2) i(ven3) i(ven4)
tran 5n 4u 0 10n uic

* node voltages at the end of the run
meas tran in_on_drain_v find v(xin_on.drain) at=4u
meas tran in_on_middle_v find v(xin_on.middle) at=4u
meas tran in_on_source_v find v(xin_on.source) at=4u
meas tran in_on_gate_upper_v find v(xin_on.gate_upper) at=4u
meas tran in_on_gate_lower_v find v(xin_on.gate_lower) at=4u
meas tran in_on_pwell_v find v(pwell1) at=4u
meas tran in_off_drain_v find v(xin_off.drain) at=4u
meas tran in_off_middle_v find v(xin_off.middle) at=4u
meas tran in_off_source_v find v(xin_off.source) at=4u
meas tran in_off_gate_upper_v find v(xin_off.gate_upper) at=4u
meas tran in_off_gate_lower_v find v(xin_off.gate_lower) at=4u
meas tran in_off_pwell_v find v(pwell2) at=4u
meas tran load_on_drain_v find v(xload_on.drain) at=4u
meas tran load_on_middle_v find v(xload_on.middle) at=4u
meas tran load_on_source_v find v(xload_on.source) at=4u
meas tran load_on_gate_upper_v find v(xload_on.gate_upper) at=4u
meas tran load_on_gate_lower_v find v(xload_on.gate_lower) at=4u
meas tran load_on_pwell_v find v(pwell3) at=4u
meas tran load_off_drain_v find v(xload_off.drain) at=4u
meas tran load_off_middle_v find v(xload_off.middle) at=4u
meas tran load_off_source_v find v(xload_off.source) at=4u
meas tran load_off_gate_upper_v find v(xload_off.gate_upper) at=4u
meas tran load_off_gate_lower_v find v(xload_off.gate_lower) at=4u
meas tran load_off_pwell_v find v(pwell4) at=4u

* current drawn through the bias network
meas tran i_in_on_vsd find i(vvsd1) at=4u
meas tran i_in_off_vsd find i(vvsd2) at=4u
meas tran i_load_on_vsd find i(vvsd3) at=4u
meas tran i_load_off_vsd find i(vvsd4) at=4u
meas tran i_in_on_en find i(ven1) at=4u
meas tran i_in_off_en find i(ven2) at=4u
meas tran i_load_on_en find i(ven3) at=4u
meas tran i_load_off_en find i(ven4) at=4u

* Held-up nodes are the off stack at VDD/2 and the on gates at VDD. Every other node
* should sit at 0 V.
meas tran vdd_end find v(vdd) at=4u
let held_up = vector(10)
let held_up[0] = in_off_drain_v/(vdd_end/2)
let held_up[1] = in_off_middle_v/(vdd_end/2)
let held_up[2] = in_off_source_v/(vdd_end/2)
let held_up[3] = load_off_drain_v/(vdd_end/2)
let held_up[4] = load_off_middle_v/(vdd_end/2)
let held_up[5] = load_off_source_v/(vdd_end/2)
let held_up[6] = in_on_gate_upper_v/vdd_end
let held_up[7] = in_on_gate_lower_v/vdd_end
let held_up[8] = load_on_gate_upper_v/vdd_end
let held_up[9] = load_on_gate_lower_v/vdd_end
let held_min_frac = vecmin(held_up)
let low_nodes = vector(14)
let low_nodes[0] = in_on_drain_v
let low_nodes[1] = in_on_middle_v
let low_nodes[2] = in_on_source_v
let low_nodes[3] = in_on_pwell_v
let low_nodes[4] = in_off_gate_upper_v
let low_nodes[5] = in_off_gate_lower_v
let low_nodes[6] = in_off_pwell_v
let low_nodes[7] = load_on_drain_v
let low_nodes[8] = load_on_middle_v
let low_nodes[9] = load_on_source_v
let low_nodes[10] = load_on_pwell_v
let low_nodes[11] = load_off_gate_upper_v
let low_nodes[12] = load_off_gate_lower_v
let low_nodes[13] = load_off_pwell_v
let low_max_mv = 1e3*vecmax(abs(low_nodes))
let bias_currents = vector(8)
let bias_currents[0] = i_in_on_vsd
let bias_currents[1] = i_in_off_vsd
let bias_currents[2] = i_load_on_vsd
let bias_currents[3] = i_load_off_vsd
let bias_currents[4] = i_in_on_en
let bias_currents[5] = i_in_off_en
let bias_currents[6] = i_load_on_en
let bias_currents[7] = i_load_off_en
let bias_max_ua = 1e6*vecmax(abs(bias_currents))
print held_min_frac low_max_mv bias_max_ua

* time for the off stack to reach 0.9 of VDD/2 after the supply ramp
let in_share = v(xin_off.source)/(vdd_end/2)
let load_share = v(xload_off.source)/(vdd_end/2)
meas tran in_settle_s when in_share=0.9 rise=1
meas tran load_settle_s when load_share=0.9 rise=1
let in_settle_us = 1e6*in_settle_s
let load_settle_us = 1e6*load_settle_s
print in_settle_us load_settle_us
.endc

* 100 ns supply ramp, every node starts at 0 V
vsupply vdd 0 pwl 0 0 100n {vdd}

* The 0 V sources between band_ctrl and each bank only measure what the bank draws.

* input bank, GNSS and BLE
rband1 0 band1 1k
xctrl1 band1 en1c vsd1c vdd 0 band_ctrl
ven1 en1c en1 0
vvsd1 vsd1c vsd1 0
xin_on top1 0 en1 vsd1 vdd 0 pwell1 deep1 bank_in
rport1 top1 0 50

rband2 vdd band2 1k
xctrl2 band2 en2c vsd2c vdd 0 band_ctrl
ven2 en2c en2 0
vvsd2 vsd2c vsd2 0
xin_off top2 0 en2 vsd2 vdd 0 pwell2 deep2 bank_in
rport2 top2 0 50

* load bank, GNSS and BLE
rband3 0 band3 1k
xctrl3 band3 en3c vsd3c vdd 0 band_ctrl
ven3 en3c en3 0
vvsd3 vsd3c vsd3 0
xload_on top3 0 en3 vsd3 vdd 0 pwell3 deep3 bank_load
rport3 top3 0 50

rband4 vdd band4 1k
xctrl4 band4 en4c vsd4c vdd 0 band_ctrl
ven4 en4c en4 0
vvsd4 vsd4c vsd4 0
xload_off top4 0 en4 vsd4 vdd 0 pwell4 deep4 bank_load
rport4 top4 0 50

.end
