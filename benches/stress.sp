Peak pair voltage of every MOSFET and forward bias of every junction of the LNA under a strong tone
.include ../top/lna_top.spice
.include ../top/package.spice

* one LNA behind 1.5 nH pins, the largest of the stab sweep, so the chip's rails bounce most
vdd vdd 0 {vdd}
xlna in pin band vdd_chip vss_chip 0 lna_top
xpackage vdd_chip vss_chip pin vdd out 0 package lpin=1.5n
vband level 0 dc 0
rband level band 1k
rload out 0 50

* The available power in dBm and whether the tones also run in the other band's mode come
* from the run (power and cross), read here through two idle sources.
vpower power_level 0 dc {power}
vcross cross_level 0 dc {cross}
vtone tone 0 dc 0 sin(0 632.456m 1.575e9 5n)
rsource tone in 50

.control
set num_threads=1
save v(vdd_chip) v(vss_chip) v(out)
+ v(xlna.g) v(xlna.s) v(xlna.d) v(xlna.icore) v(xlna.ibuf) v(xlna.en)
+ v(xlna.pwell_in) v(xlna.pwell_load) v(xlna.deep_in) v(xlna.deep_load)
+ v(xlna.xcore.dm) v(xlna.xcore.stack) v(xlna.xcore.gate3) v(xlna.xcore.x) v(xlna.xcore.r)
+ v(xlna.xcore.lbody)
+ v(xlna.xbank_in.drain) v(xlna.xbank_in.middle) v(xlna.xbank_in.source)
+ v(xlna.xbank_in.gate_upper) v(xlna.xbank_in.gate_lower)
+ v(xlna.xbank_load.drain) v(xlna.xbank_load.middle) v(xlna.xbank_load.source)
+ v(xlna.xbank_load.gate_upper) v(xlna.xbank_load.gate_lower)
+ v(xlna.xbuffer.gate) v(xlna.xbuffer.fdrain) v(xlna.xbuffer.src) v(xlna.xbuffer.gsink)
+ v(xlna.xbuffer.outi) v(xlna.xbuffer.outj) v(xlna.xbuffer.gate_switch)
+ v(xlna.xbuffer.lsw) v(xlna.xbuffer.middle) v(xlna.xbuffer.gate_load) v(xlna.xbuffer.gate_lower)
+ v(xlna.xbias.vn) v(xlna.xbias.vp) v(xlna.xbias.vr) v(xlna.xbias.kick)
+ v(xlna.xbias.keep) v(xlna.xctrl.enb) v(xlna.xctrl.band_local) v(xlna.xctrl.rail)
let supply = @vdd[dc]
let power = @vpower[dc]
let cross = @vcross[dc]
let amplitude = sqrt(8 * 50 * 1e-3 * 10^(power / 10))
let label = abs(power)
if power < 0
  set tag = m{$&label}
else
  set tag = p{$&label}
end

* largest of gate-source, gate-drain and drain-source over the run, either way round
define pair(d, g, s) max(max(vecmax(abs(g - s)), vecmax(abs(g - d))), vecmax(abs(d - s)))
* reverse source-body of an nfet whose body is not its source, and drain-body, for the record
define reverse_n(a, b, w) vecmax(min(a, b) - w)
define drain_body(a, b, w) vecmax(max(a, b) - w)
* forward bias of an n+ diffusion into its p-type body, of a p+ diffusion into its n-well, and
* of a well into what surrounds it (the p-type side first)
define nplus(x, body) vecmax(body - x)
define pplus(x, well) vecmax(x - well)
define well(p, n) vecmax(p - n)

