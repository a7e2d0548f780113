Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that
the design now carries. The runs are `signoff sim` of the named bench on the
schematic.

Common mode 165 mV under VCM
----------------------------

The first whole-filter operating point (ac bench, tt) put every integrating
node at 0.89 V against a VCM of 1.06 V. The PMOS copies ran at a lower
source-drain voltage than their diode, and the NMOS mirror of the cross path
at a lower drain voltage than its own diode, so each output sank more than it sourced,
by more than the correction devices can take. The CMFB railed, and the common mode fell until the source mirrors left saturation.
The second PMOS copy now has its own cascode and the NMOS diode is a
low-voltage cascode mirror, so both copies see the same drain voltages and the
output DC balances. The correction devices were then widened from 0.5 to
0.57 um so that the CMFB sits at its balance point at typical.

Phase lead too strong, Q low
----------------------------

With the bank switches at L = 0.8 um the series time constant of every
branch was about 0.4 ns, and the first biquad read Q = 6.7 and -1.8 dB at the
centre (ac bench, tt). The phase lead was sized from an estimate of the lag that
was larger than the lag that the ota_ac bench measured. It was cut in
steps while reading the biquad's bandwidth and gain, and is now set against
the measured lag at every corner.

Trimmed bandwidth 1.05 MHz at the slow-hot crossing
---------------------------------------------------

At ss with res and cap high, 1.71 V and 85 C, the first cut trimmed to about
1.05 MHz of bandwidth and -3.9 dB (ac bench at codes 0 to 8), against the
specification's 1.0 MHz, while the locked corners passed. Two causes added
up. The PMOS output cascodes (W = 2, L = 0.35 um) lost most of their gain when
hot, so the output conductance of a unit rose from 0.26 to 0.36 uS while its
gm fell 13%. The switch resistance of the bank, which set all of the phase lead,
rose 51% there. The fix has four parts:

- PMOS mirrors at L = 0.35 um in place of 0.5 um, which cut the lag at
  typical from 31 to 23 mrad and so the phase lead that must cancel it.
- PMOS output cascodes at L = 0.5 um, with VBPC re-sized so that both the
  copy and the cascode stay saturated at 1.71 V.
- A phase lead split between a wide switch (W = 1.26 um for a unit branch,
  L = 0.15 um, about 0.8 kohm) and a res_high_po of about 1.9 kohm in series
  with it, which varies less over process and temperature than the switch.
- CMFB sense resistors of 1.5 Mohm in place of 1 Mohm, which takes 0.3 uS of
  loss off every node.

The crossing now trims to 0.98 MHz (bandwidth bench at ss_cold taken to
85 C, in the sign-off run), and the project row bandwidth_slow_hot holds it
there. The margin is small, and the crossing stays the corner to watch.

Common mode and centre off with unmatched cascodes
--------------------------------------------------

When the first output cascode was lengthened, the cascode of the second copy
was left at its old size. The two PMOS copies then ran at different drain
voltages, and with L = 0.35 um their currents differ by several percent. At
typical the outputs sat 86 mV under VCM, and over 20 mismatch samples the
centre at code 23 spread from 10.1 to 12.4 MHz, with the CMFB out of range
in six samples (psrr bench). Both cascodes now have the same size, and in the
sign-off run the centre over the same 20 samples lies between 10.1 and
10.9 MHz.

PMOS cascode out of saturation at 1.71 V
----------------------------------------

With the longer output cascodes, the ota_op bench at the slow-hot crossing
read the PMOS cascode margin at -91 mV with one VBPC sizing and the PMOS copy
at -45 mV at ff_hot with another, because the cascode's gate-source voltage
tracks the corners differently from the VBPC diode. VCM was lowered by 70 mV
(the replica's source offset went from 0.30 to 0.26 V, which leaves the source
mirrors at least 115 mV above saturation at every corner), and the VBPC diode
is now W = 1.25, L = 1.5 um.

Supply rejection 29.9 dB in one mismatch sample
-----------------------------------------------

The psrr bench read 29.9 dB in the worst of its 20 samples at tt, against the
specification's 30 dB. VBPC, the gate of every PMOS cascode, was held by a
diode alone and so did not follow VDD at 10.7 MHz, and VCM carried about
0.2 V/V of the ripple into every common-mode loop. A 1 pF MIM from VBPC to
VDD and a 1.8 pF MIM from VCM to VSS raised the worst sample to 32.9 dB
(psrr bench). After the later changes to the CMFB the sign-off run reads
31.4 dB in its worst sample.

Larger correction share made slow-hot worse
-------------------------------------------

The common mode at ss_cold sat 44 mV under VCM (tone bench), close to the
startup row's 50 mV, because the CMFB loop has only about 25 dB of DC gain.
Doubling the correction devices and the balance sinks (0.4 ib a side) halved
that error, but the extra current through the PMOS cascodes took their
margin at 1.71 V and 85 C and widened the bandwidth there to 1.1 MHz. The
share went back to 0.2 ib, and the balance sinks were made 23% weaker
(L = 1.3 um) so that the CMFB works about its balance point. The static
common-mode error is now within 26 mV of VCM at every corner and crossing.

Resistor lengths sized on the wrong model library
-------------------------------------------------

When the poly resistors took the generator's device names
(res_high_po_0p35 and its wider variants), their lengths were first sized
with the kit's sky130.lib.spice, in which res_high_po_0p35 reads about 10%
above res_high_po at w = 0.35 um. The degeneration resistor went to
l = 51 um, and the centre at code 23 rose from 10.65 to 11.68 MHz (range
bench, tt). signoff simulates with the kit's combined models, in which the
two names agree within 0.1% at every length that the design uses, so the
lengths went back to the values of the generic device (57 um for the
degeneration, 1 um for the unit branch of the bank) and were set from those
models for the other widths.

