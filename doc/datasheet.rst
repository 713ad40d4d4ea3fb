Dual-band LNA for SKY130
========================

This IP is a low-noise amplifier for a wearable radio that receives GNSS L1 at 1.575 GHz
and BLE at 2.400 to 2.480 GHz through one input. A static BAND pin retunes it: low for GNSS,
high for BLE. The core is an inductively degenerated cascode in nfet_01v8. Two bootstrapped
switched MIM banks retune it, one on the input match and one on the load tank, and a source
follower drives a 50 ohm output. A beta-multiplier bias with its own start-up circuit sets
every current. The IP is built at transistor level on the SKY130 PDK. lna_core, bank_in and
bank_load are drawn, and the bias, the buffer and band_ctrl are schematic.

Unless a figure says otherwise, it comes from the extracted layouts of lna_core, bank_in and
bank_load with the other blocks as schematics, with the coils and package below.

Block diagram
-------------

::

                                        VDD --+----------+            VDD
                                              |          |             |
                                           coil Ld   bank_load     buffer (source
                                              |     (d to vdd)      follower)
 RFIN -- coil Lg -- in - Cdc - g -- M1 -- M2 -- d -------+-------> in   out -- Cout --> RFOUT
                               |    |                                ^ ibuf
                          bank_in   s (input-side ground)            |
                          (g to s)  |                           bias (beta multiplier, start-up)
                                 coil Ls (bond wire of vss_rf)  icore --> reference in lna_core
 VSS_RF --------------------------- +
 BAND -- band_ctrl -- en, vsd --> gates and stack nodes of bank_in and bank_load

Each bank is a MIM capacitor, two stacked nfet_01v8 switches in a deep n-well and a second
MIM, so every stack node is free of DC. An on bank has its gates at VDD and its stack at 0 V.
An off bank has its gates at 0 V and its stack at VDD/2, which lowers the junction
capacitance and keeps the switches off under a large swing. A MIM from drain to upper gate
bootstraps the drain swing onto the gate.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 12 30 46

   * - Pin
     - Direction
     - Level
     - Connects to
   * - rfin
     - input
     - RF, 50 ohm, DC free
     - The antenna side (filter or switch) through Lg. No DC may be applied.
   * - rfout
     - output
     - RF, 50 ohm, AC coupled by 8 pF on chip
     - The next stage, a 50 ohm load.
   * - band
     - input
     - static CMOS level, 0 V for GNSS and VDD for BLE
     - A logic output. Every figure here drives it through 1 kohm.
   * - vdd
     - supply
     - 1.71 to 1.89 V
     - The supply, decoupled on chip by 21.6 pF.
   * - vss
     - ground
     - 0 V
     - The ground of the bias, buffer, band_ctrl and decoupling.
   * - vss_rf
     - ground
     - 0 V
     - The input-side ground. Its bond wire is Ls, so it must reach the board ground on a
       pin of its own.

External parts and package
--------------------------

The coils are placed outside the drawn core and are modelled as lumped coils with a Q of 8
at both band centres (``top/coil.spice``). Every figure assumes the package of
``top/package.spice``.

.. list-table::
   :header-rows: 1
   :widths: 18 20 62

   * - Part
     - Value
     - Where
   * - Lg
     - 7.6 nH, Q 8
     - in series between rfin and the gate network, its bond wire included
   * - Ls
     - 0.75 nH, Q 8
     - the bond wire of vss_rf, which degenerates M1
   * - Ld
     - 7 nH, Q 8
     - the load tank, from vdd to the cascode drain
   * - vdd, vss and rfout pins
     - 1 nH and 0.1 ohm each
     - bond wire and package pin of each

The core is stable with 0 to 1500 pH on each of vdd, vss and rfout (stab, see below).

