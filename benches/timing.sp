Start-up and band-change time of the whole LNA
.include ../top/lna_top.spice
.include ../top/package.spice

* 100 ns supply ramp, every node starts at 0 V
vsupply vdd 0 pwl(0 0 100n {vdd})

* The first copy starts in GNSS and the second in BLE, and both swap bands at 4 us with a
* 1 ns edge, so each copy gives one start-up and one band change.
vband_gnss band_drive_gnss 0 pwl(0 0 4u 0 4.001u {vdd})
vband_ble band_drive_ble 0 pwl(0 0 100n {vdd} 4u {vdd} 4.001u 0)
rband_gnss band_drive_gnss band_gnss 1k
rband_ble band_drive_ble band_ble 1k

xgnss in_gnss pin_gnss band_gnss vdd_gnss vss_gnss 0 lna_top
xpackage_gnss vdd_gnss vss_gnss pin_gnss vdd out_gnss 0 package
xble in_ble pin_ble band_ble vdd_ble vss_ble 0 lna_top
xpackage_ble vdd_ble vss_ble pin_ble vdd out_ble 0 package
rsource_gnss in_gnss 0 50
rsource_ble in_ble 0 50
rload_gnss out_gnss 0 50
rload_ble out_ble 0 50

.control
set num_threads=1
save v(vdd) l.xgnss.xls.lcoil#branch l.xble.xls.lcoil#branch v(xgnss.g) v(xble.g)
+ v(xgnss.xbank_in.drain) v(xgnss.xbank_in.middle) v(xgnss.xbank_in.source)
+ v(xgnss.xbank_load.drain) v(xgnss.xbank_load.middle) v(xgnss.xbank_load.source)
+ v(xgnss.xbank_in.gate_upper) v(xgnss.xbank_in.gate_lower)
+ v(xgnss.xbank_load.gate_upper) v(xgnss.xbank_load.gate_lower)
+ v(xble.xbank_in.drain) v(xble.xbank_in.middle) v(xble.xbank_in.source)
+ v(xble.xbank_load.drain) v(xble.xbank_load.middle) v(xble.xbank_load.source)
+ v(xble.xbank_in.gate_upper) v(xble.xbank_in.gate_lower)
+ v(xble.xbank_load.gate_upper) v(xble.xbank_load.gate_lower)
* With the crossings interpolated below, 50 ns steps gave the same times as 20 ns within
* 2 ns.
tran 10n 8u 0 50n uic

* windows
* The start-up window ends at the band edge and the band-change window at the end of the
* run. In a 10 us run at ss_hot the core current was within 0.1 % of its final value 4 us
* after the ramp and 4 us after the edge.
let edge = 4e-6
let index = vector(length(time))
let before = time lt edge
let after = time ge edge
let edge_index = vecmax(before * index)
let last_index = length(time) - 1
let supply = v(vdd)[last_index]

* readiness
* The LNA is ready once the core current (the current in Ls) and g are within 10 % of
* their final values, every stack node of both banks within 10 % of VDD/2 of its own
* (VDD/2 off, 0 V on) and every bank gate within 10 % of VDD of its own. Final values are
* those just before the band edge and at the end of the run. Each deviation below is
* scaled to its tolerance, so the LNA is ready where every trace stays at or under 1.
* We judge the bias rather than the gain of a tone, because a tone needs steps of about
* 10 ps over the whole run, some hours of CPU on the extracted core.
let current = l.xgnss.xls.lcoil#branch
let final = current[edge_index] * before + current[last_index] * after
let core_gnss = abs(current - final) / (0.1 * abs(final))
let current = l.xble.xls.lcoil#branch
let final = current[edge_index] * before + current[last_index] * after
let core_ble = abs(current - final) / (0.1 * abs(final))

let voltage = v(xgnss.g)
let final = voltage[edge_index] * before + voltage[last_index] * after
let g_gnss = abs(voltage - final) / (0.1 * abs(final))
let voltage = v(xble.g)
let final = voltage[edge_index] * before + voltage[last_index] * after
let g_ble = abs(voltage - final) / (0.1 * abs(final))

let stack_gnss = 0 * time
foreach node xgnss.xbank_in.drain xgnss.xbank_in.middle xgnss.xbank_in.source xgnss.xbank_load.drain xgnss.xbank_load.middle xgnss.xbank_load.source
  let voltage = v($node)
  let final = voltage[edge_index] * before + voltage[last_index] * after
  let stack_gnss = max(stack_gnss, abs(voltage - final) / (0.05 * supply))
end
let stack_ble = 0 * time
foreach node xble.xbank_in.drain xble.xbank_in.middle xble.xbank_in.source xble.xbank_load.drain xble.xbank_load.middle xble.xbank_load.source
  let voltage = v($node)
  let final = voltage[edge_index] * before + voltage[last_index] * after
  let stack_ble = max(stack_ble, abs(voltage - final) / (0.05 * supply))
end

let gate_gnss = 0 * time
foreach node xgnss.xbank_in.gate_upper xgnss.xbank_in.gate_lower xgnss.xbank_load.gate_upper xgnss.xbank_load.gate_lower
  let voltage = v($node)
  let final = voltage[edge_index] * before + voltage[last_index] * after
  let gate_gnss = max(gate_gnss, abs(voltage - final) / (0.1 * supply))
end
let gate_ble = 0 * time
foreach node xble.xbank_in.gate_upper xble.xbank_in.gate_lower xble.xbank_load.gate_upper xble.xbank_load.gate_lower
  let voltage = v($node)
  let final = voltage[edge_index] * before + voltage[last_index] * after
  let gate_ble = max(gate_ble, abs(voltage - final) / (0.1 * supply))
end

let all_gnss = max(max(core_gnss, g_gnss), max(stack_gnss, gate_gnss))
let all_ble = max(max(core_ble, g_ble), max(stack_ble, gate_ble))

* last time out of tolerance in each window
* The last sample outside is found from the sample index rather than with meas, because
* a trace that never leaves its tolerance makes meas fail, and a failed meas keeps its old
* value. The time is interpolated to where the trace crosses 1 between that sample and
* the next one, which always lies inside the window because the final value is in it.
* Each trace's own times go to settling.txt, to show which one sets each figure.
echo "trace startup_us band_change_us" > settling.txt
foreach trace core_gnss g_gnss stack_gnss gate_gnss all_gnss core_ble g_ble stack_ble gate_ble all_ble
  let deviation = $trace
  let outside = deviation gt 1

  let sample = vecmax(outside * before * index)
  let next = sample + 1
  let excess = deviation[sample] - 1
  let fraction = excess / max(excess - (deviation[next] - 1), 1e-12)
  let startup_us = 1e6 * outside[sample] * (time[sample] + fraction * (time[next] - time[sample]))

  let sample = vecmax(outside * after * index)
  let next = sample + 1
  let excess = deviation[sample] - 1
  let fraction = excess / max(excess - (deviation[next] - 1), 1e-12)
  let change_us = 1e6 * outside[sample] * after[sample] * (time[sample] + fraction * (time[next] - time[sample]) - edge)

  echo "$trace $&startup_us $&change_us" >> settling.txt
  let startup_$trace = startup_us
  let change_$trace = change_us
end

let startup_gnss_us = startup_all_gnss
let startup_ble_us = startup_all_ble
let band_change_to_ble_us = change_all_gnss
let band_change_to_gnss_us = change_all_ble
print startup_gnss_us startup_ble_us band_change_to_ble_us band_change_to_gnss_us
.endc
.end
