Dual-band LNA for SKY130
========================

This IP is a low-noise amplifier for a wearable radio that receives GNSS L1 at 1.575 GHz
and BLE at 2.400 to 2.480 GHz through one input. A static BAND pin retunes it: low for GNSS,
high for BLE. The core is an inductively degenerated cascode in nfet_01v8 with a second
cascode and a limiter on its drain, so that it takes 0 dBm at its input. Two bootstrapped
switched MIM banks retune it, one on the input match and one on the load tank. A follower
whose sink is driven in antiphase from its own drain feeds a 50 ohm output, and in BLE mode a
gain step brings the gain near 14.5 dB. A beta-multiplier bias with its own start-up circuit
sets every current. The IP is built at transistor level on the SKY130 PDK. lna_core, bank_in
and bank_load are drawn, and the bias, the buffer and band_ctrl are schematic.

Unless a figure says otherwise, it comes from the extracted layouts of lna_core, bank_in and
bank_load with the other blocks as schematics, with the coils and package below.

Block diagram
-------------

::

                                          VDD --+-----------+----------+          VDD
                                                |           |          |           |
                                             coil Ld    bank_load   limiter     buffer: follower,
                                                |      (d to vdd)  (d to vdd)   antiphase sink,
 RFIN -- coil Lg -- in - Cdc - g -- M1 -- M2 -- M3 -- d ----+----------+-----> in   BLE gain step
                               |    |                                            out --> RFOUT
                          bank_in   s (input-side ground)                         ^ ibuf
                          (g to s)  |                                 bias (beta multiplier, start-up)
                                 coil Ls (bond wire of vss_rf)        icore --> reference in lna_core
 VSS_RF --------------------------- +
 BAND -- band_ctrl (own rail) -- en, vsd --> banks and the buffer's BLE gain step

Each bank is a MIM capacitor, two stacked nfet_01v8 switches in a deep n-well and a second
MIM, so every stack node is free of DC. An on bank has its gates at VDD and its stack at 0 V.
An off bank has its gates at 0 V and its stack at VDD/2, which lowers the junction
capacitance and keeps the switches off under a large swing. A MIM from drain to upper gate
bootstraps the drain swing onto the gate.

Under a strong tone the tank would swing d by volts around VDD. M3, whose gate follows vdd
through 200 ohm, shares the swing with M2, and a limiter holds d within about 1.3 V of vdd.
The limiter is an antiparallel pair of 100 um nfets from d to vdd, one gated from d and one
from vdd, in a p-well held at s through 9.3 kohm. Body effect lifts its threshold to about
0.8 V, so that it stays off over the swing of two -30 dBm tones, and its junctions on d stay
reverse biased. The output follower's drain resistor drives the sink's gate in antiphase, so
the sink pulls harder as the follower lets go, and the stage's output intercept is near +7 dBm
at 1.5 mA. In BLE mode a switch opens to leave 175 ohm in series with the port, and two
stacked pfets load d with about 1 kohm through a 0.33 pF MIM, which together take about 13 dB
off the BLE gain, so that the input intercept stays above -12 dBm. The switch sits between
two 8 pF MIMs at VDD/3, and the pfets' nodes idle at 0.45 VDD, so that no junction of the gain
step is forward biased by the swing of d or of the port.
band_ctrl runs from a rail of its own, held to vss above 250 MHz, so that its inverters do not
see the bounce of vdd against vss.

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
     - RF, 50 ohm, AC coupled by two 8 pF MIMs in series on chip, with 175 ohm in series in
       BLE mode
     - The next stage, a 50 ohm load.
   * - band
     - input
     - static CMOS level, 0 V for GNSS and VDD for BLE
     - A logic output. Every figure here drives it through 1 kohm. It is filtered on chip by
       20 kohm and 0.5 pF to vss.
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
   * - Available input power at either centre in its own mode
     - 0 dBm
     - every pair holds 1.95 V and every junction 0.3 V at every corner; M1's gate passes
       1.95 V at +5 dBm
   * - Available input power at 1.575 GHz in BLE mode
     - -10 dBm
     - M3 reaches 1.99 V at -5 dBm and 2.07 V at 0 dBm at ss_cold
   * - Available input power at 2.45 GHz in GNSS mode
     - +5 dBm
     - every pair holds 1.95 V at every corner up to +5 dBm