Wider correction device widened the slow-hot bandwidth
------------------------------------------------------

To lift the saturation margin of the correction device at ff_hot from 29 to
over 100 mV, the correction devices were doubled to W = 1.14 um and the cmfb
loads to W = 8 um, which keeps their current ratio, and VBPC was lowered.
The ota_op margins passed at the three corners, but the trimmed bandwidth at
the slow-hot crossing rose from 1.0 to 1.17 MHz (bandwidth bench at ss_cold
taken to 85 C, schematic), and by swapping one cell at a time the wider
correction device was found to be the cause on its own. Both sizes went back,
and VBPC stays where the slow-hot crossing needs it. The margins that this
leaves are in the README.

Extracted wiring lowered the centre by 14%
------------------------------------------

The first extraction of the drawn integrator put the centre at code 23 at
9.32 MHz against 10.81 MHz on the schematic (range bench, tt), and code 0
could no longer reach 10.7 MHz at ss_cold. Each unit capacitor carries about
3.3 fF of fringe from its top-plate wiring to its own bottom plate, which
scales with the code, and each output has about 130 fF of fixed wiring to VSS,
VBPC and the other output. The fixed branch went from 43 to 32 unit
capacitors, with the resistor and switch of a 32-unit bit, and the extracted
centre at code 23 is now 10.87 MHz with a range of +47.9% and -36.3% at tt.

Output strap beside VBPC
------------------------

In the first drawing of the unit, outp ran beside the vbpc strap and outn
beside an internal node, so over the eight units the extracted integrator
coupled 21.1 fF from VBPC to outp and 1.7 fF to outn. VBPC is bypassed to
VDD and follows the supply ripple, so that difference alone was worth most
of the 30 dB of supply rejection. The straps of the channel were reordered
so that vbpc runs between outn and outp, each output with a branch node on its
other side. The extracted couplings are now 21.1 and 19.4 fF.

Units shifted when placed from their GDS
----------------------------------------

The first assembly placed each unit by moving its bounding box. A cell read
back from GDS has no fixed box, so its box started 0.315 um above the cell's
origin, every unit landed 0.315 um high, and the output risers' vias fell on
the wrong straps. LVS reported outp shorted to outn and to vbpc. The units are
now placed by their origin, with the mirrored ones offset by the unit width.

Extracted units lag 40 mrad
---------------------------

With the extracted integrator the power-up tone at code 23 read 4.4 dB
against the function row's 3 dB (tone bench, tt). The ota_ac bench on the
extracted unit reads 40.3 mrad of lag at 10.7 MHz against 25.5 mrad on the
schematic, from the wiring of the diode, copy and mirror nodes, which raises
Q by about 30%. A res_high_po across node A of each biquad adds the damping
back, and it follows the degeneration of the units over the res corners. At
251 kohm (about 4 uS) the slow-hot crossing trimmed to 1.005 MHz (bandwidth
bench at ss_cold taken to 85 C), so it went to 285 kohm, which reads
0.977 MHz there and 0.829 MHz at the fast-cold crossing.

Supply rejection 23.9 dB with the extracted integrator
------------------------------------------------------

The first psrr run on the extracted integrator read 30.2 dB in its worst
sample (sample 14), but with Q about 30% high, which flatters a figure taken
against the passband gain. With the damping resistor at 251 kohm the draw
read 23.7 dB in sample 4, whose output offset is 58 mV, and 31.3 dB in the
next worst sample; at its final 285 kohm the sign-off run reads 23.9 and
31.6 dB. Every added device draws its mismatch from the same sequence,
so each change of the netlist also redraws the 20 samples. Three attempts
were made, each on the worst sample of its draw, rerun by hand from the psrr
bench's own deck:

1. An ideal 1 nF from VDD to VBPC raised sample 14 from 30.2 to 33.2 dB, so a
   second 1 pF MIM bypass went into the bias block.
2. On sample 4, ideal bypasses of VBPC, VCM and VBN moved the figure by
   +1.0, 0.0 and -0.1 dB, and correction gates held to VDD by -0.1 dB, so the
   bias nodes are not the path.
3. On sample 4 the differential ripple is 5.6% of the supply ripple at node B
   of the second biquad and at the output, against 1.1% in the first biquad
   and 1.4 to 1.6% of common mode at every node, so it is made in the second
   biquad's own units. Cancelling the 58 mV offset with an ideal current at
   node B left 21.0 dB, and feeding Gin and Gq alone from a clean supply gave
   12.4 dB, so the supply dependence of the units' mismatch currents is the
   path, and the units partly cancel each other.

A later analysis, also by hand and outside CI, looked for the path:

4. On sample 4 of the sign-off draw, the mismatch of the second biquad's
   node B integrator alone was removed (its devices at mismatch factor 0):
   the figure rose from 23.9 to 32.9 dB and the output offset fell from 58 to
   0.2 mV. Removing the mismatch of its node A integrator, of its Gin and Gq,
   or of the whole first biquad gave 25.4, 23.5 and 25.3 dB. Ideal bypasses
   of VBNC alone and of all four bias nodes gave 24.7 and 26.0 dB. With no
   mismatch at all the extracted filter reads 44.9 dB, so the layout adds
   little of its own.