Absolute maximum ratings
------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 45

   * - Parameter
     - Maximum
     - Note
   * - Supply voltage
     - 1.95 V
     - the rating of the PDK's 1.8 V devices
   * - Voltage across any terminal pair of any device
     - 1.95 V
     - 
   * - Available input power at 1.575 GHz, GNSS mode
     - -22 dBm
     - M2 drain to source reaches 1.95 V near -22.0 dBm at ff_cold
   * - Available input power at 2.45 GHz, BLE mode
     - -26 dBm
     - M2 drain to source reaches 1.95 V near -25.4 dBm at ff_cold

The input ratings come from ``make large`` (overload at ff_cold, extracted), which sweeps a
tone at the band centre and reads the peak voltage across every terminal pair of every
MOSFET in the six blocks. The record of the large-signal runs gives the voltages by input
power. M2, the cascode, is the first to pass 1.95 V in both bands,
because the tank node sits at VDD and carries the whole tank swing after the follower has
clipped. The band_ctrl inverter and the bias keeper follow a few dB higher, through the
supply bounce on their gates. These ratings sit under the 0 dBm that the specification's
stretch row assumes for the off-state bank, and they are listed as open items.

The ratings hold gate to source, gate to drain and drain to source within 1.95 V, with the
source to body junction reverse biased. M2's drain to body junction already sits at 1.87 V
with no signal, because its body is at vss_rf and its drain at VDD, and it passes 1.95 V
from -40 dBm (GNSS) and -42.8 dBm (BLE). We do not take that junction as the device limit,
and the record of the large-signal runs gives it beside the other figures.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply voltage
     - 1.71
     - 1.80
     - 1.89
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - Source and load impedance
     - 
     - 50
     - 
     - ohm

Electrical characteristics
--------------------------

Every figure is over the four corners of the specification: tt (1.8 V, 27 C), ss_hot (1.71 V,
85 C, resistors and capacitors high), ss_cold (1.71 V, -20 C, low) and ff_cold (1.89 V,
-20 C, low). Min and max are the least and greatest of the four, and typ is tt. The source
column names the run, and every run holds lna_core, bank_in and bank_load extracted with the
package, unless it says model.

.. list-table::
   :header-rows: 1
   :widths: 34 9 9 9 8 31

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - S21 at 1.575 GHz, GNSS mode
     - 17.75
     - 21.65
     - 23.42
     - dB
     - signoff run, sp
   * - S21 at 2.45 GHz, BLE mode
     - 23.83
     - 25.11
     - 26.21
     - dB
     - signoff run, sp
   * - Noise figure at 1.575 GHz, GNSS mode
     - 2.19
     - 3.15
     - 4.59
     - dB
     - signoff run, noise
   * - Noise figure at 2.45 GHz, BLE mode
     - 1.99
     - 2.59
     - 3.43
     - dB
     - signoff run, noise
   * - Worst S11, 1.565 to 1.585 GHz, GNSS mode
     - -9.75
     - -9.72
     - -9.26
     - dB
     - signoff run, sp
   * - Worst S11, 2.400 to 2.480 GHz, BLE mode
     - -17.78
     - -16.44
     - -11.61
     - dB
     - signoff run, sp
   * - Rejection of 2.45 GHz in GNSS mode
     - 17.74
     - 21.43
     - 22.19
     - dB
     - signoff run, sp
   * - Rejection of 1.575 GHz in BLE mode
     - 10.62
     - 11.62
     - 11.96
     - dB
     - signoff run, sp
   * - Gain of a -40 dBm tone from a supply ramp, worse band
     - 17.64
     - 21.51
     - 23.34
     - dB
     - signoff run, main
   * - Least Rollett K of the core, 0.1 to 10 GHz, GNSS mode
     - 4.19
     - 5.58
     - 5.58
     - 
     - signoff run, stab
   * - Least Rollett K of the core, 0.1 to 10 GHz, BLE mode
     - 1.81
     - 2.24
     - 2.24
     - 
     - signoff run, stab
   * - Supply current, GNSS mode
     - 5.68
     - 6.51
     - 7.78
     - mA
     - make datasheet, power
   * - Supply current, BLE mode
     - 5.72
     - 6.55
     - 7.83
     - mA
     - make datasheet, power
   * - Supply power, worse mode
     - 9.78
     - 11.79
     - 14.81
     - mW
     - make datasheet, power
   * - Least core current after three supply ramps
     - 4.11
     - 4.76
     - 5.52
     - mA
     - signoff run, startup
   * - Start-up time from a 100 ns supply ramp, worse mode
     - 1.39
     - 1.73
     - 2.11
     - us
     - make datasheet, timing
   * - Band-change time, worse direction
     - 0.97
     - 1.34
     - 1.62
     - us
     - make datasheet, timing
   * - Input 1 dB compression, GNSS mode
     - -31.61
     - -31.61
     - -29.12
     - dBm
     - model, make iip3
   * - Input 1 dB compression, BLE mode
     - -35.01
     - -34.85
     - -33.09
     - dBm
     - model, make iip3
   * - Two-tone IIP3, GNSS mode
     - -22.01
     - -22.01
     - -19.50
     - dBm
     - model, make iip3
   * - Two-tone IIP3, BLE mode
     - -25.54
     - -25.35
     - -23.56
     - dBm
     - model, make iip3

