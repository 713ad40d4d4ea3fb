Noise contributions in both bands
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

xble in_ble pin_ble band_ble vdd_ble vss_ble 0 lna_top
xpackage_ble vdd_ble vss_ble pin_ble vdd out_ble 0 package
vband_ble band_pin_ble 0 {vdd}
rband_ble band_pin_ble band_ble 1k
vsource_ble src_ble 0 dc 0 ac 1
rsource_ble src_ble in_ble 50 noisy=0
rload_ble out_ble 0 50 noisy=0

.control
set num_threads=1
set sqrnoise

* each share is that device's noise over the 290 K source noise at the output
foreach centre 1.575e9 2.45e9
  if $centre < 2e9
    set band = gnss
  else
    set band = ble
  end
  noise v(out_{$band}) vsource_{$band} lin 1 $centre $centre 1
  let source = onoise_spectrum / inoise_spectrum * 4 * 1.380649e-23 * 290 * 50
  let noise_factor_{$band} = 1 + inoise_spectrum / (4 * 1.380649e-23 * 290 * 50)
  let share_m1_{$band} = onoise.m.x{$band}.xcore.xm1.msky130_fd_pr__nfet_01v8 / source
  let share_m2_{$band} = onoise.m.x{$band}.xcore.xm2.msky130_fd_pr__nfet_01v8 / source
  let share_lg_{$band} = (onoise_r.x{$band}.xlg.rseries + onoise_r.x{$band}.xlg.rshunt) / source
  let share_ls_{$band} = (onoise_r.x{$band}.xls.rseries + onoise_r.x{$band}.xls.rshunt) / source
  let share_ld_{$band} = (onoise_r.x{$band}.xld.rseries + onoise_r.x{$band}.xld.rshunt) / source
  let share_rb_{$band} = (onoise_r.x{$band}.xcore.xrb.rbody + onoise_r.x{$band}.xcore.xrb.rhead) / source
  let share_bank_in_{$band} = (onoise.m.x{$band}.xbank_in.xmupper.msky130_fd_pr__nfet_01v8 + onoise.m.x{$band}.xbank_in.xmlower.msky130_fd_pr__nfet_01v8) / source
  let share_bank_load_{$band} = (onoise.m.x{$band}.xbank_load.xmupper.msky130_fd_pr__nfet_01v8 + onoise.m.x{$band}.xbank_load.xmlower.msky130_fd_pr__nfet_01v8) / source
  let share_mref_{$band} = onoise.m.x{$band}.xcore.xmref.msky130_fd_pr__nfet_01v8 / source
  let share_m3_{$band} = (onoise.m.x{$band}.xcore.xm3.msky130_fd_pr__nfet_01v8 + onoise_r.x{$band}.xcore.xrgate3.rbody + onoise_r.x{$band}.xcore.xrgate3.rhead) / source
  let share_limiter_{$band} = onoise.m.x{$band}.xcore.xlimiter.msky130_fd_pr__nfet_01v8 / source

  * output stage, and its share in all
  let share_follower_{$band} = onoise.m.x{$band}.xbuffer.xmf.msky130_fd_pr__nfet_01v8 / source
  let share_follower_drain_{$band} = (onoise_r.x{$band}.xbuffer.xrdrain.rbody + onoise_r.x{$band}.xbuffer.xrdrain.rhead) / source
  let share_sink_{$band} = onoise.m.x{$band}.xbuffer.xmsink.msky130_fd_pr__nfet_01v8 / source
  let share_sink_bias_{$band} = (onoise_r.x{$band}.xbuffer.xrfilt.rbody + onoise_r.x{$band}.xbuffer.xrsink.rbody) / source
  let share_gain_step_{$band} = (onoise_r.x{$band}.xbuffer.xrseries.rbody + onoise_r.x{$band}.xbuffer.xrseries.rhead + onoise.m.x{$band}.xbuffer.xmswitch.msky130_fd_pr__nfet_01v8 + onoise_r.x{$band}.xbuffer.xrload.rbody + onoise_r.x{$band}.xbuffer.xrload.rhead + onoise.m.x{$band}.xbuffer.xpload.msky130_fd_pr__pfet_01v8 + onoise_r.x{$band}.xbuffer.xrswitch.rbody + onoise_r.x{$band}.xbuffer.xrpload.rbody + onoise_r.x{$band}.xbuffer.xrpup.rbody) / source
  let share_buffer_{$band} = share_follower_{$band} + share_follower_drain_{$band} + share_sink_{$band} + share_sink_bias_{$band} + share_gain_step_{$band}
  print noise_factor_{$band} share_m1_{$band} share_m2_{$band} share_lg_{$band} share_ls_{$band} share_ld_{$band} share_rb_{$band} share_bank_in_{$band} share_bank_load_{$band} share_mref_{$band} share_m3_{$band} share_limiter_{$band}
  print share_follower_{$band} share_follower_drain_{$band} share_sink_{$band} share_sink_bias_{$band} share_gain_step_{$band} share_buffer_{$band}
end
.endc
.end