5. One schematic unit, its outputs held at VCM, over 42 mismatch draws,
   gives a differential current from the supply of 57 nA/V rms at
   10.7 MHz, in phase with the ripple and 7% per volt of its own DC output
   offset, whichever group of devices carries the mismatch. Most of it
   passes the drain conductance of the PMOS output cascodes (xmk and xmj):
   cascodes of W = 4, L = 1 um and W = 6, L = 1.5 um cut it to 33 and
   26 nA/V, and an ideal VBPC that moves 5% more than VDD at 10.7 MHz to
   17 nA/V. VBPC lowered by 60 mV gave 53 nA/V.
6. The whole filter does not follow the single unit. In the psrr deck of
   sample 4, VBPC moves 0.913 of the supply ripple at 10.7 MHz, but an
   ideal VBPC that moves 1.03, 1.05, 1.07, 1.087 or 1.137 times the ripple
   gave only 24.2, 24.4, 24.6, 24.8 and 25.3 dB. A unit without mismatch
   driven by 50 mV of differential input shows the same 7.5% per volt on
   its signal current, and inside the loop every unit carries the DC
   current that cancels the offsets of the others, which is the likely
   reason why the cascode path largely cancels in the filter. With the node B integrator of the second biquad wrapped so that
   the mismatch of one device group at a time could be removed (the
   wrapping redraws that integrator, to 26.0 dB and 9 mV of offset), only
   its NMOS mirrors moved the figure, to 28.2 dB with 0.04 mV of offset.
   The pair, source mirrors, PMOS copies, both cascodes, correction
   devices, balance sinks and the CMFB moved it by 0.4 dB at most.

The supply path is therefore spread over the units and rises with their
mismatch, and no single bias node or device group carries it. Units with
less mismatch (larger NMOS mirrors and PMOS copies) are the remaining cure,
and they are a redraw of the unit that needs the phase lead and the damping
tuned again, so the row stays in signoff/pending with its figure.

Common mode past 50 mV at skewed corners
----------------------------------------

The tone bench on the extracted integrator at the skewed process corners
(benches/skewed.toml, outside CI) reads the common mode 10 us after the
supply ramp at 59 mV (sf, 1.71 V, 85 C), 71 mV (sf, 1.89 V, -40 C), 52 mV
(fs, 1.71 V, 85 C) and 69 mV (fs, 1.89 V, -40 C) from VCM, against the
startup row's 50 mV, while the locked corners read at most 26 mV. With one
device type fast and the other slow, the PMOS copies and the NMOS mirror of
each unit no longer balance, and the CMFB loop of about 25 dB DC gain leaves
a few per cent of that imbalance. The CMFB loads were redrawn with
cross-coupled devices at 0.6 of the diode width, which raises the DC loop
gain by about 12 dB, and the same bench now reads 13 to 22 mV at the four
crossings.

Bank step at the major carry
----------------------------

The model bench at tt measured the bank bits at 0.86, 1.89, 3.87, 7.88,
16.05 and 32 units, so the step from code 15 to code 16 is 1.55 units and
moves the centre by about 2.1%, wider than the 1.5% that the search leaves
above its decision point. The small branches lose a larger share of their
capacitance to the parasitic of their bottom plate, which is mostly the gate
of the diode pull-down (W = 0.42, L = 2 um) and is the same in every branch.
About a typical die this costs little (hit_pct 99.4%), but 3 of the 14 misses
of the global spread sit at code 15. A pull-down of L = 0.5 um has a quarter
of the gate area, which by estimate (not simulated) cuts the step to about
1.2 units. It is a redraw of the bank, and the yield rows are met, so the
bank stays as drawn.

IM3 of the model optimistic at ss_cold
--------------------------------------

The model takes distortion from the DC gm curve of one unit and the internal
amplitudes of each biquad. It reads -42.6, -43.0 and -43.7 dBc at tt, ss_cold
and ff_hot, against -38.9, -36.4 and -43.1 dBc from the two-tone transient on
transistors. The curve is taken with the outputs held at VCM and at DC, so it
leaves out the distortion of the output swing and of the units' internal
poles, which grow as the devices slow. The IM3 row stays judged on the
transistors, and the model's figure is printed as im3_model_dbc for
reference.

Skewed corners after trim
-------------------------

The trim bench on the extracted integrator, run once at the skewed process
corners (benches/skewed.toml, outside CI), fails in two of the four. At fs,
1.71 V and 85 C it trims to code 23 with 1.445 MHz of bandwidth and -9.3 dB
of gain. The ota_op bench on the schematic unit there reads -3 mV of margin
on the PMOS output cascode, -9 mV on the correction device and 27 mV on the
PMOS copy: slow PMOS devices need more source-gate and saturation voltage
than the 0.67 V that VCM leaves them at 1.71 V, while the NMOS cascode keeps
543 mV. At fs, 1.89 V and -40 C it trims to code 30 with -30.8 dBc of IM3,
past the specification's -32 dBc. Both need the output common mode or VCM
to follow the balance of the two device types. The second cut gives VCM a
ceiling from the PMOS stack and doubles the pair's width (see "Source
mirrors short of room under a lower VCM"), and with the stronger CMFB the
trim bench now reads 0.915 MHz, -1.71 dB and -67.9 dBc at fs, 1.71 V, 85 C
and -34.0 dBc at fs, 1.89 V, -40 C (table in the README).

Ripple budget in the filter
---------------------------

