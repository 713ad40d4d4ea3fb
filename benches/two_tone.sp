Two tones 25 MHz apart through the whole LNA in each band, a check on the model's IIP3
.include ../top/lna_top.spice
.include ../top/package.spice

* one copy per band, BAND through 1 kohm
vdd vdd 0 {vdd}
xgnss in_gnss pin_gnss band_gnss vdd_gnss vss_gnss 0 lna_top
xpackage_gnss vdd_gnss vss_gnss pin_gnss vdd out_gnss 0 package
xble in_ble pin_ble band_ble vdd_ble vss_ble 0 lna_top
xpackage_ble vdd_ble vss_ble pin_ble vdd out_ble 0 package
rband_gnss band_gnss 0 1k
rband_ble band_ble vdd 1k
rload_gnss out_gnss 0 50
rload_ble out_ble 0 50

* tones at the centre and 25 MHz above, in series behind 50 ohm, set by alter below
vlow_gnss tone_low_gnss 0 dc 0 sin(0 1m 1.575e9 0)
vhigh_gnss tone_high_gnss tone_low_gnss dc 0 sin(0 1m 1.6e9 0)
rsource_gnss tone_high_gnss in_gnss 50
vlow_ble tone_low_ble 0 dc 0 sin(0 1m 2.45e9 0)
vhigh_ble tone_high_ble tone_low_ble dc 0 sin(0 1m 2.475e9 0)
rsource_ble tone_high_ble in_ble 50

.control
set num_threads=1
save v(out_gnss) v(out_ble)

* The 40 ns window from 10 ns holds whole cycles of both tones and of both third-order
* products in each band (63, 64, 62 and 65 cycles at GNSS, 98, 99, 97 and 100 at BLE). A
* 25 MHz spacing keeps the run short, and the products then sit 25 MHz outside the tones,
* where the tank is within about 0.3 dB of its centre.

* Each band gets a pair of levels 5 dB apart, -40 and -35 dBm available a tone in GNSS mode
* and -35 and -30 dBm in BLE mode, where the gain is lower. They put the products of a -12 dBm
* intercept 40 to 50 dB under the tones, far above the floor of the run, and the products'
* slope between the two levels shows whether the stage is still short of compression. The
* BLE products rose by about 3.7 dB a dB at tt even from -40 dBm, so the intercept read at
* the upper level is the safer figure.
foreach step 0 1
  let level_gnss = -40 + 5 * $step
  let level_ble = -35 + 5 * $step
  let emf_gnss = sqrt(8 * 50 * 1e-3 * 10^(level_gnss / 10))
  let emf_ble = sqrt(8 * 50 * 1e-3 * 10^(level_ble / 10))
  alter @vlow_gnss[sin] = [ 0 $&emf_gnss 1.575e9 0 ]
  alter @vhigh_gnss[sin] = [ 0 $&emf_gnss 1.6e9 0 ]
  alter @vlow_ble[sin] = [ 0 $&emf_ble 2.45e9 0 ]
  alter @vhigh_ble[sin] = [ 0 $&emf_ble 2.475e9 0 ]
  tran 1p 50n 0 10p

  * each tone and product as its power into 50 ohm, from one cycle-exact Fourier sum
  foreach centre 1.575e9 2.45e9
    let tones = vector(3)
    let tones[0] = $centre
    let tones[1] = $centre - 25e6
    let tones[2] = $centre + 50e6
    if $centre < 2e9
      set band = gnss
      let level = -40 + 5 * $step
    else
      set band = ble
      let level = -35 + 5 * $step
    end
    let label = abs(level)
    let power = vector(3)
    let index = 0
    while index < 3
      let wave = 6.283185307179586 * tones[index] * time
      let in_phase = v(out_{$band}) * sin(wave)
      let quadrature = v(out_{$band}) * cos(wave)
      meas tran sum_i integ in_phase from=10n to=50n
      meas tran sum_q integ quadrature from=10n to=50n
      let power[index] = 10 * log10((2 * sqrt(sum_i^2 + sum_q^2) / 40n)^2 / 100 / 1e-3)
      let index = index + 1
    end
    let fund = power[0]
    let third = (power[1] + power[2]) / 2
    let iip3 = level + (fund - third) / 2
    echo "fund_{$band}_m{$&label}_dbm = $&fund"
    echo "third_{$band}_m{$&label}_dbm = $&third"
    echo "iip3_{$band}_m{$&label}_dbm = $&iip3"
    set third_{$band}_{$step} = "$&third"
    set iip3_{$band}_{$step} = "$&iip3"
  end
  destroy $curplot
end

* intercept from the lower pair, and the products' slope between the two
let iip3_gnss_dbm = $iip3_gnss_0
let iip3_ble_dbm = $iip3_ble_0
let im3_slope_gnss = ($third_gnss_1 - $third_gnss_0) / 5
let im3_slope_ble = ($third_ble_1 - $third_ble_0) / 5
print iip3_gnss_dbm iip3_ble_dbm im3_slope_gnss im3_slope_ble
.endc
.end
