BegIF Trimmed Bandpass
======================

BegIF Trimmed Bandpass is a fully differential fourth-order gm-C bandpass
filter for the 10.7 MHz IF of an FM receiver, delivered as a hard macro on
SKY130 with the 1.8 V devices. Two synchronously tuned biquads of Q = 8 are
cascaded, which gives a -3 dB bandwidth near 0.86 MHz and 0 dB of gain at the
centre. Process, supply and temperature move the centre by up to 30%, so the
digital baseband trims it at power-up with a 6-bit capacitor code shared by
all four integrating nodes. A static pin, ORDER6, adds a third biquad for a
sixth-order response. The macro needs a 10 uA reference current and draws
about 1.3 mA from the supply, or 2.0 mA in the sixth-order mode.

Block diagram
-------------

::

                 biquad 1                                 biquad 2
          +--------------------------+          +--------------------------+
   INP -->| Gin -> A <-- 8 units <- B |-- mp -->| Gin -> A <-- 8 units <- B |--> OUTP
   INN -->| Gq on A    A -> 8 units -> B |-- mn -->| Gq on A    A -> 8 units -> B |--> OUTN
          +--------------------------+          +--------------------------+
   TRIM5..TRIM0 --> 6-bit capacitor bank on every integrating node (A and B)
   IREF ----------> bias: VBN, VBNC, VBPC, and VCM for the driving stage

Every integrating node is one integrator: eight unit transconductors in
parallel, a common-mode feedback amplifier that senses the node through
1.3 Mohm poly resistors, and a trim bank. The input (Gin) and damping (Gq)
transconductors of each biquad are one unit each, and a 100 kohm poly
resistor across node A adds damping for the excess phase of the units. The
unit transconductor is a degenerated pair whose sources are fed by their own
current mirrors, with a double current copy so that the two outputs carry
equal and opposite currents.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.71 to 1.89 V
   * - INP, INN
     - input
     - differential input, DC-coupled at VCM, driven through at most 500 ohm
       a side
   * - OUTP, OUTN
     - output
     - differential output at VCM, rated for one unit transconductor input and
       50 fF a side
   * - TRIM5 to TRIM0
     - input
     - static CMOS trim code, TRIM5 the MSB; a higher code adds capacitance
       and lowers the centre
   * - ORDER6
     - input
     - static CMOS mode pin; low for the fourth-order filter, high for the
       sixth-order filter of three biquads
   * - IREF
     - input
     - 10 uA reference current sunk into the macro
   * - VCM
     - output
     - common-mode reference for the stage that drives INP and INN; about
       245 kohm source resistance at tt (226 kohm at ff_hot, 262 kohm at
       ss_cold; the bias cell alone from its 10 uA reference, AC at 1 kHz,
       run once outside CI) with 1.25 pF to VSS, so it may drive gates only

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Minimum
     - Typical
     - Maximum
   * - Supply voltage
     - 1.71 V
     - 1.80 V
     - 1.89 V
   * - Junction temperature
     - -40 C
     - 27 C
     - 85 C
   * - Reference current
     -
     - 10 uA
     -
   * - Tone amplitude at the input, each of two tones
     -
     -
     - 100 mVpp differential

Electrical characteristics
--------------------------

Figures marked extracted come from ngspice runs of the whole filter in which
all four integrators are the netlist extracted from the drawn integrator
(capacitance only), and the bias cell, the Gin and Gq units and the wiring of
the biquads are schematic with estimated wire loads. Figures marked model come
from the Python model described below. Noise figures are estimates from
ngspice .noise, which has no noise of large-signal or clocked operation.
Unless stated otherwise, the corners are tt (1.8 V, 27 C), ss_cold (ss,
1.71 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.89 V, 85 C,
resistors and capacitors low), and a range gives the least and greatest
value over the three. The table is from the sign-off run of revision
646b482. The plots and the sections on trim, trim yield and drift below are
from the revision before the sixth-order mode cells, whose centre at code 23
read 0.6 to 0.7% higher on the transistors.