A budget of one unit alone ranks offset, not the filter's supply path, so
the budget was built in the whole filter. In copies of the decks that the
psrr bench writes for each sample, every device of the flat extracted
integrator was given the kit's `mult` instance parameter, which divides
only its mismatch terms by sqrt(mult): `mult=4` halves a group's mismatch
and `mult=1e12` removes it, while every other device keeps its draw. With
`mult=1` on all 631 devices the six samples below gave the bench's own
figures to five decimals. The design is that of the NMOS mirrors at W = 2,
L = 1 um, before the second cut, and its 20-sample draw (`signoff sim
signoff/begif.toml psrr --corner tt`) read 29.90 dB in sample 20, 30.26 in
sample 11, 31.89 in sample 12, 32.35 in sample 4, and 37.06 and 37.28 dB in
samples 1 and 5 near the median.

Change of the figure in dB, each group scaled in all four integrators by
0.5 or 0 (column 0.5/20 is sample 20 at 0.5):

================== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ======
Group              0.5/20 0.5/11 0.5/12  0.5/4  0.5/1  0.5/5   0/20   0/11   0/12    0/4    0/1    0/5
================== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ======
input pair          +0.47  +0.01  +0.05  +0.64  +0.44  +0.29  +0.94  +0.00  +0.09  +1.26  +0.89  +0.59
source mirrors      -0.68  +0.26  +0.07  +0.03  +0.54  +0.38  -1.33  +0.46  +0.12  +0.00  +1.12  +0.73
degeneration        +0.00  +0.01  +0.03  -0.00  +0.02  +0.00  +0.01  +0.02  +0.06  -0.01  +0.04  +0.01
PMOS diodes         +0.92  +2.10  +0.82  +4.47  +2.61  +1.05  +2.05  +4.43  +1.17  +13.3  +6.56  +2.05
first PMOS copies   +1.14  +0.74  +0.51  +0.17  -0.20  +1.31  +2.00  +1.50  +0.91  +0.50  -0.36  +1.80
second PMOS copies  +1.35  +0.90  +0.13  +0.11  -0.07  +0.67  +2.41  +1.90  +0.14  +0.32  -0.13  +0.87
PMOS cascodes       +1.00  -0.11  +1.12  -1.03  +1.58  +1.14  +2.11  -0.20  +2.46  -1.93  +3.60  +2.36
NMOS mirrors        +1.16  -0.09  -0.08  +2.08  +0.53  -0.43  +2.38  -0.21  -0.29  +4.72  +1.19  -0.87
NMOS cascodes       +0.20  -0.18  +0.35  +0.08  -0.07  -0.51  +0.39  -0.37  +0.61  +0.17  -0.12  -1.05
correction devices  +0.20  +0.41  -0.04  +0.20  +0.36  +0.44  +0.33  +0.83  -0.13  +0.25  +0.65  +0.97
balance sinks       -0.06  +0.08  -0.12  -0.09  -0.71  -0.12  -0.14  +0.17  -0.31  -0.13  -1.36  -0.28
CMFB                +0.13  +0.29  +0.04  +0.07  +0.03  -0.06  +0.27  +0.53  +0.09  +0.12  +0.10  -0.12
bank                +0.00  +0.01  -0.00  -0.00  +0.00  -0.00  -0.00  +0.01  -0.02  +0.00  -0.01  +0.00
every group                                                   +19.8  +11.9  +5.29  +11.6  +7.71  +10.8
================== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ======

Ranked by the mean change at 0 over the four worst samples, the PMOS diodes
come first (5.2 dB), then the NMOS mirrors (1.9 dB) and the PMOS cascodes
(1.7 dB), with the two PMOS copies next (about 1.2 dB each). Node by node,
each large change comes from one or two integrators: the PMOS diodes of
sample 4 move it by 4.4 dB at node A of the second biquad and 3.1 dB at node
A of the first, those of sample 20 by 2.5 dB at node B of the second, and
the NMOS mirrors of sample 20 by 2.2 dB at node A of the second. The groups
do not add, and some signs are negative (removing the source-mirror mismatch
takes sample 20 down by 1.3 dB), because the units partly cancel each other.
With the four integrators free of mismatch the figure still reads 37.2 to
49.8 dB, set by the Gin and Gq units and the bias, and with no mismatch in
the whole deck it reads 46.4 dB.

The same runs on the second cut (below), whose draw is a different one,
give the same picture on its worst sample 18 (23.41 dB): the integrators
carry the loss (37.25 dB with their mismatch at 0), but no group alone moves
it by more than 2.7 dB (second PMOS copies +2.70, PMOS diodes +2.65, PMOS
cascodes +0.89, NMOS mirrors +0.41 dB).

Supply rejection after the second cut
-------------------------------------

The budget leaves no group that carries the ripple alone, so three changes
were read on the 20-sample draw of the psrr bench (`signoff sim
signoff/begif.toml psrr --corner tt`, extracted integrator). Every change of
the netlist redraws the samples.

1. NMOS mirrors at W = 2, L = 1 um (four times the area at the same W/L and
   current) and the damping resistor shortened from 285 to 170 kohm to take
   back their 9 mrad of lag: worst 29.90 dB (sample 20), median 38.21 dB,
   one sample under 30 dB, against 23.93 dB, 36.96 dB and one sample before.
2. The second cut (pair at twice the width, VCM clamp and filters, CMFB with
   cross-coupled loads, described below): worst 23.41 dB (sample 18), median
   35.05 dB, two samples under 30 dB. Without mismatch the same deck reads
   47.3 dB, up from 44.9 dB, so the systematic part fell. Setting the CMFB
   loads back near plain diodes (cross devices at the minimum width) moved
   samples 18 and 13 by +0.05 and +0.8 dB, so the faster common-mode loop is
   not the cause.
