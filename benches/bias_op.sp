Bias currents after a supply ramp, into the core and buffer loads

* supplies, 0 V to vdd in 10 us
vsupply vdd 0 pwl(0 0 10u {vdd})
vspan vdd_span 0 pwl(0 0 10u {vdd})

* bias under test
xbias icore ibuf vdd 0 bias

* the core itself as the icore load, on its own supply and with its source grounded in place of Ls
vcore_sense icore core_top 0
xcore core_in core_gate 0 core_vdd core_top core_vdd lna_core
vcore_supply core_vdd 0 pwl(0 0 10u {vdd})
rcore_in core_in 0 50

* buffer sink diode
vbuf_sense ibuf buf_diode 0
xsink buf_diode buf_diode 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* A second copy has its outputs forced to the ends of the compliance range: the low end
* until 50 us, then the high end from 52 us.
xspan core_span buf_span vdd_span 0 bias
vcore_span core_span 0 pwl(0 0 10u 0.6 50u 0.6 52u {vdd-0.4})
vbuf_span buf_span 0 pwl(0 0 10u 0.6 50u 0.6 52u 0.9)

.control
set num_threads=1
save i(vsupply) i(vcore_sense) i(vbuf_sense) i(vcore_span) i(vbuf_span) v(core_top) v(buf_diode)
tran 20n 90u uic

let icore_now = 1e6*i(vcore_sense)
let ibuf_now = 1e6*i(vbuf_sense)
let bias_now = -1e6*i(vsupply) - icore_now - ibuf_now
let core_span_now = 1e6*i(vcore_span)
let buf_span_now = 1e6*i(vbuf_span)
let time_us = 1e6*time

* loaded, 40 us after the ramp
meas tran icore_ua find icore_now at=50u
meas tran ibuf_ua find ibuf_now at=50u
meas tran bias_ua find bias_now at=50u
meas tran vcore_v find v(core_top) at=50u
meas tran vbuf_v find v(buf_diode) at=50u

* start-up, time for ibuf to reach 90 % of its settled value
let ibuf_90 = 0.9*ibuf_ua
meas tran start_us find time_us when ibuf_now=$&ibuf_90 rise=1

* compliance ends
meas tran icore_lo_ua find core_span_now at=50u
meas tran icore_hi_ua find core_span_now at=90u
meas tran ibuf_lo_ua find buf_span_now at=50u
meas tran ibuf_hi_ua find buf_span_now at=90u
let icore_span_pct = 200*abs(icore_lo_ua - icore_hi_ua)/(icore_lo_ua + icore_hi_ua)
let ibuf_span_pct = 200*abs(ibuf_lo_ua - ibuf_hi_ua)/(ibuf_lo_ua + ibuf_hi_ua)
print icore_span_pct ibuf_span_pct
.endc

.end