.. list-table::
   :header-rows: 1
   :widths: 30 17 17 14 22

   * - Parameter
     - Specification's limit
     - Value
     - Source
     - Bench, corner
   * - Centre frequency after trim (geometric mean of the -3 dB edges)
     - 10.5395 to 10.8605 MHz
     - 10.633 to 10.688 MHz
     - extracted
     - trim, all three
   * - -3 dB bandwidth after trim
     - 0.7 to 1.0 MHz
     - 0.720 to 0.973 MHz
     - extracted
     - trim, all three
   * - Gain after trim, 10.6 and 10.8 MHz tones
     - -4 to 4 dB
     - -2.42 to 3.06 dB
     - extracted
     - trim, all three
   * - Gain at 10.7 MHz from power-up at code 23
     - -3 to 3 dB
     - 0.49 dB
     - extracted
     - tone, tt
   * - IM3, tones at 10.6 and 10.8 MHz, 100 mVpp each
     - at most -32 dBc
     - -41.6 to -40.8 dBc
     - extracted
     - trim, all three
   * - Attenuation at 12.7 MHz below the centre, after trim
     - at least 18 dB (stretch)
     - 17.4 to 22.0 dB, missed at ss_cold
     - model
     - model, all three
   * - Input-referred noise, 9.7 to 11.7 MHz, at 85 C
     - at most 300 uVrms (stretch)
     - 1063 uVrms, missed
     - extracted, .noise estimate
     - noise, tt at 85 C
   * - Supply rejection of 10.7 MHz ripple through 1 ohm and 3 nH, worst of
       20 mismatch samples
     - at least 30 dB
     - 32.5 dB
     - extracted
     - psrr, tt
   * - Output offset over 20 mismatch samples
     -
     - 46.0 mV worst, 17.0 mV rms (before the mode cells)
     - extracted
     - psrr, tt
   * - Supply current
     - at most 2.0 mA
     - 1.341 mA
     - extracted
     - tone, tt
   * - Phase margin of each CMFB loop, codes 0 and 63
     - at least 50 deg
     - 71.4 to 84.6 deg
     - extracted
     - cmfb, all three
   * - Common mode 10 us after the supply ramp, from VCM
     - at most 50 mV
     - 1.1 to 5.6 mV
     - extracted
     - tone, all three
   * - Trim range, centre rise from code 23 to code 0
     - at least 30%
     - 43.4 to 46.3%
     - extracted
     - range, all three
   * - Trim range, centre fall from code 23 to code 63
     - at least 30%
     - 34.5 to 35.7%
     - extracted
     - range, all three
   * - Bandwidth after trim, ss at 1.71 V and 85 C, resistors and capacitors
       high
     - 0.7 to 1.0 MHz
     - 0.794 MHz
     - extracted
     - bandwidth
   * - Bandwidth after trim, ff at 1.89 V and -40 C, resistors and
       capacitors low
     - 0.7 to 1.0 MHz
     - 0.831 MHz
     - extracted
     - bandwidth
   * - Centre frequency at code 23, model against transistors
     - within 1%
     - 0.11 to 0.18%
     - model
     - model, all three
   * - Share of 1000 model dies a corner whose searched code meets the
       centre-frequency row
     - at least 95%
     - 99.0 to 99.3%
     - model
     - model, all three

The transistor figures are those of the sign-off run of `signoff run
signoff/begif.toml` in a clean-clone CI run, and the model figures are those
of its model bench. The noise and the attenuation at ss_cold, both stretch
rows, are missed. Supply rejection meets the specification's 30 dB in the
20 samples of the sign-off run (median 38.4 dB), but reads 29.0 dB in the
worst of 60 samples of another seed, so a die can fall short of it. The
figures hold at the three corners above and at the crossings named in the
table. The bandwidth at ss_cold and ff_hot lies 30 and 15 kHz inside the
row. These are dies without mismatch. Mismatch that tunes the two biquads
apart widens the band at ss_cold and narrows it at ff_hot, so such a die can
leave the bandwidth row after trim, with its centre still in its row. At the
skewed process corners (sf and fs, at 1.71 V and 85 C and at
1.89 V and -40 C) and at the crossings of passives against transistors at
the ends of temperature, the trim bench on the extracted integrator (run
once, outside CI) meets every row except the bandwidth at two of them. It
reads 1.028 MHz at sf, 1.89 V, -40 C, and 0.658 MHz with 4.82 dB of gain
at ss, 1.71 V, 85 C with resistors and capacitors low, so a die there can
leave the bandwidth row (README, "Skewed process corners and crossings"). The plots
below are drawn by begif/plot.py (`make datasheet-plots`) from the same
sign-off run and from the codes bench at the three corners, and the layout
by `make layout-plot`.