3. Area on the groups that the budget ranks first, estimated with `mult=4`
   (the mismatch of four times the area at constant W/L) on the extracted
   devices of sample 18 and sample 13: the PMOS diodes alone give 24.48 and
   30.20 dB, the diodes and both PMOS copies 26.51 and 32.35 dB. This is the
   most that the area lever gives before its 30 to 45 mrad of lag a unit,
   and scaling every unit and the capacitance by k = 1.45 adds 1.6 dB at
   most.

Area and scale together therefore do not reach 33 dB at the worst sample.
The random ripple current comes from every device group of the units in
about equal shares, so the next cut changes the unit's structure, for
example by isolating the pair drains and the PMOS diodes from the supply
path, and that change will be reviewed before it is drawn. The row stays in
signoff/pending with its figure.

Source mirrors short of room under a lower VCM
----------------------------------------------

The first VCM clamp lowered VCM by 100 mV at fs, 1.71 V, 85 C and took the
source mirrors to 47 mV above saturation there (ota_op), while the PMOS
cascode kept only 51 mV. Doubling the width of the input pair lowers its
gate-source voltage and gave the source mirrors about 50 mV more at every
corner, and a clamp device of twice the width (W = 24 um) lowered the
ceiling enough to lift the cascode to 79 mV. The wider pair raised the
unit's gm from 15.2 to 17.2 uS, so the degeneration resistor went from 57.01
to 67.51 um to keep 15.2 uS (ota_ac, tt).

Lower VBPC raised the unit's gm
-------------------------------

Lowering VBPC for the correction devices at ff_hot raised the unit's gm at
tt from 15.20 to 16.07 uS (ota_ac). The PMOS copies are short (L = 0.35 um),
so their current follows their drain-source voltage, and a lower cascode
gate gives them more. The degeneration resistor, lengthened for the pair
above, takes this back too.

Cold drift after trim doubled
-----------------------------

With the second cut, a die trimmed at 27 C to code 23 reads 3.5% low at
-40 C on the transistors (`make drift`), against 1.7% on the first cut,
while at 85 C it moves by +0.3% instead of -1.4%. The unit's gm follows the
same path (-2.89% at -40 C against -0.98%, ota_ac at tt taken to -40, 27 and
85 C), and the schematic filter at code 23 follows the unit within 0.1%.
Two parts with opposite temperature coefficients make up the unit's gm. The
degenerated pair rises at cold, because the pair's gm rises by about 12%
from 27 C to -40 C and the degeneration falls by 3.4%. The PMOS copy chain
falls at cold, because the copies (L = 0.35 um) sit at 0.30 to 0.36 V while
their diode sits at its own source-gate voltage, which rises by 92 mV from
27 C to -40 C. On the first cut the two nearly cancelled. Swapping each
change of the second cut back alone (schematic, filter at code 23) gave
back 1.30% for the wider pair with its longer degeneration, which follows
1/R more and the pair's own gm less, 0.51% for the lower VBPC, which takes
room from the copies, and 0.10 and 0.09% for the VCM clamp and the CMFB
loads. The NMOS mirrors, the VCM filter, the damping resistor and the bank
gave none, and the four recoveries add up to the 1.98% between the cuts.

Putting the pair or VBPC back gives up the room that they were made for
(the source mirrors keep 24 mV, or the correction device 21 mV, at fs,
1.71 V, 85 C). Longer PMOS diodes and copies at the same W/L (W = 2.4,
L = 0.42 um, degeneration re-found for 15.2 uS) take the cold drift of the
second cut from -3.49% to -2.53% on its extracted wiring, but add 4.6 mrad a
unit. With the damping left at 170 kohm the filter trimmed at fs, 1.89 V,
-40 C reads 0.715 MHz and -30.6 dBc of IM3, past the specification's
-32 dBc, and with the damping shortened to restore the bandwidth the trimmed
bandwidth at sf, 1.89 V, -40 C reaches 1.022 MHz. The third cut lowers VBPC
once more and already spends the bandwidth spread on its longer cascodes
(see "Q spread with the longer cascodes"), so the copies were not
lengthened, and its drift grew as the trace predicts: `make drift` reads
-4.62% at -40 C and +1.46% at 85 C on the transistors (code 23, 10.143,
10.634 and 10.789 MHz), against -3.49% and +0.31% on the second cut. The datasheet states the drift of this revision and the rule
for a new trim.

Ripple current by source
------------------------

Before the third cut, the ripple current of every branch of one unit was
traced to its source in the nominal psrr deck (schematic integrator, code
33, tt, no mismatch, second cut), with 0 V sense sources in every branch of
one half of the unit at node A of the second biquad. Each branch current was
split with the devices' own operating-point admittances and the measured
node ripple, and every split adds up to the sensed current within 3%. The
ripple is per volt of VDD inside the macro at 10.7 MHz.

======================================= ======== ========= ==========================================================
Branch                                  DC (uA)  uA/V      Largest sources (uA/V)
======================================= ======== ========= ==========================================================
Pair and diode                          6.11     0.170     VBN at the source mirrors 0.090, diode-node capacitance 0.081
First PMOS copy                         5.31     0.446     drain error at pa 0.373, diode-node error 0.138
Second PMOS copy                        5.48     0.342     drain error at pc 0.260, diode-node error 0.142
Correction device                       1.24     0.201     VCMFB error 0.243 (16% of its DC per volt)
PMOS cascode into the output            6.55     0.462     the two branches above, and 0.077 through its drain junction
NMOS cascode out of the output          6.55     0.413     the second copy mirrored, VBNC error cancelled in the mirror
======================================= ======== ========= ==========================================================

