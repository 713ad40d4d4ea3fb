Whole LNA under a swept tone at each band centre, peak voltage across every MOSFET
.include ../top/lna_top.spice
.include ../top/package.spice

* one LNA, BAND through 1 kohm from a level that the control block sets
vdd vdd 0 {vdd}
xlna in pin band vdd_chip vss_chip 0 lna_top
xpackage vdd_chip vss_chip pin vdd out 0 package
vband level 0 dc 0
rband level band 1k
rload out 0 50

* tone behind 50 ohm, amplitude and frequency altered for each run
vtone tone 0 dc 0 sin(0 632.456m 1.575e9 5n)
rsource tone in 50

.control
set num_threads=1
save v(vdd_chip) v(vss_chip) v(band)
+ v(xlna.g) v(xlna.s) v(xlna.d) v(xlna.icore) v(xlna.ibuf) v(xlna.en)
+ v(xlna.pwell_in) v(xlna.pwell_load)
+ v(xlna.xcore.dm) v(xlna.xcore.x) v(xlna.xcore.r)
+ v(xlna.xbank_in.drain) v(xlna.xbank_in.middle) v(xlna.xbank_in.source)
+ v(xlna.xbank_in.gate_upper) v(xlna.xbank_in.gate_lower)
+ v(xlna.xbank_load.drain) v(xlna.xbank_load.middle) v(xlna.xbank_load.source)
+ v(xlna.xbank_load.gate_upper) v(xlna.xbank_load.gate_lower)
+ v(xlna.xbuffer.gate) v(xlna.xbuffer.src) v(xlna.xbuffer.gsink)
+ v(xlna.xbias.vn) v(xlna.xbias.vp) v(xlna.xbias.vr) v(xlna.xbias.kick)
+ v(xlna.xctrl.enb)
let supply = @vdd[dc]
define peak(a, b) vecmax(abs(a - b))

* Body bias is taken from the lower end of an nfet channel and the upper end of a pfet one,
* because either end acts as the source under a large swing.
define reverse_n(a, b, w) vecmax(min(a, b) - w)
define reverse_p(a, b, w) vecmax(w - max(a, b))
define drain_body(a, b, w) vecmax(max(a, b) - w)
define forward(a, b, w) vecmax(w - min(a, b))

* The SKY130 device details give the 1.8 V models as valid to 1.95 V from drain to source,
* gate to source and, in reverse, source to body, and to 0.3 V of forward body bias. They
* set no drain-body limit, so that junction is held to 1.95 V apart, for information.
let limit = 1.95
let powers = vector(32)
let worst = vector(32)
let drain_body_worst = vector(32)