Centre frequency and trim
-------------------------

.. image:: trimmed_response.png
   :alt: response after trim at the three corners

The response above is the AC run of the trim bench at the searched code of
each corner (codes 23 at tt, 4 at ss_cold and 43 at ff_hot), on the extracted
integrator.

.. image:: centre_code.png
   :alt: centre frequency against trim code, model and transistors

The lines are the model's centre at every code, and the points are the
transistors' at every eighth code (codes bench, whole filter AC on the
extracted integrator, `make datasheet-plots`). The grey band is the
centre-frequency row. The bank's small bits carry the fixed parasitic of
their switch and bottom-plate pull-down, so bit 0 adds 0.86 of a unit and
the step from code 15 to code 16 is 1.55 units, against 1 for the other
codes. The same holds at every major carry to a lesser degree.

Trim procedure
~~~~~~~~~~~~~~

The baseband finds the code by successive approximation from the MSB, with one
comparison a bit:

1. Power the macro up and wait 10 us for the common mode to settle.
2. For each bit from TRIM5 down to TRIM0, set the bit on top of the bits
   kept so far, wait at least 1 us, and apply two tones at 10.2 and
   11.2 MHz at the input, each 20 mVpp differential.
3. Let the tones settle for 3 us, then measure both output amplitudes over
   5 us. Keep the bit when A(11.2 MHz) is at least 0.796 A(10.2 MHz)
   (-1.98 dB), and clear it otherwise.

The result is the largest code whose centre lies at or above 10.609 MHz
(10.7 MHz less 0.85%). For a die without mismatch the trimmed centre
therefore lies between -0.85% and about +0.4% of 10.7 MHz, and up to
about +1.5%, at or just above the row's upper edge, where the search stops
at code 15. The wait after a
code change covers the common-mode step of the bank, which reaches 257 mV
at ss_cold and settles within 10 mV in 0.31 us (codestep bench, code 0 to
32). The search of the baseband is begif/search.py, which the trim bench
drives on transistors and the model bench on model dies. The trim bench
takes the two amplitudes of each trial from an AC run at 10.2 and
11.2 MHz. The same steps run with two-tone transients (`make twotone`)
returned the same codes at tt, ss_cold and ff_hot.

Trim yield
~~~~~~~~~~

.. image:: trim_error.png
   :alt: centre error after trim over the model dies

The model bench generates 1000 dies at each corner from a fixed seed. A die
moves the gm of each of the four integrators by its own normal draw of
3.82%, twice the 1.91% spread of the centre that the first cut showed over
the 20 mismatch samples of the psrr bench, because the centre follows the
mean gm of four integrators. The draw is kept as a margin over the spread
of the centre in the psrr samples of later cuts.
Supply and temperature stay at the corner's values, since a die is trimmed
and read at the same supply and temperature. Each comparison of the search is
off by a uniform error of up to 0.1 dB.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Share meeting the row
     - Searched code, no mismatch
     - Error at code 23, worst
     - Error at code 23, spread
     - Error after trim, worst
     - Error after trim, spread
   * - tt
     - 99.6%
     - 23
     - -6.7%
     - 2.0%
     - -1.83%
     - 0.47%
   * - ss_cold
     - 99.1%
     - 4
     - -30.8%
     - 1.5%
     - -2.19%
     - 0.59%
   * - ff_hot
     - 99.4%
     - 43
     - +36.8%
     - 2.6%
     - -2.41%
     - 0.38%