The copy drains pa and pc miss VDD by 6.2% and 4.7%. About 70% of that comes
from the finite gain of the PMOS cascodes (gm/gds of 16 and 24 at W = 2,
L = 0.5 um), whose drains sit on quiet nets, and about 30% from VBPC, which
misses VDD by 2.3%. VCMFB misses VDD by 2.4%, VBNC carries 10.6% of the
ripple (cancelled inside the NMOS mirror to 0.007 uA/V), and the diode node
holds 1.19 fF towards quiet nets.

Each source was then removed in all 36 units of copies of the decks, with
ideal elements only, so that no removal redrew the mismatch (every copy
reproduced its sample's figure and DC offset). The change of the figure,
median over the four worst of 20 schematic samples of seed 1070 (29.81 to
32.12 dB) and over the three worst of 20 extracted samples of the same seed
(27.73 to 33.76 dB):

=============================================================== ========= =========
Removal                                                         Schematic Extracted
=============================================================== ========= =========
copy output conductance cancelled at AC, re-centred by the code +5.45 dB  +1.36 dB
VBPC held to VDD by 1 nF                                        +0.46 dB  +3.34 dB
VBPC driven at 1.06 times the ripple                            +1.82 dB  +6.24 dB
VCMFB held to VDD by 1 nF                                       +0.99 dB  +3.33 dB
VBPC and VCMFB held together                                    +1.41 dB  +7.57 dB
diode-node capacitance to quiet nets removed                    +0.88 dB  not run
VBNC held to VSS by 1 nF                                        +0.53 dB  +1.15 dB
VBN held to VSS by 1 nF                                         +0.53 dB  -0.42 dB
7 fF more from each diode node to VSS                           -3.82 dB  -0.63 dB
7 fF more from each diode node to VDD                           +0.42 dB  +0.78 dB
every removal above at once                                     +11.2 dB  +13.0 dB
=============================================================== ========= =========

The copy drains that miss VDD, through the cascodes' finite gain and VBPC,
rank first, VCMFB second, and the diode-node capacitance, VBNC and VBN carry
a dB or less each. Changes under about 1 dB lie within the scatter between
samples. What remains with every removal is mostly the drain junction of
each PMOS cascode to its n-well at VDD. The decks are copies of the psrr
bench's own, run by hand outside CI, and none was run on all 20 or 60
samples.

Supply rejection after the third cut
------------------------------------

The levers were read first on the schematic integrator (code 33, tt,
20 samples of seed 1070, damping resistor at 170 kohm unless noted), against
29.81 dB at the worst and 37.86 dB at the median for the second cut:

======================================================================= ======== ========
Change                                                                  Worst    Median
======================================================================= ======== ========
PMOS cascodes W = 4, L = 1 um, degeneration re-sized for 15.2 uS        35.63 dB 44.38 dB
PMOS cascodes W = 3, L = 0.75 um                                        33.46 dB 40.91 dB
W = 4, L = 1 um cascodes and a 1.8 pF MIM from VBNC to VSS              36.21 dB 44.01 dB
PMOS diodes cascoded like the copies, re-sized for 15.2 uS              27.09 dB 34.72 dB
W = 4, L = 1 um cascodes, VBPC lowered, damping at 128 kohm (third cut) 32.92 dB 41.85 dB
======================================================================= ======== ========

A cascoded diode gives the diode the same drain voltage as the copies, but
the copies' drain error comes from the cascodes and VBPC, not from the
diode, so it did not help. The VBNC capacitor moves the worst sample by
0.6 dB and was left out. VBPC driven above the ripple in copies of the
extracted decks of the second cut (a controlled source on the bias block's
output) raised sample 18 from 24.83 dB to 31.0 dB at 1.1 times the ripple
and 48.0 dB at 1.3 times, but sample 3 fell from 30.65 dB to 27.6 dB and
sample 13 peaked near 1.2 times, because one VBPC cannot null both copy
drains at once, so no over-driven VBPC was built.

The third cut takes the PMOS cascodes to W = 4, L = 1 um, four times the
area at the same W/L, for about twice their gain. The longer cascodes need
more source-gate voltage, so VBPC is about 70 mV lower (VBPC diode W = 0.7
um), and the VCM clamp is narrowed to W = 6 um so that its ceiling stays
where it was. The unit reads 15.25 uS, 48.9 mrad and 0.082 uS at tt
(ota_ac, schematic), against 15.21 uS, 34.7 mrad and 0.166 uS, and every
device keeps at least 67 mV above saturation at every corner, crossing and
skewed crossing (ota_op, table in the README). The extra lag was taken up by
the damping resistor across node A, 100 kohm in place of 170 kohm. On the
extracted integrator the sign-off draw (20 samples at tt) reads 31.38 dB at
the worst with the damping at 90 kohm and 31.77 dB at 100 kohm.

A larger VBPC bypass followed as the fifth attempt. The ripple table ranks
VBPC second among the sources of the copy-drain error, and holding it to
VDD with an ideal 1 nF gave +3.3 dB at the median of three extracted
samples. In the bias block, which is not drawn, six more MIM capacitors of
22 x 22 um join the two from VDD to VBPC, 7.7 pF in all. On the 60 samples
of seed 1070 (`make mismatch`, extracted) the worst sample rises from
27.71 dB to 29.04 dB, the median from 37.54 dB to 38.08 dB, and the count
under 33 dB falls from 6 to 4, under 35 dB from 17 to 12. One sample stays
under 30 dB. Single samples move by up to 18 dB either way (sample 46 from
27.71 to 39.33 dB, sample 8 from 48.21 to 29.04 dB), because the residual
is a sum of mismatch terms and the bypass changes one of them, so only the
distributions compare. The sign-off draw of 20 samples reads 32.52 dB at
the worst (sample 14) and 38.36 dB at the median, against 31.77 and
39.05 dB. Startup (1.38, 5.57 and 5.56 mV at tt, ss_cold and ff_hot), the
supply current (1.327 mA at tt) and the noise (1053 uVrms) are unchanged
(tone and noise benches). The bypass stays, and the 60-sample target stays
open. VCMFB, the other half of the +7.6 dB in the table, is the CMFB loop's
own output. A capacitor large enough to hold it at 10.7 MHz would also take
the loop's crossover (1.6 to 3.8 MHz today) far lower, so it was not tried.

Q spread with the longer cascodes
---------------------------------

The larger lag spreads 1/Q over temperature more than before. With the
damping at 90 kohm the bandwidth bench (AC amplitude search, extracted
integrator) read 1.038 MHz at ss_cold and 0.776 MHz at ff_hot, and
0.855 MHz and 0.900 MHz at the slow-hot and fast-cold crossings, so ss_cold
passed the specification's 1.0 MHz. At 100 kohm the trim bench reads
0.970 MHz at ss_cold and 0.715 MHz at ff_hot, and both pass with 30 and
15 kHz to spare. The unit's lag reads 40.5, 48.9 and 54.5 mrad at ss_cold,
tt and ff_hot (ota_ac, schematic), against 29.1, 34.7 and 38.7 mrad on the
second cut.

More phase lead from the bank's switches was tried as a lead that grows with
the units' lag. With the fixed branch on one switch of W = 2.52 um instead
of 40.32 um, and the damping at 147 kohm to keep 0.852 MHz at tt, the
bandwidth bench read 1.127 MHz at ss_cold and 0.704 MHz at ff_hot, a wider
spread. The switch resistance follows the NMOS process corner, while the
lag follows mostly the temperature, so the switches stay as drawn.

Bandwidth at the skewed corners and crossings of the third cut
--------------------------------------------------------------

The trim bench on the extracted integrator of the third cut, run once at
the skewed process corners and at the two crossings of passives against
transistors at the ends of temperature (`signoff sim benches/skewed.toml
trim` and `signoff sim benches/crossings.toml trim`, outside CI), leaves the
bandwidth row at two of them. At ss, 1.71 V, 85 C with res and cap low it
trims to 0.658 MHz with +4.82 dB of gain, past the function row's 4 dB as
well, and at sf, 1.89 V, -40 C to 1.028 MHz. Their ratio of 1.56 is wider
than the row's 1.0 to 0.7 MHz, so no damping resistor serves both. The
other crossing, ff, 1.71 V, -40 C with res and cap high, now reads
0.980 MHz (1.057 MHz on the second cut). The tables are in the README.

The bandwidth bench on the schematic (AC amplitude search, damping at
100 kohm) splits the spread by cause. At tt it reads 1.089 MHz at -40 C and
0.923 MHz at 85 C, so temperature alone spans 0.166 MHz, and this is the
units' lag. The four extreme corners read 1.170 MHz (ss_cold), 0.869 MHz
(ff_hot), 1.126 MHz (ff, 1.71 V, -40 C, res and cap high) and 0.893 MHz
(ss, 1.71 V, 85 C, res and cap low). The extracted integrator spreads
further than the schematic.

The bank's phase advance was the third attempt on the spread. About 80% of
each branch's zero time constant is its series poly (at tt, branch 0 has
2.12 kohm of poly and 0.56 kohm of switch), and the product of poly and MIM
follows the res and cap corners, which ss_cold carries high and ff_hot low.
The switch alone holds its resistance at the locked corners (526, 559 and
559 ohm at ss -40 C, tt 27 C and ff 85 C for w = 1.26 um) and rises at slow
and hot (857 ohm at ss 85 C, 348 ohm at ff -40 C). With every series poly
of the bank removed and the damping unchanged, the same four corners read
1.057, 0.799, 1.008 and 0.823 MHz (tt: 1.001 and 0.828 MHz at -40 and
85 C), so the spread narrows from 0.301 to 0.258 MHz. The extracted
corners above span 0.370 MHz against the row's 0.300 MHz, so 0.043 MHz is
not enough alone, and the bank stays as drawn in this revision. A poly with a smaller temperature coefficient in the damping
resistor was also checked and does not help: in the kit's models a
res_high_po_0p35 of l = 1 um rises 3.1e-4 per kelvin against 5.1e-4 at
l = 100 um, 2.5% over the whole range. The temperature share needs less lag
in the unit itself, and both misses stay open in signoff/pending.