* Each run starts from the operating point, with no supply ramp, and the tone starts at
* 5 ns. A peak is taken over the whole run, so the DC stress before the tone counts too.
* A 200 ns tone at ff_cold (-24 dBm in GNSS, -27 dBm in BLE) put no peak more than 1 mV
* above that of its first 20 ns, so 30 periods are enough.
foreach centre 1.575e9 2.45e9
  let frequency = $centre
  if $centre < 2e9
    set mode = gnss
    alter vband dc = 0
  else
    set mode = ble
    alter vband dc = $&supply
  end
  let finish = 5n + 30 / frequency

  let index = 0
  let count = 0
  let crossed = 0
  set limiter = none
  let drain_body_count = 0
  let drain_body_crossed = 0
  set drain_body_limiter = none
  foreach power -60 -50 -46 -44 -43 -42 -41 -40 -39 -38 -36 -33 -30 -28 -27 -26 -25 -24 -23 -22 -21 -20 -15 -10 -5 0
    let powers[index] = $power
    let amplitude = sqrt(8 * 50 * 1e-3 * 10^($power / 10))
    alter @vtone[sin] = [ 0 $&amplitude $&frequency 5n ]
    tran 10p $&finish 0 10p

    * nets by their schematic names
    let chip_vdd = v(vdd_chip)
    let chip_vss = v(vss_chip)
    let band_pin = v(band)
    let g = v(xlna.g)
    let s = v(xlna.s)
    let d = v(xlna.d)
    let icore = v(xlna.icore)
    let ibuf = v(xlna.ibuf)
    let en = v(xlna.en)
    let dm = v(xlna.xcore.dm)
    let x = v(xlna.xcore.x)
    let r = v(xlna.xcore.r)
    let in_drain = v(xlna.xbank_in.drain)
    let in_middle = v(xlna.xbank_in.middle)
    let in_source = v(xlna.xbank_in.source)
    let in_gate_upper = v(xlna.xbank_in.gate_upper)
    let in_gate_lower = v(xlna.xbank_in.gate_lower)
    let in_pwell = v(xlna.pwell_in)
    let load_drain = v(xlna.xbank_load.drain)
    let load_middle = v(xlna.xbank_load.middle)
    let load_source = v(xlna.xbank_load.source)
    let load_gate_upper = v(xlna.xbank_load.gate_upper)
    let load_gate_lower = v(xlna.xbank_load.gate_lower)
    let load_pwell = v(xlna.pwell_load)
    let buffer_gate = v(xlna.xbuffer.gate)
    let buffer_src = v(xlna.xbuffer.src)
    let buffer_gsink = v(xlna.xbuffer.gsink)
    let vn = v(xlna.xbias.vn)
    let vp = v(xlna.xbias.vp)
    let vr = v(xlna.xbias.vr)
    let kick = v(xlna.xbias.kick)
    let enb = v(xlna.xctrl.enb)

    * gate-source, gate-drain, drain-source and source-body
    let core_m1 = max(max(peak(g, s), peak(g, dm)), max(peak(dm, s), reverse_n(dm, s, s)))
    let core_m2 = max(max(peak(icore, dm), peak(icore, d)), max(peak(d, dm), reverse_n(d, dm, s)))
    let core_mref = max(max(peak(r, s), peak(r, x)), max(peak(x, s), reverse_n(x, s, s)))
    let core_mrefdummy = max(peak(x, s), reverse_n(x, s, s))
    let core_mcas = max(max(peak(icore, x), peak(icore, r)), max(peak(r, x), reverse_n(r, x, s)))
    let bank_in_mupper = max(max(peak(in_gate_upper, in_middle), peak(in_gate_upper, in_drain)), max(peak(in_drain, in_middle), reverse_n(in_drain, in_middle, in_pwell)))
    let bank_in_mlower = max(max(peak(in_gate_lower, in_source), peak(in_gate_lower, in_middle)), max(peak(in_middle, in_source), reverse_n(in_middle, in_source, in_pwell)))
    let bank_load_mupper = max(max(peak(load_gate_upper, load_middle), peak(load_gate_upper, load_drain)), max(peak(load_drain, load_middle), reverse_n(load_drain, load_middle, load_pwell)))
    let bank_load_mlower = max(max(peak(load_gate_lower, load_source), peak(load_gate_lower, load_middle)), max(peak(load_middle, load_source), reverse_n(load_middle, load_source, load_pwell)))
    let buffer_mf = max(max(peak(buffer_gate, buffer_src), peak(buffer_gate, chip_vdd)), max(peak(chip_vdd, buffer_src), reverse_n(chip_vdd, buffer_src, chip_vss)))
    let buffer_mdiode = max(peak(ibuf, chip_vss), reverse_n(ibuf, chip_vss, chip_vss))
    let buffer_msink = max(max(peak(buffer_gsink, chip_vss), peak(buffer_gsink, buffer_src)), max(peak(buffer_src, chip_vss), reverse_n(buffer_src, chip_vss, chip_vss)))
    let bias_mp1 = max(max(peak(vp, chip_vdd), peak(vp, vn)), max(peak(vn, chip_vdd), reverse_p(vn, chip_vdd, chip_vdd)))
    let bias_mp2 = max(peak(vp, chip_vdd), reverse_p(vp, chip_vdd, chip_vdd))
    let bias_mn1 = max(peak(vn, chip_vss), reverse_n(vn, chip_vss, chip_vss))
    let bias_mn2 = max(max(peak(vn, vr), peak(vn, vp)), max(peak(vp, vr), reverse_n(vp, vr, chip_vss)))
    let bias_mcore = max(max(peak(vp, chip_vdd), peak(vp, icore)), max(peak(icore, chip_vdd), reverse_p(icore, chip_vdd, chip_vdd)))
    let bias_mbuf = max(max(peak(vp, chip_vdd), peak(vp, ibuf)), max(peak(ibuf, chip_vdd), reverse_p(ibuf, chip_vdd, chip_vdd)))
    let bias_mkeep = max(max(peak(chip_vss, chip_vdd), peak(chip_vss, kick)), max(peak(kick, chip_vdd), reverse_p(kick, chip_vdd, chip_vdd)))
    let bias_msense = max(max(peak(vn, chip_vss), peak(vn, kick)), max(peak(kick, chip_vss), reverse_n(kick, chip_vss, chip_vss)))
    let bias_minject = max(max(peak(kick, vn), peak(kick, vp)), max(peak(vp, vn), reverse_n(vp, vn, chip_vss)))
    let ctrl_pen = max(max(peak(band_pin, chip_vdd), peak(band_pin, en)), max(peak(en, chip_vdd), reverse_p(en, chip_vdd, chip_vdd)))
    let ctrl_nen = max(max(peak(band_pin, chip_vss), peak(band_pin, en)), max(peak(en, chip_vss), reverse_n(en, chip_vss, chip_vss)))
    let ctrl_penb = max(max(peak(en, chip_vdd), peak(en, enb)), max(peak(enb, chip_vdd), reverse_p(enb, chip_vdd, chip_vdd)))
    let ctrl_nenb = max(max(peak(en, chip_vss), peak(en, enb)), max(peak(enb, chip_vss), reverse_n(enb, chip_vss, chip_vss)))

    * drain-body and forward body bias of the nfets whose body is not their source
    let core_m2_drain_body = drain_body(d, dm, s)
    let core_mcas_drain_body = drain_body(r, x, s)
    let bank_in_mupper_drain_body = drain_body(in_drain, in_middle, in_pwell)
    let bank_in_mlower_drain_body = drain_body(in_middle, in_source, in_pwell)
    let bank_load_mupper_drain_body = drain_body(load_drain, load_middle, load_pwell)
    let bank_load_mlower_drain_body = drain_body(load_middle, load_source, load_pwell)
    let buffer_mf_drain_body = drain_body(chip_vdd, buffer_src, chip_vss)
    let bias_mn2_drain_body = drain_body(vp, vr, chip_vss)
    let bias_minject_drain_body = drain_body(vp, vn, chip_vss)
    let core_m2_forward = forward(d, dm, s)
    let core_mcas_forward = forward(r, x, s)
    let bank_in_mupper_forward = forward(in_drain, in_middle, in_pwell)
    let bank_in_mlower_forward = forward(in_middle, in_source, in_pwell)
    let bank_load_mupper_forward = forward(load_drain, load_middle, load_pwell)
    let bank_load_mlower_forward = forward(load_middle, load_source, load_pwell)
    let buffer_mf_forward = forward(chip_vdd, buffer_src, chip_vss)
    let bias_mn2_forward = forward(vp, vr, chip_vss)
    let bias_minject_forward = forward(vp, vn, chip_vss)

    if $power < 0
      let label = -$power
      set tag = m{$&label}
    else
      let label = $power
      set tag = p{$&label}
    end
    * channel, gate and source-body
    let highest = 0
    set leader = none
    foreach device core_m1 core_m2 core_mref core_mrefdummy core_mcas
    + bank_in_mupper bank_in_mlower bank_load_mupper bank_load_mlower
    + buffer_mf buffer_mdiode buffer_msink
    + bias_mp1 bias_mp2 bias_mn1 bias_mn2 bias_mcore bias_mbuf bias_mkeep bias_msense bias_minject
    + ctrl_pen ctrl_nen ctrl_penb ctrl_nenb
      let stress = $device
      echo "{$device}_{$mode}_{$tag}_v = $&stress"
      if stress > highest
        let highest = stress
        set leader = $device
      end
    end
    let worst[index] = highest
    echo "worst_{$mode}_{$tag}_v = $&highest"
    echo "highest in $mode mode at $power dBm: $leader"
    if highest > limit
      if crossed eq 0
        set limiter = $leader
        let crossed = 1
      end
    else
      if crossed eq 0
        let count = index + 1
      end
    end

    * drain-body junctions
    let highest = 0
    set leader = none
    foreach device core_m2_drain_body core_mcas_drain_body
    + bank_in_mupper_drain_body bank_in_mlower_drain_body bank_load_mupper_drain_body bank_load_mlower_drain_body
    + buffer_mf_drain_body bias_mn2_drain_body bias_minject_drain_body
      let stress = $device
      echo "{$device}_{$mode}_{$tag}_v = $&stress"
      if stress > highest
        let highest = stress
        set leader = $device
      end
    end
    let drain_body_worst[index] = highest
    echo "drain_body_worst_{$mode}_{$tag}_v = $&highest"
    echo "highest drain-body junction in $mode mode at $power dBm: $leader"
    if highest > limit
      if drain_body_crossed eq 0
        set drain_body_limiter = $leader
        let drain_body_crossed = 1
      end
    else
      if drain_body_crossed eq 0
        let drain_body_count = index + 1
      end
    end

    * forward body bias
    let highest = -10
    set leader = none
    foreach device core_m2_forward core_mcas_forward
    + bank_in_mupper_forward bank_in_mlower_forward bank_load_mupper_forward bank_load_mlower_forward
    + buffer_mf_forward bias_mn2_forward bias_minject_forward
      let stress = $device
      echo "{$device}_{$mode}_{$tag}_v = $&stress"
      if stress > highest
        let highest = stress
        set leader = $device
      end
    end
    echo "forward_worst_{$mode}_{$tag}_v = $&highest"
    echo "highest forward bias in $mode mode at $power dBm: $leader"

    destroy $curplot
    let index = index + 1
  end

  * last power of the sweep below the first crossing, and the crossing interpolated in dB
  * A sweep that is over the limit from its first point, or never reaches it, has no
  * answer, so the missing figure is read as an error to void the run.
  if count eq 0
    echo "the limit is passed at every power in $mode mode"
    let safe = stress_over_limit_throughout
  end
  if crossed eq 0
    echo "the limit is not reached within the sweep in $mode mode"
    let safe = stress_limit_not_reached
  end
  let safe = powers[count - 1]
  let below = worst[count - 1]
  let above = worst[count]
  let crossing = safe + (powers[count] - safe) * (limit - below) / (above - below)
  echo "safe_{$mode}_dbm = $&safe"
  echo "crossing_{$mode}_dbm = $&crossing"
  echo "limited in $mode mode by $limiter"

  * The drain-body figure is for information, so a sweep without a crossing says so.
  if drain_body_count eq 0
    echo "the drain-body junctions pass 1.95 V at every power in $mode mode"
  end
  if drain_body_crossed eq 0
    echo "the drain-body junctions stay within 1.95 V over the sweep in $mode mode"
  end
  if drain_body_count > 0
    if drain_body_crossed > 0
      let safe = powers[drain_body_count - 1]
      let below = drain_body_worst[drain_body_count - 1]
      let above = drain_body_worst[drain_body_count]
      let crossing = safe + (powers[drain_body_count] - safe) * (limit - below) / (above - below)
      echo "drain_body_safe_{$mode}_dbm = $&safe"
      echo "drain_body_crossing_{$mode}_dbm = $&crossing"
      echo "drain-body junctions limited in $mode mode by $drain_body_limiter"
    end
  end
end
.endc
.end
