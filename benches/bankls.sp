Input bank in BLE mode under 0 dBm at 2.45 GHz, capacitance shift and device stress
.include ../top/lna_top.spice
.include ../top/package.spice

* Two copies in BLE mode, one driven with 0 dBm available and a reference with -20 dBm,
* so that both readings go through the same transient and the same Fourier sums. Each copy
* has its own band node, because through a shared one the large copy moved the reference.
vdd vdd 0 {vdd}
xlarge in_large pin_large band_large vdd_large vss_large 0 lna_top
xpackage_large vdd_large vss_large pin_large vdd out_large 0 package
xsmall in_small pin_small band_small vdd_small vss_small 0 lna_top
xpackage_small vdd_small vss_small pin_small vdd out_small 0 package
rband_large band_large vdd 1k
rband_small band_small vdd 1k
rload_large out_large 0 50
rload_small out_small 0 50

* 0 dBm available is 632.5 mV peak behind 50 ohm
vtone_large tone_large 0 dc 0 sin(0 632.456m 2.45e9 5n)
rsource_large tone_large in_large 50
vtone_small tone_small 0 dc 0 sin(0 63.2456m 2.45e9 5n)
rsource_small tone_small in_small 50

.control
set num_threads=1
save v(xlarge.g) v(xlarge.s)
+ v(xlarge.xbank_in.drain) v(xlarge.xbank_in.middle) v(xlarge.xbank_in.source)
+ v(xlarge.xbank_in.gate_upper) v(xlarge.xbank_in.gate_lower)
+ v(xlarge.xbank_load.drain) v(xlarge.xbank_load.middle) v(xlarge.xbank_load.source)
+ v(xlarge.xbank_load.gate_upper) v(xlarge.xbank_load.gate_lower)
+ v(xsmall.g) v(xsmall.s) v(xsmall.xbank_in.drain)

* The run starts from the operating point, where the banks already sit at their DC levels,
* so no supply ramp is needed. The tone starts at 5 ns, and periods 10 to 20 are read. They
* read 0.07 to 0.08 points less shift than periods 20 to 40 at tt and ff_cold in half the CPU,
* and periods 20 to 40 read the same shift at tt as a 4 us run with a supply ramp within
* 0.02 points. Steps of 20 ps read the same as 10 ps within 0.02 points.
let frequency = 2.45e9
let start = 5n + 10 / frequency
let stop = 5n + 20 / frequency
let finish = 5n + 20.5 / frequency
tran 10p $&finish 0 20p

* The bank current is the current of its top MIM, C (v(g) - v(drain)), so its capacitance
* is C Re((v(g) - v(drain)) / (v(g) - v(s))) at the fundamental, and C cancels in the shift.
let wave = 6.283185307 * frequency * (time - 5n)
let top_large = v(xlarge.g) - v(xlarge.xbank_in.drain)
let across_large = v(xlarge.g) - v(xlarge.s)
let top_small = v(xsmall.g) - v(xsmall.xbank_in.drain)
let across_small = v(xsmall.g) - v(xsmall.s)
let top_large_i = top_large * sin(wave)
let top_large_q = top_large * cos(wave)
let across_large_i = across_large * sin(wave)
let across_large_q = across_large * cos(wave)
let top_small_i = top_small * sin(wave)
let top_small_q = top_small * cos(wave)
let across_small_i = across_small * sin(wave)
let across_small_q = across_small * cos(wave)

meas tran sum_top_large_i integ top_large_i from=$&start to=$&stop
meas tran sum_top_large_q integ top_large_q from=$&start to=$&stop
meas tran sum_across_large_i integ across_large_i from=$&start to=$&stop
meas tran sum_across_large_q integ across_large_q from=$&start to=$&stop
meas tran sum_top_small_i integ top_small_i from=$&start to=$&stop
meas tran sum_top_small_q integ top_small_q from=$&start to=$&stop
meas tran sum_across_small_i integ across_small_i from=$&start to=$&stop
meas tran sum_across_small_q integ across_small_q from=$&start to=$&stop