The input ratings come from ``make large`` (stress, extracted core and banks, 1.5 nH on each
pin, 1.89 V at every corner), which drives a tone at each band centre in each band mode from
-40 to +10 dBm and reads the peak voltage across every terminal pair of every MOSFET in the
six blocks, and the forward bias of every drain-body and source-body junction and of every
well. The record of the large-signal runs gives the worst pair and the most forward junction
by input power. A rating is the highest swept power at which every pair holds 1.95 V and
every junction stays within 0.3 V of forward bias, at that power and every lower one, at
every corner. With 0 dBm at a centre in its own mode the worst pair reads 1.912 V (ss_hot),
and the leading devices are band_ctrl's inverters and bank_load's lower switch, whose pairs
are DC plus the bounce of the rails. The project's stress row in CI takes the same figure at
ss_hot, and its junction row at ss_cold.

No junction is forward biased by more than 0.22 V up to +10 dBm at any corner, and none by
more than 0.194 V at 0 dBm (the gain step's lower pfet drain in BLE mode, ss_cold), so no
junction conducts. The limiter pair sits in a p-well held at s, so its junctions on d and vdd
stay reverse biased, and every node of the BLE gain step that swings is held at a DC level of
its own. The source to body junction of every device whose body is not its source stays
reverse biased within 1.61 V at 0 dBm.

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
     - 19.89
     - 23.89
     - 25.72
     - dB
     - signoff run, sp
   * - S21 at 2.45 GHz, BLE mode
     - 13.47
     - 14.36
     - 15.58
     - dB
     - signoff run, sp
   * - Noise figure at 1.575 GHz, GNSS mode
     - 2.26
     - 3.23
     - 4.56
     - dB
     - signoff run, noise
   * - Noise figure at 2.45 GHz, BLE mode
     - 2.21
     - 2.86
     - 3.65
     - dB
     - signoff run, noise
   * - Worst S11, 1.565 to 1.585 GHz, GNSS mode
     - -11.51
     - -11.51
     - -10.81
     - dB
     - signoff run, sp
   * - Worst S11, 2.400 to 2.480 GHz, BLE mode
     - -23.58
     - -17.93
     - -14.61
     - dB
     - signoff run, sp
   * - Worst S22, 1.565 to 1.585 GHz, GNSS mode
     - -15.55
     - -9.53
     - -4.68
     - dB
     - signoff run, sp
   * - Worst S22, 2.400 to 2.480 GHz, BLE mode
     - -6.57
     - -5.42
     - -4.61
     - dB
     - signoff run, sp
   * - Rejection of 2.45 GHz in GNSS mode
     - 19.64
     - 22.75
     - 22.78
     - dB
     - signoff run, sp
   * - Rejection of 1.575 GHz in BLE mode
     - 8.69
     - 9.84
     - 10.79
     - dB
     - signoff run, sp
   * - Gain of a -40 dBm tone from a supply ramp, worse band
     - 13.44
     - 14.35
     - 15.58
     - dB
     - signoff run, main
   * - Least Rollett K of the core, 0.1 to 10 GHz, GNSS mode
     - 1.97
     - 4.12
     - 6.71
     - 
     - signoff run, stab
   * - Least Rollett K of the core, 0.1 to 10 GHz, BLE mode
     - 2.10
     - 2.54
     - 2.54
     - 
     - signoff run, stab
   * - Supply current, GNSS mode
     - 5.84
     - 6.32
     - 7.38
     - mA
     - make datasheet, power
   * - Supply current, BLE mode
     - 5.88
     - 6.37
     - 7.44
     - mA
     - make datasheet, power
   * - Supply power, worse mode
     - 10.06
     - 11.47
     - 14.07
     - mW
     - make datasheet, power
   * - Least core current after three supply ramps
     - 4.43
     - 4.76
     - 5.36
     - mA
     - signoff run, startup
   * - Start-up time from a 100 ns supply ramp, worse mode
     - 1.53
     - 1.87
     - 2.25
     - us
     - make datasheet, timing
   * - Band-change time, worse direction
     - 0.96
     - 1.32
     - 1.59
     - us
     - make datasheet, timing
   * - Input 1 dB compression, GNSS mode, first 20 ns of a tone (not a continuous tone)
     - 
     - -25.58
     - 
     - dBm
     - make large, compression (tt only)
   * - Input 1 dB compression, BLE mode, first 20 ns of a tone
     - 
     - -21.94
     - 
     - dBm
     - make large, compression (tt only)
   * - Two-tone IIP3 at -35 dBm a tone, GNSS mode
     - -16.41
     - -15.63
     - -12.51
     - dBm
     - signoff run, model (two tones through the transistors)
   * - Two-tone IIP3 at -35 dBm a tone, BLE mode
     - -11.71
     - -9.71
     - -9.71
     - dBm
     - signoff run, model (two tones through the transistors)
   * - Two-tone IIP3 at -30 dBm a tone, BLE mode
     - -13.31
     - -11.41
     - -10.69
     - dBm
     - signoff run, model (two tones through the transistors)

The supply power at 1.8 V, 27 C and typical process is 11.47 mW against the 15 mW of the
specification, and it rises to 14.07 mW at ff_cold, where the constant-gm bias runs its
highest current at 1.89 V. The buffer's sink mirrors ibuf (51 uA at tt, bias_op) at 1:26.
Over 20 fixed-seed mismatch samples at tt, S21 is at least 23.17 dB (GNSS) and 13.83 dB
(BLE) (signoff run, sp). Rollett K is the least over pin inductances of 0 to 1500 pH on vdd,
vss and rfout.

Start-up and band-change times run from the start of the supply ramp or of a 1 ns edge on
the band pin, driven through 1 kohm, to the moment when the core current and g are within
10 % of their final values, every bank stack node within 10 % of VDD/2 of its own, and every
bank gate within 10 % of VDD of its own. The core current sets
every one of these times, because a band change couples the bank's step onto g through the
input bank's MIM, and the core current then recovers through the gate bias resistor. The
times are taken from node levels, and the gain of a tone is not followed through them.

Compression and intercept
~~~~~~~~~~~~~~~~~~~~~~~~~

The output stage is the follower of the first design with 100 ohm from its drain to vdd. That
drain drives the sink's gate through a 1 pF MIM, so the sink pulls harder as the follower lets
go, and the stage delivers about +7 dBm of output intercept at the same 1.5 mA where the
class-A follower gave -0.2 dBm. The BLE gain step then puts the BLE gain at 14.4 dB at tt.

Two tones 25 MHz apart at each centre through the extracted LNA give the intercepts in the
table above (the model bench's transistor runs at every corner). In BLE mode they read -9.71
to -11.71 dBm at -35 dBm a tone and -10.69 to -13.31 dBm at -30 dBm a tone, so the IIP3
stretch row of the specification, read on the model fitted at -35 dBm a tone, is met at every
corner (-11.71 dBm at worst, ss_hot). The BLE products rise 3.3 to 3.7 dB for each dB, and the
intercept falls by about 1.6 dB from -35 to -30 dBm a tone at tt. With no limiter at all the
products rise about as fast (two_tone, schematic core, tank re-tuned), so the bend comes from
the output stage rather than the limiter. ``make iip3`` records two tones through the
transistors at every corner at -40, -35 and -30 dBm a tone, with the products' slope, beside
the model (doc/iip3.rst).

The input 1 dB compression point of the extracted LNA at tt (``make large``, compression) is
-25.58 dBm in GNSS mode and -21.94 dBm in BLE mode, read over the first 20 ns of a tone that
starts at the operating point. The bench reads the gain over periods 10 to 30 of the tone,
6 to 19 ns after its onset at 1.575 GHz and 4 to 12 ns at 2.45 GHz. Under a continuous tone
in GNSS mode the gain recovers as the bias settles, so the LNA compresses at a higher power
than -25.58 dBm. No bench here reads the gain of either band after that window. The model's
cubic carries the intercept at -35 dBm a tone, and its own compression is optimistic, so
compression is taken from the transistors only.

.. image:: plots/two_tone_gnss.png
.. image:: plots/two_tone_ble.png

Frequency response
~~~~~~~~~~~~~~~~~~

S21, S11 and the noise figure of the extracted LNA at the four corners, from the curves bench
(``make plots``). The GNSS gain peak moves from 1.505 GHz at ss_hot to 1.65 GHz at ss_cold
with the MIM corner (signoff run, sp), and the match and gain hold over each band at every
corner.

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
S21 beyond the input network, the noise figure to ``.noise`` and a3 to two tones 25 MHz apart
at -35 dBm a tone at each centre, scaled until two tones on the model read the transistors'
intercept within 0.01 dB. It then compares the gain of the centre tone through the model with
that through the extracted LNA. The model's gain agrees within 0.082 dB at both centres and
every corner (signoff run, model), against the 1 dB of the specification. Note that this is
close to agreement by construction, since the model takes its gain from the same transistors
at the same centre.

The model's intercept is that of the transistors at -35 dBm a tone. The BLE products of the
transistors rise 3.3 to 3.7 dB a dB, so with two tones at -30 dBm a tone the model reads
1.62 dB (tt), 1.47 dB (ss_hot), 1.52 dB (ss_cold) and 0.66 dB (ff_cold) above them (signoff
run, model), against the 1 dB aimed for. That figure is printed as a stretch row and stays
open in signoff/pending. The model's cubic also sets its compression, which is therefore
optimistic, so the compression points in this datasheet come from the transistors.

The fitted card at tt (signoff run, model) is:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Parameter
     - GNSS
     - BLE
   * - Gain at the centre
     - 23.89 dB, 82.3 degrees
     - 14.36 dB, 57.7 degrees
   * - Tank centre and Q
     - 1.58 GHz, 6.45
     - 2.495 GHz, 4.27
   * - Input R, L and C
     - 32.0 ohm, 8.22 nH, 1.086 pF
     - 61.2 ohm, 5.43 nH, 0.747 pF
   * - Noise figure
     - 3.23 dB
     - 2.86 dB
   * - a3 at the gate
     - -99.2 per V2
     - -52.9 per V2

The model holds each band near its centre. Its rejection of the other band is 21.40 dB in
GNSS mode and 10.37 dB in BLE mode at tt (``make sweep``), against 22.75 and 9.84 dB on the
transistors (signoff run, sp), because one tank cannot follow both skirts of each response.
At 100 MHz it reads -17.2 dB (GNSS) and -23.9 dB (BLE) against -26.9 and -26.6 dB on the
transistors, and at 10 GHz -39.9 and -31.6 dB against -23.8 and -21.8 dB (curves at tt), so
it is optimistic above the bands. Its S11 follows one series RLC and can be off at the BLE
band edges, its noise figure holds at the centres only, and its cubic holds the intercept at
-35 dBm a tone only (see above). Use the transistor benches for blockers far from the bands,
for strong signals and for stability.

Layout
------

lna_core, bank_in and bank_load are drawn from the PDK's device generators by short Magic
scripts (``make layout``), and every figure above simulates their extracted netlists.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Block
     - Area
     - Contents
   * - lna_core
     - 9345 um2
     - M1 in a 7 by 32 array with dummies, M2 and M3 above it, M3 and the limiter pair in one
       deep n-well, the pair as one row of alternately gated fingers in its own p-well, Cdc as
       four 20.5 um MIM units
   * - bank_in
     - 6678 um2
     - the stack and its MIMs symmetric about one axis, in a substrate tap ring on s
   * - bank_load
     - 8441 um2
     - as bank_in, with two MIM units a side, its tap ring on vss

.. image:: plots/layout_lna_core.png
.. image:: plots/layout_bank_in.png
.. image:: plots/layout_bank_load.png

Resistance that no simulation holds
-----------------------------------

The PDK's MOS models have no gate resistance, and a capacitance-only extraction carries no
strap resistance. Both were estimated by hand from the drawn geometry. M1's gate comes to
1.74 ohm with the typical poly contact and 2.14 ohm with the 229 ohm contact of res high
(210 fingers of 1.15 um with one contact a finger, plus bars, spines, trunk and poly necks).
The bank straps come to 0.90 ohm in bank_in and 0.72 ohm in bank_load. Added to copies of the
cells at ss_hot (``make review``, schematic), they raise the GNSS noise figure by 0.13 dB, so
about 4.7 dB is expected at ss_hot against the 5.0 dB limit. A later reading of the drawn
shapes with every term at res high and 85 C put M1's gate at 2.59 ohm, the bank paths at 0.88
to 1.24 ohm and M1's source path to s at 0.46 ohm (design review, R28). Those figures, and the
straps of M3, the limiter and the gain-step switches, are not yet in any run.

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
