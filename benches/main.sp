Whole LNA from a supply ramp with a -40 dBm tone in each band
.include ../top/lna_top.spice
.include ../top/package.spice

* one copy per band, BAND through 1 kohm
vdd vdd 0 pwl(0 0 2u {vdd})
xgnss in_gnss pin_gnss band_gnss vdd_gnss vss_gnss 0 lna_top
xpackage_gnss vdd_gnss vss_gnss pin_gnss vdd out_gnss 0 package
xble in_ble pin_ble band_ble vdd_ble vss_ble 0 lna_top
xpackage_ble vdd_ble vss_ble pin_ble vdd out_ble 0 package
rband_gnss band_gnss 0 1k
rband_ble band_ble vdd 1k
rload_gnss out_gnss 0 50
rload_ble out_ble 0 50

* -40 dBm available is 6.325 mV peak behind 50 ohm
* The tone starts at 6 us, which reads the same gain as 10 us within 0.01 dB at tt and ss_hot.
* At 4 us the banks had not settled through the band_ctrl divider of an earlier design (GNSS
* gain 2.3 dB low at ss_hot).
vtone_gnss tone_gnss 0 dc 0 sin(0 6.3246m 1.575e9 6u)
rsource_gnss tone_gnss in_gnss 50
vtone_ble tone_ble 0 dc 0 sin(0 6.3246m 2.45e9 6u)
rsource_ble tone_ble in_ble 50

* trtol=1 gave the same gain as a 50 ps step within 0.01 dB in an eighth of the time
.options trtol=1

.control
set num_threads=1
* The step is held by the truncation error (trtol=1 above). A 10 ns largest step gave the
* same gain as 1 ns within 0.001 dB at tt on the extracted core, in a third of the time.
tran 10p 6.0205u 0 10n uic

* output before the tone, to show that nothing oscillates
meas tran quiet_gnss_v pp v(out_gnss) from=5.9u to=6u
meas tran quiet_ble_v pp v(out_ble) from=5.9u to=6u

* fundamental of 20 periods of each tone, from period 12 at 1.575 GHz and period 20 at 2.45 GHz
* Reading the last 20 of 30 ns of tone gave the same gain within 0.001 dB at tt and ss_hot
* and took a third more time.
let wave_gnss = 6.283185307 * 1.575e9 * (time - 6u)
let wave_ble = 6.283185307 * 2.45e9 * (time - 6u)
let in_phase_gnss = v(out_gnss) * sin(wave_gnss)
let quadrature_gnss = v(out_gnss) * cos(wave_gnss)
let in_phase_ble = v(out_ble) * sin(wave_ble)
let quadrature_ble = v(out_ble) * cos(wave_ble)
meas tran sum_i_gnss integ in_phase_gnss from=6.0076190u to=6.0203175u
meas tran sum_q_gnss integ quadrature_gnss from=6.0076190u to=6.0203175u
meas tran sum_i_ble integ in_phase_ble from=6.0081633u to=6.0163265u
meas tran sum_q_ble integ quadrature_ble from=6.0081633u to=6.0163265u

* power gain into 50 ohm against -40 dBm available
let amplitude_gnss = 2 * sqrt(sum_i_gnss^2 + sum_q_gnss^2) / 12.698413e-9
let amplitude_ble = 2 * sqrt(sum_i_ble^2 + sum_q_ble^2) / 8.163265e-9
let gain_gnss_db = 10 * log10(amplitude_gnss^2 / 100 / 1e-7)
let gain_ble_db = 10 * log10(amplitude_ble^2 / 100 / 1e-7)
let gain_db = min(gain_gnss_db, gain_ble_db)
let quiet_gnss_mv = 1000 * quiet_gnss_v
let quiet_ble_mv = 1000 * quiet_ble_v
print gain_gnss_db gain_ble_db gain_db quiet_gnss_mv quiet_ble_mv
.endc
.end