The supply power at 1.8 V, 27 C and typical process is 11.79 mW against the 15 mW of the
specification, and it rises to 14.81 mW at ff_cold, where the constant-gm bias runs its
highest current at 1.89 V. Over 20 fixed-seed mismatch samples at tt, S21 is at least
20.82 dB (GNSS) and 24.89 dB (BLE) (signoff run, sp). Rollett K is the least over pin
inductances of 0 to 1500 pH on vdd, vss and rfout.

Start-up and band-change times run from the start of the supply ramp or of a 1 ns edge on
the band pin, driven through 1 kohm, to the moment when the core current and g are within
10 % of their final values, every bank stack node within 10 % of VDD/2 of its own, and every
bank gate within 10 % of VDD of its own. The core current sets
every one of these times, because a band change couples the bank's step onto g through the
input bank's MIM, and the core current then recovers through the gate bias resistor. The
times are taken from node levels, and the gain of a tone is not followed through them.

Compression and intercept
~~~~~~~~~~~~~~~~~~~~~~~~~

The model's figures agree with the transistors at tt. The input 1 dB compression point on the
extracted LNA (``make large``, compression at tt) is -32.2 dBm in GNSS mode and -35.5 dBm in
BLE mode, 0.6 dB under the model's. Two tones 25 MHz apart through the extracted LNA
(``make iip3``, two_tone at tt) give an IIP3 of -21.97 dBm (GNSS) and -25.33 dBm (BLE), within
0.05 dB of the model's -22.01 and -25.35 dBm (model, make iip3), with third-order products
that rise with a slope of 3.05 and 3.12.

The IIP3 stretch row of the specification asks for -12 dBm at 2.45 GHz and is missed by 11.6
to 13.5 dB over the corners (model, make iip3). The source follower sets it. Its 1.5 mA into
50 ohm clips near -12.5 dBm out, the output 1 dB compression point is -11.4 dBm at tt
(compression, extracted), and the model's two tones put the output intercept near -0.2 dBm.
With 25 dB of BLE gain ahead of it, that is about -25 dBm at the input. Two ways to -12 dBm
were worked through and neither meets the binding rows. A BLE gain cut to about 11.8 dB would
meet it at tt, but the BLE gain spreads by 2.4 dB over the corners, which takes either S21
under the 11 dB row at ss_hot or IIP3 under -12 dBm at ff_cold. An output intercept 13 dB
higher needs about 4.6 times the follower's swing, so about 7 mA in the follower, which takes
the supply power to about 21 mW against the 15 mW row. The row is printed unmet, and nothing
is eased.

.. image:: plots/two_tone_gnss.png
.. image:: plots/two_tone_ble.png

Frequency response
~~~~~~~~~~~~~~~~~~

S21, S11 and the noise figure of the extracted LNA at the four corners, from the curves bench
(``make plots``). The GNSS tuning moves from 1.505 GHz at ss_hot to 1.67 GHz at ff_cold with
the MIM corner, and the match and gain hold over each band at every corner.