Errors are against 10.7 MHz, and the spread is one standard deviation. Every
miss lies below the row. The misses are dies whose two biquads are tuned
apart by the mismatch, which tilts the response and moves the point at which
the tone ratio crosses its threshold. The model bench lists each miss with
its four gm draws, its code and its centre before and after trim.

About tt, a second set of 1000 dies spreads every gm uniformly by 0.82 to
1.18 and the capacitance by 0.885 to 1.115, a range of the centre (0.74 to
1.33 times typical) that covers the three corners and the slow-hot and
fast-cold crossings, with the same mismatch. Of these, 98.6% meet the row.
Three of the 14 misses sit at code 15, where the step to code 16 is wider
than the row, and one of them lands above the row (10.865 MHz).

Drift after trim
~~~~~~~~~~~~~~~~

A die trimmed at 27 C keeps its code when the temperature changes. At tt the
search returns code 23, and the centre at that code reads as follows (model
bench at tt from the sign-off run, and model and codes benches taken to -40
and 85 C with `make drift`):

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Temperature
     - Model
     - Transistors
     - Change from 27 C, transistors
   * - -40 C
     - 10.132 MHz
     - 10.143 MHz
     - -4.62%
   * - 27 C
     - 10.624 MHz
     - 10.634 MHz
     -
   * - 85 C
     - 10.783 MHz
     - 10.789 MHz
     - +1.46%

The centre falls by about 0.07% per kelvin below 27 C and rises by about
0.025% per kelvin above it. A die trimmed to the low end of its window
(10.7 MHz less 0.85%) keeps 0.65% to the lower edge of the centre-frequency
row, and one trimmed to the high end keeps about 0.6% to the upper edge, so
the baseband should trim again when the die has cooled by more than 8 K or
warmed by more than 20 K since the last trim. The 8 K and 20 K hold for a
trim at 27 C or above, and not for a die whose search stopped at code 15,
which may sit at the upper edge of the row already (Trim procedure). The
slopes are those about 27 C and the centre changes faster at cold, so a die
trimmed below 27 C is trimmed again whenever it has warmed.

Sixth-order mode
----------------

With ORDER6 high a third biquad follows biquad 2 and drives the outputs
through the output multiplexer, damping is added across node A of every
biquad, and the same trim code sets all six integrating nodes. With ORDER6
low the third biquad draws no current and its nodes are parked at the level
of VCM. ORDER6 is a static pin. After it changes, the baseband should wait 10 us
and trim again, because the two modes centre at different codes. The trim procedure and its
threshold are the same in both modes.

.. image:: modes_response.png
   :alt: response in both modes at code 23, tt

The plot is the ac6 bench at code 23 and tt (`make sim`). The figures below
are from the sign-off run of signoff/begif6.toml, whose rows are the
project's own.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 12 22

   * - Parameter
     - Limit
     - Value
     - Source
     - Bench, corner
   * - Centre frequency after trim
     - 10.5395 to 10.8605 MHz
     - 10.682 to 10.728 MHz
     - extracted
     - trim6, all three
   * - -3 dB bandwidth after trim
     - 0.7 to 1.0 MHz
     - 0.733 to 0.959 MHz
     - extracted
     - trim6, all three
   * - Attenuation at 12.7 MHz against the peak, after trim
     - at least 22 dB
     - 20.44 dB (missed) to 26.06 dB
     - extracted
     - trim6, ss_cold to ff_hot
   * - IM3, 10.6 and 10.8 MHz at 100 mVpp each
     - at most -32 dBc
     - -42.0 dBc
     - extracted
     - trim6, tt
   * - Gain after trim, 10.6 and 10.8 MHz tones
     - -4 to 4 dB
     - -3.58 to 2.93 dB
     - extracted
     - trim6, all three
   * - Peak gain at code 23
     - -1 to 1 dB
     - 0.71 dB
     - extracted
     - ac6, tt
   * - Supply current
     - at most 3.0 mA
     - 2.022 mA
     - extracted
     - mode6, tt
   * - Common mode 10 us after each ORDER6 edge
     - at most 50 mV
     - 34.4 mV
     - extracted
     - mode6, ff_hot
   * - CMFB phase margin, six loops at codes 0 and 63
     - at least 50 deg
     - 69.9 deg
     - extracted
     - cmfb6, ff_hot
   * - Input-referred noise, 9.7 to 11.7 MHz, a .noise estimate
     - at most 300 uVrms (stretch)
     - 1219 uVrms
     - extracted
     - noise6, tt at 85 C

