Two tones 25 MHz apart through the whole LNA in each band, at one level a tone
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

* The available power of each tone in dBm comes from the run (level), read through an idle
* source, and the tones are set by alter below.
vlevel level_node 0 dc {level}
vlow_gnss tone_low_gnss 0 dc 0 sin(0 1m 1.575e9 0)
vhigh_gnss tone_high_gnss tone_low_gnss dc 0 sin(0 1m 1.6e9 0)
rsource_gnss tone_high_gnss in_gnss 50
vlow_ble tone_low_ble 0 dc 0 sin(0 1m 2.45e9 0)
vhigh_ble tone_high_ble tone_low_ble dc 0 sin(0 1m 2.475e9 0)
rsource_ble tone_high_ble in_ble 50

.control
set num_threads=1
save v(out_gnss) v(out_ble)

let level = @vlevel[dc]
let label = abs(level)
let emf = sqrt(8 * 50 * 1e-3 * 10^(level / 10))
alter @vlow_gnss[sin] = [ 0 $&emf 1.575e9 0 ]
alter @vhigh_gnss[sin] = [ 0 $&emf 1.6e9 0 ]
alter @vlow_ble[sin] = [ 0 $&emf 2.45e9 0 ]
alter @vhigh_ble[sin] = [ 0 $&emf 2.475e9 0 ]

* The 40 ns window from 10 ns holds whole cycles of both tones and of both third-order
* products in each band (63, 64, 62 and 65 cycles at GNSS, 98, 99, 97 and 100 at BLE). A
* 25 MHz spacing keeps the run short, and the products then sit 25 MHz outside the tones,
* where the tank is within about 0.3 dB of its centre. A 20 ps step moved the BLE products
* by 2 dB against 10 ps.
tran 1p 50n 0 10p

* each tone and product as its power into 50 ohm, from one cycle-exact Fourier sum
foreach centre 1.575e9 2.45e9
  let tones = vector(3)
  let tones[0] = $centre
  let tones[1] = $centre - 25e6
  let tones[2] = $centre + 50e6
  if $centre < 2e9
    set band = gnss
  else
    set band = ble
  end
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
  echo "fund_{$band}_dbm = $&fund"
  echo "third_{$band}_dbm = $&third"
  echo "iip3_{$band}_dbm = $&iip3"
end
echo "level_dbm = $&level"
.endc
.end