let share_large = (sum_top_large_i * sum_across_large_i + sum_top_large_q * sum_across_large_q)
+ / (sum_across_large_i^2 + sum_across_large_q^2)
let share_small = (sum_top_small_i * sum_across_small_i + sum_top_small_q * sum_across_small_q)
+ / (sum_across_small_i^2 + sum_across_small_q^2)
let shift_pct = 100 * abs(share_large / share_small - 1)
let bank_swing_mv = 1000 * 2 * sqrt(sum_across_large_i^2 + sum_across_large_q^2) / (stop - start)
print shift_pct bank_swing_mv

* peak device voltages over the whole run
let in_upper_gs = v(xlarge.xbank_in.gate_upper) - v(xlarge.xbank_in.middle)
let in_upper_gd = v(xlarge.xbank_in.gate_upper) - v(xlarge.xbank_in.drain)
let in_upper_ds = v(xlarge.xbank_in.drain) - v(xlarge.xbank_in.middle)
let in_lower_gs = v(xlarge.xbank_in.gate_lower) - v(xlarge.xbank_in.source)
let in_lower_gd = v(xlarge.xbank_in.gate_lower) - v(xlarge.xbank_in.middle)
let in_lower_ds = v(xlarge.xbank_in.middle) - v(xlarge.xbank_in.source)
let load_upper_gs = v(xlarge.xbank_load.gate_upper) - v(xlarge.xbank_load.middle)
let load_upper_gd = v(xlarge.xbank_load.gate_upper) - v(xlarge.xbank_load.drain)
let load_upper_ds = v(xlarge.xbank_load.drain) - v(xlarge.xbank_load.middle)
let load_lower_gs = v(xlarge.xbank_load.gate_lower) - v(xlarge.xbank_load.source)
let load_lower_gd = v(xlarge.xbank_load.gate_lower) - v(xlarge.xbank_load.middle)
let load_lower_ds = v(xlarge.xbank_load.middle) - v(xlarge.xbank_load.source)
let in_upper_gs_abs = abs(in_upper_gs)
let in_upper_gd_abs = abs(in_upper_gd)
let in_upper_ds_abs = abs(in_upper_ds)
let in_lower_gs_abs = abs(in_lower_gs)
let in_lower_gd_abs = abs(in_lower_gd)
let in_lower_ds_abs = abs(in_lower_ds)
let load_upper_gs_abs = abs(load_upper_gs)
let load_upper_gd_abs = abs(load_upper_gd)
let load_upper_ds_abs = abs(load_upper_ds)
let load_lower_gs_abs = abs(load_lower_gs)
let load_lower_gd_abs = abs(load_lower_gd)
let load_lower_ds_abs = abs(load_lower_ds)
meas tran in_upper_gs_v max in_upper_gs_abs from=0 to=$&finish
meas tran in_upper_gd_v max in_upper_gd_abs from=0 to=$&finish
meas tran in_upper_ds_v max in_upper_ds_abs from=0 to=$&finish
meas tran in_lower_gs_v max in_lower_gs_abs from=0 to=$&finish
meas tran in_lower_gd_v max in_lower_gd_abs from=0 to=$&finish
meas tran in_lower_ds_v max in_lower_ds_abs from=0 to=$&finish
meas tran load_upper_gs_v max load_upper_gs_abs from=0 to=$&finish
meas tran load_upper_gd_v max load_upper_gd_abs from=0 to=$&finish
meas tran load_upper_ds_v max load_upper_ds_abs from=0 to=$&finish
meas tran load_lower_gs_v max load_lower_gs_abs from=0 to=$&finish
meas tran load_lower_gd_v max load_lower_gd_abs from=0 to=$&finish
meas tran load_lower_ds_v max load_lower_ds_abs from=0 to=$&finish

* worst of the bank devices, against the 1.95 V to which the 1.8 V models hold (the stress
* bench covers every device)
let bank_stress = vector(12)
let bank_stress[0] = in_upper_gs_v
let bank_stress[1] = in_upper_gd_v
let bank_stress[2] = in_upper_ds_v
let bank_stress[3] = in_lower_gs_v
let bank_stress[4] = in_lower_gd_v
let bank_stress[5] = in_lower_ds_v
let bank_stress[6] = load_upper_gs_v
let bank_stress[7] = load_upper_gd_v
let bank_stress[8] = load_upper_ds_v
let bank_stress[9] = load_lower_gs_v
let bank_stress[10] = load_lower_gd_v
let bank_stress[11] = load_lower_ds_v
let bank_stress_max_v = vecmax(bank_stress)
print bank_stress_max_v
.endc
.end