* Each run starts from the operating point with the tone at 5 ns, so the DC stress before it
* counts too. 30 periods are read because on the design before the limiter a 200 ns tone at
* ff_cold put no peak more than 1 mV above that of its first 20 ns.
let overall = 0
set overall_leader = none
let body_overall = 0
let junction_overall = -10
set junction_leader = none
foreach frequency 1.575e9 2.45e9
  if $frequency < 2e9
    set tone = gnss
  else
    set tone = ble
  end
  let finish = 5n + 30 / $frequency
  alter @vtone[sin] = [ 0 $&amplitude $frequency 5n ]

  * band pin low for GNSS, at the supply for BLE
  foreach level 0 1
    if $level eq 0
      set mode = gnss
    else
      set mode = ble
    end
    let own = 0
    if $frequency < 2e9
      if $level eq 0
        let own = 1
      end
    else
      if $level eq 1
        let own = 1
      end
    end
    if own > 0.5
      set run = $tone
    else
      set run = {$tone}_tone_{$mode}_mode
    end
    if own > 0.5 | cross > 0.5
      let bandlevel = $level * supply
      alter vband dc = $&bandlevel
      tran 10p $&finish 0 10p

      * nets by their schematic names
      let chip_vdd = v(vdd_chip)
      let chip_vss = v(vss_chip)
      let g = v(xlna.g)
      let s = v(xlna.s)
      let d = v(xlna.d)
      let icore = v(xlna.icore)
      let ibuf = v(xlna.ibuf)
      let en = v(xlna.en)
      let dm = v(xlna.xcore.dm)
      let stack = v(xlna.xcore.stack)
      let gate3 = v(xlna.xcore.gate3)
      let x = v(xlna.xcore.x)
      let r = v(xlna.xcore.r)
      let lbody = v(xlna.xcore.lbody)
      let in_drain = v(xlna.xbank_in.drain)
      let in_middle = v(xlna.xbank_in.middle)
      let in_source = v(xlna.xbank_in.source)
      let in_gate_upper = v(xlna.xbank_in.gate_upper)
      let in_gate_lower = v(xlna.xbank_in.gate_lower)
      let in_pwell = v(xlna.pwell_in)
      let in_deep = v(xlna.deep_in)
      let load_drain = v(xlna.xbank_load.drain)
      let load_middle = v(xlna.xbank_load.middle)
      let load_source = v(xlna.xbank_load.source)
      let load_gate_upper = v(xlna.xbank_load.gate_upper)
      let load_gate_lower = v(xlna.xbank_load.gate_lower)
      let load_pwell = v(xlna.pwell_load)
      let load_deep = v(xlna.deep_load)
      let buffer_gate = v(xlna.xbuffer.gate)
      let buffer_fdrain = v(xlna.xbuffer.fdrain)
      let buffer_outi = v(xlna.xbuffer.outi)
      let buffer_outj = v(xlna.xbuffer.outj)
      let buffer_lsw = v(xlna.xbuffer.lsw)
      let buffer_gate_switch = v(xlna.xbuffer.gate_switch)
      let buffer_gate_load = v(xlna.xbuffer.gate_load)
      let buffer_middle = v(xlna.xbuffer.middle)
      let buffer_gate_lower = v(xlna.xbuffer.gate_lower)
      let buffer_src = v(xlna.xbuffer.src)
      let buffer_gsink = v(xlna.xbuffer.gsink)
      let vn = v(xlna.xbias.vn)
      let vp = v(xlna.xbias.vp)
      let vr = v(xlna.xbias.vr)
      let kick = v(xlna.xbias.kick)
      let enb = v(xlna.xctrl.enb)
      let band_local = v(xlna.xctrl.band_local)
      let rail = v(xlna.xctrl.rail)
      let keep = v(xlna.xbias.keep)

      * every MOSFET as drain, gate and source
      let core_m1 = pair(dm, g, s)
      let core_m2 = pair(stack, icore, dm)
      let core_m3 = pair(d, gate3, stack)
      let core_limiter = pair(d, d, chip_vdd)
      let core_limiterdown = pair(chip_vdd, chip_vdd, d)
      let core_mref = pair(x, r, s)
      let core_mrefdummy = pair(x, s, s)
      let core_mcas = pair(r, icore, x)
      let core_mcasdummy = pair(r, x, x)
      let bank_in_mupper = pair(in_drain, in_gate_upper, in_middle)
      let bank_in_mlower = pair(in_middle, in_gate_lower, in_source)
      let bank_load_mupper = pair(load_drain, load_gate_upper, load_middle)
      let bank_load_mlower = pair(load_middle, load_gate_lower, load_source)
      let buffer_mf = pair(buffer_fdrain, buffer_gate, buffer_src)
      let buffer_mdiode = pair(ibuf, ibuf, chip_vss)
      let buffer_msink = pair(buffer_src, buffer_gsink, chip_vss)
      let buffer_mswitch = pair(buffer_outi, buffer_gate_switch, buffer_outj)
      let buffer_pupper = pair(buffer_middle, buffer_gate_load, chip_vdd)
      let buffer_plower = pair(buffer_lsw, buffer_gate_lower, buffer_middle)
      let bias_mp1 = pair(vn, vp, chip_vdd)
      let bias_mp2 = pair(vp, vp, chip_vdd)
      let bias_mn1 = pair(vn, vn, chip_vss)
      let bias_mn2 = pair(vp, vn, vr)
      let bias_mcore = pair(icore, vp, chip_vdd)
      let bias_mbuf = pair(ibuf, vp, chip_vdd)
      let bias_mkeep = pair(keep, vn, chip_vdd)
      let bias_mkeeplow = pair(kick, chip_vss, keep)
      let bias_msense = pair(kick, vn, chip_vss)
      let bias_minject = pair(vp, kick, vn)
      let ctrl_pen = pair(en, band_local, rail)
      let ctrl_nen = pair(en, band_local, chip_vss)
      let ctrl_penb = pair(enb, en, rail)
      let ctrl_nenb = pair(enb, en, chip_vss)

      * nfets whose body is not their source
      let core_m2_body = reverse_n(stack, dm, s)
      let core_mcas_body = reverse_n(r, x, s)
      let bank_in_mupper_body = reverse_n(in_drain, in_middle, in_pwell)
      let bank_in_mlower_body = reverse_n(in_middle, in_source, in_pwell)
      let bank_load_mupper_body = reverse_n(load_drain, load_middle, load_pwell)
      let bank_load_mlower_body = reverse_n(load_middle, load_source, load_pwell)
      let buffer_mf_body = reverse_n(buffer_fdrain, buffer_src, chip_vss)
      let buffer_mswitch_body = reverse_n(buffer_outi, buffer_outj, chip_vss)
      let bias_mn2_body = reverse_n(vp, vr, chip_vss)
      let bias_minject_body = reverse_n(vp, vn, chip_vss)
      let core_m2_drain_body = drain_body(stack, dm, s)

      let highest = 0
      set leader = none
      foreach device core_m1 core_m2 core_m3 core_limiter core_limiterdown core_mref core_mrefdummy core_mcas core_mcasdummy
      + bank_in_mupper bank_in_mlower bank_load_mupper bank_load_mlower
      + buffer_mf buffer_mdiode buffer_msink buffer_mswitch buffer_pupper buffer_plower
      + bias_mp1 bias_mp2 bias_mn1 bias_mn2 bias_mcore bias_mbuf bias_mkeep bias_mkeeplow bias_msense bias_minject
      + ctrl_pen ctrl_nen ctrl_penb ctrl_nenb
        let stress = $device
        echo "{$device}_{$run}_{$tag}_v = $&stress"
        if stress > highest
          let highest = stress
          set leader = $device
        end
      end
      echo "worst_{$run}_{$tag}_v = $&highest"
      echo "highest pair in the $run run at $&power dBm: $leader"
      if highest > overall
        let overall = highest
        set overall_leader = $leader
      end

      let body = 0
      foreach device core_m2_body core_mcas_body
      + bank_in_mupper_body bank_in_mlower_body bank_load_mupper_body bank_load_mlower_body
      + buffer_mf_body buffer_mswitch_body bias_mn2_body bias_minject_body
        let body = max(body, $device)
      end
      echo "body_{$run}_{$tag}_v = $&body"
      echo "drain_body_m2_{$run}_{$tag}_v = $&core_m2_drain_body"
      let body_overall = max(body_overall, body)

      * every drain-body and source-body junction, and every well against what surrounds it
      * The input side's substrate is s, the rest's is vss. The core's deep n-well, under M3
      * and the limiter, is on vdd, and so is the n-well of every pfet but band_ctrl's.
      let core_m1_drain = nplus(dm, s)
      let core_m1_source = nplus(s, s)
      let core_m2_drain = nplus(stack, s)
      let core_m2_source = nplus(dm, s)
      let core_m3_drain = nplus(d, stack)
      let core_m3_source = nplus(stack, stack)
      let core_limiter_drain = nplus(d, lbody)
      let core_limiter_source = nplus(chip_vdd, lbody)
      let core_mref_drain = nplus(x, s)
      let core_mref_source = nplus(s, s)
      let core_mrefdummy_drain = nplus(x, s)
      let core_mrefdummy_source = nplus(s, s)
      let core_mcas_drain = nplus(r, s)
      let core_mcas_source = nplus(x, s)
      let core_mcasdummy_drain = nplus(r, s)
      let core_mcasdummy_source = nplus(x, s)
      let core_m3_pwell = well(stack, chip_vdd)
      let core_limiter_pwell = well(lbody, chip_vdd)
      let core_deep = well(s, chip_vdd)
      let bank_in_mupper_drain = nplus(in_drain, in_pwell)
      let bank_in_mupper_source = nplus(in_middle, in_pwell)
      let bank_in_mlower_drain = nplus(in_middle, in_pwell)
      let bank_in_mlower_source = nplus(in_source, in_pwell)
      let bank_in_pwell = well(in_pwell, in_deep)
      let bank_in_deep = well(s, in_deep)
      let bank_load_mupper_drain = nplus(load_drain, load_pwell)
      let bank_load_mupper_source = nplus(load_middle, load_pwell)
      let bank_load_mlower_drain = nplus(load_middle, load_pwell)
      let bank_load_mlower_source = nplus(load_source, load_pwell)
      let bank_load_pwell = well(load_pwell, load_deep)
      let bank_load_deep = well(chip_vss, load_deep)
      let buffer_mf_drain = nplus(buffer_fdrain, chip_vss)
      let buffer_mf_source = nplus(buffer_src, chip_vss)
      let buffer_mdiode_drain = nplus(ibuf, chip_vss)
      let buffer_mdiode_source = nplus(chip_vss, chip_vss)
      let buffer_msink_drain = nplus(buffer_src, chip_vss)
      let buffer_msink_source = nplus(chip_vss, chip_vss)
      let buffer_mswitch_drain = nplus(buffer_outi, chip_vss)
      let buffer_mswitch_source = nplus(buffer_outj, chip_vss)
      let buffer_pupper_drain = pplus(buffer_middle, chip_vdd)
      let buffer_pupper_source = pplus(chip_vdd, chip_vdd)
      let buffer_plower_drain = pplus(buffer_lsw, chip_vdd)
      let buffer_plower_source = pplus(buffer_middle, chip_vdd)
      let buffer_nwell = well(chip_vss, chip_vdd)
      let bias_mp1_drain = pplus(vn, chip_vdd)
      let bias_mp1_source = pplus(chip_vdd, chip_vdd)
      let bias_mp2_drain = pplus(vp, chip_vdd)
      let bias_mp2_source = pplus(chip_vdd, chip_vdd)
      let bias_mn1_drain = nplus(vn, chip_vss)
      let bias_mn1_source = nplus(chip_vss, chip_vss)
      let bias_mn2_drain = nplus(vp, chip_vss)
      let bias_mn2_source = nplus(vr, chip_vss)
      let bias_mcore_drain = pplus(icore, chip_vdd)
      let bias_mcore_source = pplus(chip_vdd, chip_vdd)
      let bias_mbuf_drain = pplus(ibuf, chip_vdd)
      let bias_mbuf_source = pplus(chip_vdd, chip_vdd)
      let bias_mkeep_drain = pplus(keep, chip_vdd)
      let bias_mkeep_source = pplus(chip_vdd, chip_vdd)
      let bias_mkeeplow_drain = pplus(kick, chip_vdd)
      let bias_mkeeplow_source = pplus(keep, chip_vdd)
      let bias_msense_drain = nplus(kick, chip_vss)
      let bias_msense_source = nplus(chip_vss, chip_vss)
      let bias_minject_drain = nplus(vp, chip_vss)
      let bias_minject_source = nplus(vn, chip_vss)
      let bias_nwell = well(chip_vss, chip_vdd)
      let ctrl_pen_drain = pplus(en, rail)
      let ctrl_pen_source = pplus(rail, rail)
      let ctrl_nen_drain = nplus(en, chip_vss)
      let ctrl_nen_source = nplus(chip_vss, chip_vss)
      let ctrl_penb_drain = pplus(enb, rail)
      let ctrl_penb_source = pplus(rail, rail)
      let ctrl_nenb_drain = nplus(enb, chip_vss)
      let ctrl_nenb_source = nplus(chip_vss, chip_vss)
      let ctrl_nwell = well(chip_vss, rail)

      let junction = -10
      set junction_run_leader = none
      foreach name core_m1_drain core_m1_source core_m2_drain core_m2_source core_m3_drain
      + core_m3_source core_limiter_drain core_limiter_source core_mref_drain core_mref_source
      + core_mrefdummy_drain core_mrefdummy_source core_mcas_drain core_mcas_source
      + core_mcasdummy_drain core_mcasdummy_source core_m3_pwell core_limiter_pwell core_deep
      + bank_in_mupper_drain bank_in_mupper_source bank_in_mlower_drain bank_in_mlower_source
      + bank_in_pwell bank_in_deep
      + bank_load_mupper_drain bank_load_mupper_source bank_load_mlower_drain
      + bank_load_mlower_source bank_load_pwell bank_load_deep
      + buffer_mf_drain buffer_mf_source buffer_mdiode_drain buffer_mdiode_source
      + buffer_msink_drain buffer_msink_source
      + buffer_mswitch_drain buffer_mswitch_source buffer_pupper_drain buffer_pupper_source
      + buffer_plower_drain buffer_plower_source
      + buffer_nwell
      + bias_mp1_drain bias_mp1_source bias_mp2_drain bias_mp2_source bias_mn1_drain
      + bias_mn1_source bias_mn2_drain bias_mn2_source bias_mcore_drain bias_mcore_source
      + bias_mbuf_drain bias_mbuf_source bias_mkeep_drain bias_mkeep_source
      + bias_mkeeplow_drain bias_mkeeplow_source bias_msense_drain bias_msense_source
      + bias_minject_drain bias_minject_source bias_nwell
      + ctrl_pen_drain ctrl_pen_source ctrl_nen_drain ctrl_nen_source ctrl_penb_drain
      + ctrl_penb_source ctrl_nenb_drain ctrl_nenb_source ctrl_nwell
        let forward = $name
        echo "forward_{$name}_{$run}_{$tag}_v = $&forward"
        if forward > junction
          let junction = forward
          set junction_run_leader = $name
        end
      end
      echo "junction_{$run}_{$tag}_v = $&junction"
      echo "most forward junction in the $run run at $&power dBm: $junction_run_leader"
      if junction > junction_overall
        let junction_overall = junction
        set junction_leader = $junction_run_leader
      end

      * gain over the last ten periods, for the record
      let frequency = $frequency
      let start = 5n + 20 / $frequency
      let stop = 5n + 30 / $frequency
      let wave = 6.283185307 * frequency * (time - 5n)
      let in_phase = v(out) * sin(wave)
      let quadrature = v(out) * cos(wave)
      meas tran sum_i integ in_phase from=$&start to=$&stop
      meas tran sum_q integ quadrature from=$&start to=$&stop
      let output = 2 * sqrt(sum_i^2 + sum_q^2) * $frequency / 10
      let gain = 10 * log10(output^2 / 100 / (1e-3 * 10^($&power / 10)))
      echo "gain_{$run}_{$tag}_db = $&gain"
      destroy $curplot
    end
  end
end

let worst_v = overall
let body_worst_v = body_overall
let junction_v = junction_overall
print worst_v body_worst_v junction_v
echo "highest pair over the runs: $overall_leader"
echo "most forward junction over the runs: $junction_leader"
.endc
.end
