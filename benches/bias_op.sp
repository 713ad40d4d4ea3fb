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

* A second copy has its outputs held at 0.6 V until 50 us, then ramped to 0.1 V under its
* supply by 90 us, which passes the operating point of each output at every corner. The
* ramp moves the outputs by 25 mV a microsecond, slow enough for the mirror gates to follow.
xspan core_span buf_span vdd_span 0 bias
vcore_span core_span 0 pwl(0 0 10u 0.6 50u 0.6 90u {vdd-0.1})
vbuf_span buf_span 0 pwl(0 0 10u 0.6 50u 0.6 90u {vdd-0.1})

.control
set num_threads=1
save i(vsupply) i(vcore_sense) i(vbuf_sense) i(vcore_span) i(vbuf_span)
+ v(vdd) v(icore) v(ibuf) v(core_span) v(buf_span)
+ @m.xbias.xmcore.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xbias.xmbuf.msky130_fd_pr__pfet_01v8_lvt[vdsat]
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
meas tran vcore_v find v(icore) at=50u
meas tran vbuf_v find v(ibuf) at=50u

* start-up, time for ibuf to reach 90 % of its settled value
let ibuf_90 = 0.9*ibuf_ua
meas tran start_us find time_us when ibuf_now=$&ibuf_90 rise=1

* output mirrors over their Vdsat at the operating point
let core_margin = v(vdd) - v(icore) - abs(@m.xbias.xmcore.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let buf_margin = v(vdd) - v(ibuf) - abs(@m.xbias.xmbuf.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran core_margin_v find core_margin at=50u
meas tran buf_margin_v find buf_margin at=50u

* compliance, at 0.6 V, at the operating point and 0.1 V above it
let vcore_above = vcore_v + 0.1
let vbuf_above = vbuf_v + 0.1
meas tran icore_lo_ua find core_span_now at=50u
meas tran icore_op_ua find core_span_now when v(core_span)=$&vcore_v
meas tran icore_hi_ua find core_span_now when v(core_span)=$&vcore_above
meas tran ibuf_lo_ua find buf_span_now at=50u
meas tran ibuf_op_ua find buf_span_now when v(buf_span)=$&vbuf_v
meas tran ibuf_hi_ua find buf_span_now when v(buf_span)=$&vbuf_above
let icore_span_pct = 200*abs(icore_lo_ua - icore_hi_ua)/(icore_lo_ua + icore_hi_ua)
let ibuf_span_pct = 200*abs(ibuf_lo_ua - ibuf_hi_ua)/(ibuf_lo_ua + ibuf_hi_ua)
print icore_span_pct ibuf_span_pct
.endc

.end