VCM held low by the parked third biquad
---------------------------------------

The first cut of the sixth-order mode parked the nodes of biquad 3 on VCM
itself in the fourth-order mode. From power-up at tt the tone bench read
-4.67 dB and 1.255 mA (at most 3 dB off, and 1.327 mA before). A copy of the
same deck run to 8 us showed why: VCM rose to only 0.14 V at 1 us, 0.65 V at
5 us and 0.78 V at 8 us, against about 1.0 V at its operating point, and every
CMFB reference and node A of biquad 1 followed it. The parked nodes, with
their banks, hang on the 245 kohm output filter of VCM and charge through it.
A first cut before this one, with a VBPC switch of its own for biquad 3,
showed the same symptom and was wrongly put down to that switch. The mode
cell now makes a separate parking level, a copy of the VCM replica of the
bias (two 6.7 uA branches, without the ceiling clamp), and the parking gates
take that. The tone bench at tt then read +0.49 dB, 1.341 mA and a
common mode of 1.38 mV 10 us after the ramp.

Sixth-order attenuation short at ss_cold
----------------------------------------

The sixth-order mode trims to 20.44 dB of attenuation at 12.7 MHz at
ss_cold, against the 22 dB of its row, while tt reads 23.76 dB and ff_hot
26.06 dB (trim6 bench in the sign-off run of signoff/begif6.toml). The
trimmed bandwidth is 0.96 MHz at ss_cold and 0.73 MHz at ff_hot, so the
cascade's 1/Q spreads by the same ratio as the fourth-order filter's, and
the attenuation follows the bandwidth. Three attempts were made on an
earlier cut of the mode, whose runs were not kept. With equal damping on
all three biquads (3.9 and 8.9 uS) ss_cold read 18.5 to 18.7 dB with 1.03
to 1.04 MHz of bandwidth. A scan of both damping values on the model over
the three corners found only points that missed either the attenuation at
ss_cold (19 to 20 dB) or the bandwidth at ff_hot. A grid over both values
with one or two input units on biquad 3 found no point that met every row.
The present split (1.75 uS switched on biquads 1 and 2, 9.6 uS fixed on
biquad 3 with two input units) came out of that grid. The lever is
the unit's own spread of 1/Q over the corners ("Q spread with the longer
cascodes"), so the row stays in signoff/pending.

