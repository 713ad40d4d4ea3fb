Noise contributions in GNSS mode
.include ../top/lna_top.spice
.include ../top/package.spice
.options sparse

vdd vdd 0 {vdd}
xgnss in_gnss pin_gnss band_gnss vdd_gnss vss_gnss 0 lna_top
xpackage_gnss vdd_gnss vss_gnss pin_gnss vdd out_gnss 0 package
vband_gnss band_pin_gnss 0 0
rband_gnss band_pin_gnss band_gnss 1k
vsource_gnss src_gnss 0 dc 0 ac 1
rsource_gnss src_gnss in_gnss 50 noisy=0
rload_gnss out_gnss 0 50 noisy=0

.control
set num_threads=1
set sqrnoise
noise v(out_gnss) vsource_gnss lin 1 1.575e9 1.575e9 1

* each share is that device's noise over the 290 K source noise at the output
let source = onoise_spectrum / inoise_spectrum * 4 * 1.380649e-23 * 290 * 50
let share_m1 = onoise.m.xgnss.xcore.xm1.msky130_fd_pr__nfet_01v8 / source
let share_m2 = onoise.m.xgnss.xcore.xm2.msky130_fd_pr__nfet_01v8 / source
let share_lg = onoise_r.xgnss.xlg.rseries / source + onoise_r.xgnss.xlg.rshunt / source
let share_ls = onoise_r.xgnss.xls.rseries / source + onoise_r.xgnss.xls.rshunt / source
let share_ld = onoise_r.xgnss.xld.rseries / source + onoise_r.xgnss.xld.rshunt / source
let share_rb = onoise_r.xgnss.xcore.xrb.rbody / source + onoise_r.xgnss.xcore.xrb.rhead / source
let share_bank_in = onoise.m.xgnss.xbank_in.xmupper.msky130_fd_pr__nfet_01v8 / source + onoise.m.xgnss.xbank_in.xmlower.msky130_fd_pr__nfet_01v8 / source
let share_bank_load = onoise.m.xgnss.xbank_load.xmupper.msky130_fd_pr__nfet_01v8 / source + onoise.m.xgnss.xbank_load.xmlower.msky130_fd_pr__nfet_01v8 / source
let share_follower = onoise.m.xgnss.xbuffer.xmf.msky130_fd_pr__nfet_01v8 / source
let share_sink = onoise.m.xgnss.xbuffer.xmsink.msky130_fd_pr__nfet_01v8 / source
let share_sink_filter = onoise_r.xgnss.xbuffer.xrfilt.rbody / source
let share_mref = onoise.m.xgnss.xcore.xmref.msky130_fd_pr__nfet_01v8 / source
let noise_factor = 1 + inoise_spectrum / (4 * 1.380649e-23 * 290 * 50)
print noise_factor share_m1 share_m2 share_lg share_ls share_ld share_rb share_bank_in share_bank_load share_follower share_sink share_sink_filter share_mref
.endc
.end