The attenuation at ss_cold misses the row, because the bandwidth there is
the widest of the three corners. Supply rejection in this mode reads
31.48 dB at the worst of 20 mismatch samples at tt (psrr6 bench run alone).

Model
-----

The model holds the node equations of one biquad, differential and at every
frequency,

.. math::

   Y_a V_a = K_{in} u + K_{ab} V_b, \qquad Y_b V_b = K_{ba} V_a,

so that V_a / u = K_in Y_b / (Y_a Y_b - K_ab K_ba), and the filter is two
such biquads in cascade. Y_a and Y_b are the admittances of the two
integrating nodes, holding their capacitance, the output conductance of the
units, the damping and the phase lead of the bank, and K_ab, K_ba and K_in
are the complex transconductances into them, holding the lag of the units.
A bank bit adds its own complex step to both admittances. Every parameter is
taken from ngspice runs at the corner being judged, through the netlist that
the sign-off run supplies:

* Node A and node B of a biquad, each with the other node held at VCM: AC runs
  with a current injected into the node at code 0 and at each single bit, and
  with the held node or the input driven. These runs use the extracted
  integrator with its loads as in the biquad.
* .noise of each node at code 23, which gives the noise current of the node
  from its noise voltage and its admittance.
* A DC sweep of one unit's differential output current against its input,
  fitted by an odd polynomial within 150 mV, whose third-order term gives the
  distortion current of every unit from its own input phasors.

.. list-table:: Model parameters at 10.7 MHz and code 23, differential
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - Node A capacitance
     - 1.817 pF
     - 2.058 pF
     - 1.596 pF
   * - Node A conductance (damping, units, sense)
     - 24.03 uS
     - 21.41 uS
     - 26.87 uS
   * - Node B capacitance
     - 1.798 pF
     - 2.037 pF
     - 1.580 pF
   * - Node B conductance
     - 2.64 uS
     - 2.73 uS
     - 2.76 uS
   * - Integrator gm (eight units)
     - 121.2 uS
     - 100.8 uS
     - 137.6 uS
   * - Integrator lag
     - 47.3 mrad
     - 44.3 mrad
     - 50.0 mrad
   * - Input unit gm
     - 15.20 uS
     - 12.91 uS
     - 17.29 uS
   * - Bank bit 0 capacitance
     - 21.7 fF
     - 25.4 fF
     - 18.2 fF
   * - Bank bit 5 capacitance
     - 804.6 fF
     - 928.5 fF
     - 692.2 fF
   * - Bank bit 5 lead conductance
     - 0.556 uS
     - 0.785 uS
     - 0.389 uS
   * - Unit gm curve, g1
     - 15.20 uS
     - 12.93 uS
     - 17.27 uS
   * - Unit gm curve, g3
     - -1.45 uA/V^3
     - -1.54 uA/V^3
     - -1.52 uA/V^3

The model's IM3 reads -46.2, -47.5 and -45.1 dBc at the three corners,
against -42.5, -40.2 and -45.2 dBc from the transistors. The model takes
distortion from the static gm curve alone, so it leaves out what the output
swing and the units' internal poles add, which grows at ss_cold. The
transistor figure is the one that the IM3 row judges. The model's noise at
85 C (tt, `make drift`) is 1191 uVrms, against 1188 uVrms from .noise on the
whole filter in the sign-off run.

Layout
------

.. image:: integrator_layout.png
   :alt: drawn integrator

The integrator is 207 x 210 um. The trim bank fills the lower part, its two
sides mirror images about the centre line within a ring of dummy
capacitors. The eight units sit in a row above it, every second one mirrored,
and the CMFB amplifier is on top. The drawn integrator passes DRC with no
errors and matches its schematic in LVS (signoff/integrator.toml).