CI past its two-hour limit
--------------------------

The CI run of revision 3bcd28d took 138 minutes on this machine, and the
project's CI stopped the same revision at its two-hour limit, with the cmfb
bench at tt unfinished after 30 minutes. ngspice takes about 90 s to load
the whole filter, most of it in expanding the kit's transistor models for
every instance, and about 25 s for each operating point (trim deck at tt,
run alone). The trim bench loaded the filter 12 times a corner, for nine
two-tone trials of 8 us and three more runs, and the cmfb bench 16 times a
corner, because each of its decks switched from voltage to current
injection by alterparam and reset, which loads the netlist again. The
range, ac6, psrr6 and mode6 decks reloaded the same way. The command
benches now run their AC analyses in one ngspice session each and set the
code, the ORDER6 pin and the loop probes by alter, the cmfb bench opens
every loop in one copy of the filter, the trim bench takes its two
amplitudes from AC runs, and the decks use alter in place of alterparam and
reset. Run at tt after the change, the trim, cmfb, range, noise, ac6,
trim6, mode6, model6 and psrr6 benches (the last on two samples) print the
same figures as in the CI run of 3bcd28d, cmfb6 the same within 0.001 deg,
and the trim bench the same codes and figures at ss_cold and ff_hot.
A first CI run of the change stalled after 13 minutes with five of the six
ngspice slots held by idle sessions, whose benches waited for a slot for
their two-tone or noise run. A bench now closes its session before it
starts any other run.
The next CI run (revision 2ed4a89) failed the cmfb row at ss_cold. The
bench's second session waited 28 minutes for an ngspice slot, so the bench
passed its default limit of 30 minutes. The cmfb and model benches of both
configurations now have 60 minutes, as trim, noise and bandwidth already
had.

CI still past its limit after the sessions
------------------------------------------

The CI run of revision 32d6012 spent 4824 s on the spec check of
signoff/begif.toml alone and was stopped at the two-hour limit before the
sixth-order configuration finished. The 90 s load of the entry above is
what ngspice takes when started by hand. Under signoff's init file, which sets
ng_nomodcheck, the same psrr deck parses the whole filter in 8.5 s against
101 s, so the sessions had saved little. The time went to operating points
(15 to 20 s of gmin stepping each, repeated by every AC run), to the
transients, and to Sparse. On a 1 us cut of the im3 deck at tt, KLU took
18 s for the operating point against 35 s and 25.6 s for the transient
against 40.0 s, with outputs equal within 3e-8 V. A psrr sample at tt took
61 s of analysis with KLU and the sweeps below against 122 s before. Every whole-filter deck without a
noise analysis now sets `.option klu` (ngspice refuses .noise under it).
The psrr and psrr6 decks sweep the signal from 8 to 14 MHz and the ripple
from 10.6 to 10.8 MHz, on the same 50 kHz grid as before, because the
figure reads the peak gain and the ripple at 10.7 MHz only. The im3
transient of the trim and trim6 benches runs in the bench's session, on two
silent sine sources in series with each input that alter sets. The mode6
transient, which carries no tone, lets its step grow to 10 ns (at tt the
worst common mode moved from 12.98173 to 12.98259 mV and the run from 10.0
to 3.7 minutes). CI runs `make test` only. The CI run of revision 646b482
took 2941 s on this machine, with 1828 s for the spec check of
signoff/begif.toml, 2250 s for that of signoff/begif6.toml and 1057 s for
the two faults of signoff/begif.toml, whose three tone runs had two workers
between them. Every figure of the result tables read the same to the
digits printed, except the trim6 centre at tt (10.728 against 10.729 MHz),
the model6 agreement at tt (0.147 against 0.150%) and five psrr samples by
up to 0.03 dB. With six workers for signoff/begif.toml each of its faults
gets three.