.. image:: plots/s21.png
.. image:: plots/s11.png
.. image:: plots/nf.png

Verilog-A model
---------------

``models/lna.va`` is a two-port behavioural model with one parameter set a band and an
instance parameter ``band`` (0 for GNSS, 1 for BLE). The input is a series R, L and C, whose
capacitor voltage stands for the gate. A white noise source at the gate is sized so that a
50 ohm source sees the band's noise figure at the centre, and a memoryless cubic
y = x + a3 x^3 follows it, held flat past its peak. A second-order tank, a gain, a sign and a
first-order all-pass then set S21 at the centre to the gain and phase given. The output is a
matched 50 ohm source.

The model bench (``benches/model.tcl``) fits the parameters at each corner to the
transistors: R, L and C to S11 at the centre and the band edges, the tank's centre and Q to
S21 beyond the input network, the noise figure to ``.noise`` and a3 to a single-tone sweep
from -48 to -39 dBm. It then compares a -40 dBm tone through the model with one through the
extracted LNA. The model's gain agrees within 0.011 dB at both centres and every corner
(signoff run, model), against the 1 dB of the specification. Note that this is close to
agreement by construction, since the model takes its gain from the same transistors at the
same centre. The comparison shows that the small-signal S21 and the fitted a3 together
predict a real tone.

The fitted card at tt (signoff run, model) is:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Parameter
     - GNSS
     - BLE
   * - Gain at the centre
     - 21.65 dB, 85.1 degrees
     - 25.11 dB, 59.4 degrees
   * - Tank centre and Q
     - 1.59 GHz, 5.68
     - 2.50 GHz, 5.04
   * - Input R, L and C
     - 27.9 ohm, 9.38 nH, 0.957 pF
     - 38.7 ohm, 10.17 nH, 0.413 pF
   * - Noise figure
     - 3.15 dB
     - 2.59 dB
   * - a3 at the gate
     - -298 per V2
     - -370 per V2

The model holds each band near its centre. Its rejection of the other band is 20.87 dB in
GNSS mode and 15.45 dB in BLE mode at tt (``make sweep``), against 21.43 and 11.62 dB on the
transistors, because one tank cannot follow the gentler lower skirt of the BLE response.
At 100 MHz it reads -19.9 dB (GNSS) and -21.7 dB (BLE) against -21.1 and -19.6 dB on the
transistors, and at 10 GHz -42.5 and -29.2 dB against -20.5 and -20.3 dB (curves at tt), so
it is optimistic above the bands. Its S11 follows one series RLC and can be 2 dB off at the
BLE band edges, and its noise figure holds at the centres only. Use the transistor benches
for blockers far from the bands and for stability.

Resistance that no simulation holds
-----------------------------------

The PDK's MOS models have no gate resistance, and a capacitance-only extraction carries no
strap resistance. Both were estimated by hand from the drawn geometry. M1's gate comes to
1.74 ohm with the typical poly contact and 2.14 ohm with the 229 ohm contact of res high
(210 fingers of 1.15 um with one contact a finger, plus bars, spines, trunk and poly necks).
The bank straps come to 0.90 ohm in bank_in and 0.72 ohm in bank_load. Added to copies of the
cells at ss_hot (``make review``, schematic), they raise the GNSS noise figure by 0.13 dB, so
about 4.7 dB is expected at ss_hot against the 5.0 dB limit.

What no simulation holds
------------------------

- The inductance of the routes between the core, the banks and the coils. Magic extracts
  capacitance only, so a route of a few hundred microns, a few tenths of a nH, is missing in
  series with Lg, Ld and the banks. By our estimate 0.3 nH beside the 7 nH of Ld adds 4 % of
  inductance and pulls the tank about 2 % low.
- The substrate. No substrate network joins the coils, the input and the output, so
  coupling through the substrate and the guard rings is not in any figure.
- The coils' self-resonance. The coils are lumped with a Q of 8 at both centres and no
  parallel capacitance, so their self-resonance, and any change of K near it, is not in the
  stability figures.
- The package beyond one series L and R a pin, and mutual inductance between the pins.
