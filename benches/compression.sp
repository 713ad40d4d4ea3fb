Whole LNA under a swept tone at each band centre, input 1 dB compression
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
vtone tone 0 dc 0 sin(0 6.3246m 1.575e9 5n)
rsource tone in 50

.control
set num_threads=1
save v(out)
let supply = @vdd[dc]

* Each run starts from the operating point, with no supply ramp, because the banks are
* already at their DC levels there. The tone starts at 5 ns and periods 10 to 30 are read.
* Periods 10 to 20 read the same small-signal gain as periods 20 to 30 within 0.01 dB, and
* a 5 ps largest step the same as 10 ps within 0.003 dB.
let powers = vector(12)
let gains = vector(12)
foreach centre 1.575e9 2.45e9
  let frequency = $centre
  if $centre < 2e9
    set band = gnss
    alter vband dc = 0
  else
    set band = ble
    alter vband dc = $&supply
  end
  let start = 5n + 10 / frequency
  let stop = 5n + 30 / frequency
  let finish = 5n + 30.5 / frequency

  let index = 0
  foreach power -60 -45 -40 -35 -30 -27 -24 -21 -18 -15 -12 -9
    let powers[index] = $power
    let available = 1e-3 * 10^($power / 10)
    let amplitude = sqrt(8 * 50 * available)
    alter @vtone[sin] = [ 0 $&amplitude $&frequency 5n ]
    tran 10p $&finish 0 10p

    meas tran quiet pp v(out) from=4n to=5n
    let wave = 6.283185307 * frequency * (time - 5n)
    let in_phase = v(out) * sin(wave)
    let quadrature = v(out) * cos(wave)
    meas tran sum_i integ in_phase from=$&start to=$&stop
    meas tran sum_q integ quadrature from=$&start to=$&stop
    let output = 2 * sqrt(sum_i^2 + sum_q^2) / (20 / frequency)
    let gain = 10 * log10(output^2 / 100 / available)
    let gains[index] = gain

    let label = abs($power)
    let quiet_uv = 1e6 * quiet
    echo "gain_{$band}_m{$&label} = $&gain"
    echo "quiet_{$band}_m{$&label}_uv = $&quiet_uv"
    destroy $curplot
    let index = index + 1
  end

  * 1 dB compression against -60 dBm (the datasheet figure) and against -40 dBm,
  * interpolated between points
  let small_signal = gains[0]
  let reference = gains[2]
  echo "gain_{$band}_small_db = $&small_signal"
  echo "gain_{$band}_reference_db = $&reference"
  foreach point 0 2
    let target = gains[$point] - 1
    let ip1db = 1000
    let index = $point + 1
    while index < length(gains)
      if gains[index] <= target
        let low = index - 1
        let ip1db = powers[low] + (powers[index] - powers[low])
        + * (target - gains[low]) / (gains[index] - gains[low])
        break
      end
      let index = index + 1
    end

    * No crossing in the sweep must void the run, so the missing figure is read as an error.
    if ip1db > 999
      echo "no 1 dB compression within the sweep in $band mode"
      let ip1db = compression_not_reached
    end
    if $point eq 0
      echo "ip1db_{$band}_dbm = $&ip1db"
    else
      echo "ip1db_{$band}_from_m40_dbm = $&ip1db"
    end
  end
end
.endc
.end
