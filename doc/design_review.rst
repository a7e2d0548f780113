Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below is a case worked through the
plan that showed a fault, with the fix that the design carries and the bench
or run that covers it. DR-1 to DR-9 come from the first review, DR-10 and
DR-11 from a second reading of the plan against the specification, and
DR-12 to DR-18 from a review of the landed schematic before the integrator
was drawn. U-1 to U-4 come from a review of the plan for the second cut of
the unit, and U-5 to U-9 from a review of the changed bias and CMFB cells
before the CMFB was redrawn. That review had the specification, the plan
and the proposed netlists only, and worked its cases on a one-node deck of
its own. T-1 to T-5 come from a review of the plan for the third cut, the
sixth-order mode and the tuning loop. T-1 and T-2 concern the tuning loop,
which is not built yet, and their covering runs are named for when it is.
T3-1 to T3-4 come from a review of the third cut itself (longer PMOS
output cascodes, the lower VBPC with its narrower clamp, and the shorter
damping resistor), given with the specification, the plan and the proposed
netlists to one reviewer, who worked its cases on the schematic. Its
findings came back after the unit had been drawn and the sign-off run made.
Q-1 to Q-4 come from a review of a capacitor bank without its series poly,
which was not adopted, and P-1 to P-5 from a review of the larger VBPC
bypass in the bias block, which was. S-1 to S-7 come from a review of the
cells of the sixth-order mode (mode cell, transmission gate, switched
damping, the third biquad with its multiplexer and parking), which came back
after the first fix of S-1 had gone into the cells. Each reviewer had the
specification, the plan and the proposed netlist, and worked its cases on
decks of its own.

.. list-table::
   :header-rows: 1
   :widths: 7 8 30 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - high
     - At ss_cold (1.71 V, -40 C) a pfet_01v8 diode load has a threshold near
       1.15 V. The pair drains sit so low that the pair leaves saturation at
       the tone peak, and no common mode suits both the pair and its source
       mirrors.
     - Every PMOS of the transconductor is pfet_01v8_lvt, and the CMFB pair is
       nfet_01v8_lvt.
     - ota_op bench at every corner (margins above saturation of the pair,
       source mirrors, copies and cascodes, table in the README); im3 and
       function rows at ss_cold.
   * - DR-2
     - high
     - At ss_cold the lvt pair's threshold with body effect is 0.565 V. With
       the common mode at 0.95 V the pair sources fall under the 0.20 V that
       the source mirrors need.
     - VCM is made by the bias block as a replica of the pair's gate-source
       voltage over 0.26 V, so it follows the threshold over corners (1.01 V
       at ss_cold, 0.99 V at tt).
     - As DR-1.
   * - DR-3
     - high
     - Excess phase of about 0.04 rad per transconductor raises Q to about 16,
       and with 1 um mirrors the biquad oscillates.
     - PMOS mirrors at L = 0.35 um, phase lag measured by the ota_ac bench at
       every corner (19 to 29 mrad), and a series phase lead in every capacitor
       branch (switch plus poly resistor, tau_z about 0.14 ns) sized so that
       the trimmed bandwidth is near 0.86 MHz.
     - ota_ac bench at every corner; bandwidth row at every corner (trim
       bench).
   * - DR-4
     - high
     - The IM3 budget left out the internal gain at high Q and the loss of
       degeneration at ff_hot, which reach -30 dBc.
     - Degeneration N of about 3.4; IM3 is judged after trim at every corner.
     - im3 row at every corner (trim bench). The model's IM3 comes with the
       model and is listed in signoff/pending.
   * - DR-5
     - high
     - The common-mode capacitance of a node doubles from code 0 to code 63,
       and the sense resistors put a pole near 5 to 7 MHz, so a loop with
       60 degrees at code 23 keeps about 50 degrees at code 0.
     - A 136 fF MIM capacitor across each 1.5 Mohm sense resistor; the cmfb
       bench runs at codes 0 and 63 and prints one margin for each loop and
       code.
     - cmfb_phase_margin row (cmfb bench).
   * - DR-6
     - medium
     - Edges of a sweep that ends inside the response clamp at the sweep end,
       and a loop gain with no 0 dB crossing keeps the previous margin.
     - Sweeps from 5 to 22 MHz (8 to 14 MHz for the untrimmed passband of
       the supply-rejection decks); the edge and phase-margin measurements
       raise an error and never return a clamped or earlier value.
     - tests/test_measure.py (edge outside the sweep on either side, loop gain
       that never crosses 1, both raise).
   * - DR-7
     - medium
     - After a trim at power-up the centre drifts about -0.13% per kelvin, so
       a die trimmed at 27 C leaves the centre row after a few kelvin.
     - The datasheet states the drift and when to trim again; the model
       records a trim at 27 C read at -40 and 85 C.
     - make drift (model bench at tt at -40 and 85 C). The drift is far
       smaller than the case assumed: a die
       trimmed at 27 C to code 23 reads -3.5% at -40 C and +0.3% at 85 C
       on the transistors. The datasheet gives when to trim again.
   * - DR-8
     - medium
     - Attenuation and noise taken at code 23 at other corners read the
       filter off its centre.
     - The noise bench searches the code by AC amplitudes at its own corner
       and temperature before .noise; attenuation is taken at the code that
       the model search returns.
     - noise row (noise bench); attenuation row (model bench, at the code
       of the model's own search at each corner).
   * - DR-9
     - low
     - A branch that is off during the supply ramp keeps its bottom plate near
       the top plate's voltage, and the first trial code then steps every
       node's common mode by about -0.33 V.
     - A diode-connected pull-down on each bottom plate; the codestep bench
       measures the settling after a code step at ss_cold.
     - codestep bench at ss_cold (230 mV step, settled in 0.31 us, in the
       README); startup row.
   * - DR-10
     - high
     - Supply rejection is judged on the schematic, where the two outputs are
       balanced. A drawn integrator that couples 16 fF more from VDD to one
       output than to the other gives -30 dB on its own.
     - supply_rejection is taken from the 20 mismatch samples with the
       extracted integrator placed back in its biquad.
     - supply_rejection row (psrr bench, 20 samples at tt) with the
       extracted integrator in signoff/begif.toml.
   * - DR-11
     - high
     - The switch resistance of the capacitor bank rises at slow, hot and
       1.71 V, so its phase lead widens the trimmed bandwidth past 1.0 MHz there,
       although the locked corners pass.
     - Shorter PMOS mirrors (less lag, so less phase lead), longer PMOS output
       cascodes (half the output conductance), and a phase lead split between a
       wide switch and a poly resistor, and 1.5 Mohm sense resistors. The
       first cut read 1.05 MHz at the slow-hot crossing; with the extracted
       integrator and its damping resistor the design reads 0.977 MHz there.
     - Project rows bandwidth_slow_hot and bandwidth_fast_cold (crossing
       bench at ss_cold with 85 C, and at ff_hot with -40 C).
   * - DR-12
     - high
     - The kit's MIM generator draws at most 30 um a side and silently clamps
       a larger value, but the fixed branch was 30 x 35.09 um and bits 3 to 5
       were 39.7 to 159.4 um long.
     - Every branch is built from repeated unit capacitors of 4.84 x 4.84 um
       (1 to 32 units a bit), and the two sides of the bank are mirror images
       with a ring of dummy units. The fixed branch is 34 units, sized against
       the extracted wiring of the second cut.
     - drc and lvs of signoff/integrator.toml; range bench and both
       bandwidth crossings (README).
   * - DR-13
     - medium
     - res_high_po is drawn only at 0.35, 0.69, 1.41, 2.85 and 5.73 um, but
       the bank's resistors were 0.7 to 15 um wide, and series segments would
       add a head resistance that the schematic lacks.
     - Every poly resistor is one generator device (a snake where it is long)
       of one of those widths, with parallel copies as separate instances,
       and the schematic carries the device name and the l that the
       extraction reports.
     - lvs of signoff/integrator.toml, which compares device names and
       lengths.
   * - DR-14
     - high
     - The command benches included the schematic integrator themselves, and
       the loop bench rebuilt a broken integrator from its schematic text, so
       after drawing their figures would stay schematic figures.
     - The command benches list the integrator in their cell key and take it
       from the sign-off netlist. The integrator has separate ports for its
       cmfb output (vcmo) and the correction gates (vcmfb), which the biquad
       joins; the cmfb loop is opened there and measured by voltage and
       current injection, so both sides keep their loading.
     - tests/test_loop.py (break and return ratio with known answers); cmfb
       and trim benches on the extracted integrator; f0 shift in the README.
   * - DR-15
     - high
     - The planted cmfb fault patched only the schematic, which no bench
       simulates once the integrator is extracted.
     - The patch changes cells/cmfb.spice and layout/cmfb.tcl together, and
       its fault entry rebuilds the layout (make layout).
     - faults check of signoff/begif.toml (row startup).
   * - DR-16
     - high
     - Supply rejection had about 1 dB of margin in the worst of 20 mismatch
       samples, and a few fF more coupling from VDD to one output of node A
       than to the other takes the whole 30 dB.
     - Partly fixed. The two outputs are routed as mirror images with VDD
       and VSS on symmetric trunks, vbpc runs between the two output straps
       of every unit, and a second VBPC bypass capacitor was added after AC
       runs of the worst sample showed VBPC to be the cheapest path. The row
       still misses in one sample with the extracted integrator (23.9 dB on
       the first cut, 24.8 dB on the second), where the ripple is converted
       by the mismatch of the units, and stays in signoff/pending (U-1).
     - supply_rejection row (psrr bench, 20 samples, extracted integrator);
       extracted couplings in the README; the attempts in
       doc/failures.rst.
   * - DR-17
     - medium
     - The ota_op bench read 29 mV of saturation margin on the correction
       device and 69 mV on the PMOS copy at ff_hot.
     - Not fixed. A lower VBPC and a wider correction device reach 100 mV at
       the three corners but take the PMOS cascode to 42 mV at the slow-hot
       crossing and widen its bandwidth past the row, so the sizes stay and
       the margins are recorded in the README with the reason.
     - ota_op bench at the three corners and the four crossings (make blocks,
       make crossings).
   * - DR-18
     - medium
     - The CMFB loop of about 25 dB DC gain leaves a static common-mode
       error that may pass 50 mV at skewed process corners.
     - Not fixed in this revision. The tone bench at sf and fs at the
       crossings of supply and temperature reads up to 71 mV. The trim bench
       there also finds the PMOS stack out of headroom at fs, 1.71 V, 85 C
       (1.445 MHz, -9.3 dB after trim) and -30.8 dBc of IM3 at fs, 1.89 V,
       -40 C. The three cases are kept in signoff/pending with their
       figures.
     - benches/skewed.toml (tone and trim at sf and fs), run outside CI.
   * - U-1
     - high
     - The target of the second cut was set on a 60-sample draw, but the row
       is judged on the 20 samples of CI. Their worst sample carried
       0.96 uA/V of ripple current, so halving its random part still left
       29.2 to 29.8 dB.
     - Target 33 dB at the worst CI sample and at the worst of a 60-sample
       run of seed 1070, both rerun after each change. Not met: the second
       cut reads 23.41 dB at the worst of its 20-sample draw, and area and
       scale together do not reach the target (doc/failures.rst). The row
       stays in signoff/pending.
     - supply_rejection row (psrr bench, 20 samples); make mismatch
       (60 samples, seed 1070), figures in the README.
   * - U-2
     - high
     - A ripple budget of one unit alone ranks the unit's own offset, since
       its supply current is about 7% per volt of offset whichever group
       carries the mismatch, and so ranks the cascodes first.
     - The budget is built in the whole filter: each group's mismatch scaled
       by 0.5 and 0 in the psrr decks of the extracted integrator, node by
       node. It ranks the PMOS diodes, the NMOS mirrors and the PMOS
       cascodes first, and on the second cut no group moves the worst
       sample by more than 2.7 dB.
     - Ripple budget in doc/failures.rst, with its runs.
   * - U-3
     - medium
     - A VBPC replica cannot mend fs, 1.71 V, 85 C, because the PMOS cascode
       and correction margins there sum to -12 mV whatever VBPC is, and a
       VCM that followed the PMOS threshold would starve the source mirrors
       at ss_cold.
     - VCM has a ceiling one PMOS threshold above VBPC, which sits one long
       PMOS diode's overdrive under VDD, so VCM falls by 130 mV at that
       corner and by 7 mV at tt. The pair is twice as wide, which gives the
       source mirrors about 50 mV more everywhere. Every margin of the unit
       is at least 64 mV at every corner, crossing and skewed crossing.
     - ota_op at every corner, crossing and skewed crossing (table in the
       README); trim bench at the four skewed crossings.
   * - U-4
     - medium
     - Gate area cuts mismatch as 1/sqrt(WL) only at constant W/L and
       current, and the PMOS copies at four times their area would add 30 to
       45 mrad a unit.
     - The NMOS mirrors went to W = 2, L = 1 um at the same W/L (9 mrad,
       taken back by a 170 kohm damping resistor). Area on the PMOS groups
       was estimated first with the kit's mult parameter and gives at most
       3.1 dB on the worst sample, short of the target, so it was not drawn.
     - ota_ac at tt (34.7 mrad); supply rejection attempts in
       doc/failures.rst.
   * - U-5
     - high
     - The VCM clamp conducts at tt and ties VCM to VBPC, which follows VDD.
       With the faster CMFB loop the output common-mode ripple at 10.7 MHz
       rose by 15.5 dB in the one-node deck, and mismatch converts that
       ripple into the differential output.
     - The clamp gate takes VBPC through 1 Mohm and 0.8 pF (about 200 kHz),
       and VCM leaves the bias block through 200 kohm and 1.25 pF (about
       0.6 MHz). Without mismatch the psrr deck reads 47.3 dB, against
       44.9 dB before the second cut.
     - supply_rejection row; psrr deck of sample 18 without mismatch, run
       outside CI.
   * - U-6
     - medium
     - The added CMFB gain holds only near balance. At the skewed crossings
       the error pair is steered up to 4.6 against 13.9 uA, so the
       one-node deck kept up to 74 mV of common-mode error at sf, 1.89 V,
       -40 C.
     - No change. In the filter the common mode 10 us after power-up reads
       13 to 22 mV at the four skewed crossings.
     - tone bench at the four skewed crossings (benches/skewed.toml); startup
       row at the locked corners.
   * - U-7
     - medium
     - With the first clamp the PMOS cascode kept 29 mV and the source
       mirrors 46 mV at fs, 1.71 V, 85 C in the one-node deck, short of the
       output swing of two 100 mVpp tones.
     - Pair at twice the width and a clamp device of twice the width. ota_op
       reads 79 mV on the cascode, 77 mV on the source mirrors and 64 mV on
       the correction device there, and the trimmed filter meets its rows
       at that corner.
     - ota_op and trim bench at fs, 1.71 V, 85 C.
   * - U-8
     - low
     - The clamp is not off outside 1.71 V, 85 C: it carries 216 nA at tt
       and moves VCM by 3 to 18 mV at ss_cold.
     - No change in function. The netlist comment gives the shifts (7 mV at
       tt, 80 mV at ss, 1.71 V, 85 C), and the filtered gate keeps the
       supply ripple out of VCM.
     - ota_op (VCM column in the README table).
   * - U-9
     - low
     - A 3-sigma offset between the CMFB diode and cross devices leaves
       61.8 deg of phase margin at fs, 1.89 V, -40 C, and only a
       4.2-sigma case falls under 50 deg.
     - No change; the cross devices stay at 0.6 of the diode width.
     - cmfb row (four loops, codes 0 and 63) and the loop row of
       signoff/integrator.toml at the locked corners.
   * - T-1
     - high
     - A comparator that samples node A on the rising edge of Q reads the
       tone at its peak, A cos(phi), which is positive for every phase that
       a biquad reaches, so the search ends at code 0 or 63 (tt, trial codes
       32 and 16).
     - Node B, a quarter period behind node A, is sampled on the Q edge,
       and the bit polarity is set by a detuned closed-loop case at each end
       of the range.
     - Not built. The closed-loop runs of the tuning loop on transistors,
       detuned at both ends of the code range, will cover it.
   * - T-2
     - high
     - A tone inverted on alternate samples has no 10.7 MHz component, so
       node A moves only 1.4 mrad per 1% of detuning, and the error budget
       reaches +1.65% before any offset.
     - A continuous tone, an auto-zeroed comparator under 1 mV against about
       150 mV of swing, and a fixed lead in the tone path for the mean lag.
     - Not built. The comparator offset bench over 20 mismatch samples and
       the model's calibration record over dies will cover it.
   * - T-3
     - high
     - The diode nodes were taken as the main carrier of the supply ripple,
       but 7 fF more on them moves the median of 20 samples by 3.7 dB, not
       13 dB, so they carry only a small share, and the schematic alone
       reads 27.6 dB at the worst of 20.
     - The ripple current of every branch of one unit was traced to its
       source before a lever was chosen, and each change is judged on the
       median and tail of one fixed 60-sample set as well as on the 20
       samples of the sign-off run.
     - Ripple table by source in doc/failures.rst; `make mismatch`
       (60 samples, seed 1070) and the supply_rejection row.
   * - T-4
     - medium
     - An nfet_01v8 damping switch at VCM has 0.71 V of gate drive at ss,
       1.71 V, -40 C, under its threshold with body effect, so it stays
       off, Q stays near 7.1 in the sixth-order mode and the bandwidth falls
       to 0.76 MHz.
     - Every switch that sits at VCM is a transmission gate with a
       pfet_01v8_lvt.
     - switch_resistance row of signoff/begif6.toml (switches bench, a gate
       with both sides at VCM reads 3.78 kohm at ss_cold, 2.54 at tt and
       1.21 at ff_hot) and the bandwidth row of the same configuration
       (trim6 bench).
   * - T-5
     - medium
     - Three biquads draw about 1.95 mA and an always-biased calibration
       unit 35 uA more, past the 2.0 mA that the specification sets for the
       fourth-order filter.
     - The sixth-order mode gets its own current row of 3.0 mA, the
       fourth-order filter keeps 2.0 mA, and the calibration circuits are
       idle outside a calibration.
     - supply_current row at tt for the fourth-order filter (tone bench)
       and supply_current of signoff/begif6.toml (mode6 bench, 2.02 mA at
       tt with ORDER6 high). The calibration circuits are not built yet.
   * - T3-1
     - high
     - The longer cascodes add 11 mrad a unit when cold and 15 to 16 mrad
       when hot, so the trimmed bandwidth over nine corners and crossings
       spreads over 0.285 MHz against 0.238 MHz before (bandwidth bench,
       schematic), 0.0414 of 1/Q against the row's window of 0.043.
     - No change in this revision. The damping was set on the extracted
       integrator so that ss_cold and ff_hot both pass, with 30 and 15 kHz
       to spare. Cascodes of W = 3, L = 1 um would add less lag.
     - bandwidth row (trim bench, 0.715 to 0.970 MHz); the crossings of
       passives against transistors and the skewed crossings stay open in
       signoff/pending.
   * - T3-2
     - medium
     - A damping resistor of 128 kohm gives back only about 40% of what the
       lag and the lower output conductance take out of 1/Q, so tt would trim
       to about 0.68 MHz and ff_hot to about 0.61 MHz.
     - The damping was set on the extracted integrator, at 100 kohm.
     - bandwidth row (trim bench at the three corners).
   * - T3-3
     - high
     - The whole change gains 3.1 dB of supply rejection on the schematic
       (32.92 and 41.84 dB at the worst and median of 20 samples of seed
       1070), not the 5.8 dB of the cascodes alone, so the drawn cell sits
       near 30 dB.
     - No change. The sign-off draw reads 31.77 dB, and the 60-sample set
       reads 27.71 dB in its worst sample and stays open. VBPC and VCMFB
       that follow VDD are the next lever (ripple table in
       doc/failures.rst).
     - supply_rejection row; `make mismatch`; supply_rejection_60 in
       signoff/pending.
   * - T3-4
     - low
     - VBPC falls by 77 to 117 mV at the slow and hot corners, not about
       70 mV, and VCM by 13 to 18 mV. At ss, 1.71 V, 85 C with res and cap
       low the source mirrors keep 37 mV at the peak of two 100 mVpp tones
       (49 mV before), still in saturation.
     - No change. Every DC margin is at least 67 mV.
     - ota_op at every corner, crossing and skewed crossing (README).
   * - Q-1
     - high
     - Without the series poly the bank's phase advance spans 0.9 to
       2.9 mrad an integrator over the corners, against 5.4 to 13.2 mrad, and 1/Q
       spreads over 0.049 instead of 0.058 across tt, ss_cold, ff_hot and
       the three slow and fast crossings (whole-filter AC, schematic). The
       window of the bandwidth row is 0.043, so the fast, cold crossing
       with res and cap high stays above 1.0 MHz.
     - Not adopted in this revision. The bandwidth bench agrees (spread
       0.301 to 0.258 MHz over four corners), and the rest of the spread
       lies in the units' lag over temperature.
     - bandwidth_rc_crossings and skewed_crossings in signoff/pending;
       trim bench at benches/crossings.toml and benches/skewed.toml.
   * - Q-2
     - medium
     - The bank is drawn inside the integrator, and the patch of the
       bank_bits_swapped fault carries the poly lines as context, so a
       netlist change alone fails LVS and leaves the fault unbuilt.
     - A bank change is redrawn, re-extracted and the patch re-based with it.
     - signoff/integrator.toml (LVS); bank_bits_swapped fault.
   * - Q-3
     - low
     - The plan's Q budget takes the bank's phase advance as the poly's R
       times C, and the bank comment gives tau_z as 0.14 ns.
     - None in the model, which already reads each node's complex
       admittance and bit steps from AC runs at each corner, so it follows
       any bank. The comment changes with the bank.
     - model_agreement and trim_yield rows.
   * - Q-4
     - low
     - No fault found in the switch-only bank. The switch carries 0.08 mV
       at 10.7 MHz (0.33 mV with the poly), IM3 from the bank is near
       -57 dBc with four nodes adding, the trim range and step move by
       under 0.5%, the phase advance stays flat with code to 0.04 mrad, and the
       bank's noise power changes by about 2%.
     - None.
     - range, trim and noise benches.
   * - P-1
     - high
     - VBPC misses the 10.7 MHz ripple by 9.1% with two capacitors and by
       3.3% with eight, on a floor of 3.1% that it misses at 10 kHz too.
       On four single dies the figure moved by -6.0 to +1.1 dB.
     - Judged on the 60-sample set and the sign-off draw instead (P-2).
       The 60-sample worst rises from 27.71 to 29.04 dB and its median from
       37.54 to 38.08 dB, and the sign-off draw's worst from 31.77 to
       32.52 dB with its median from 39.05 to 38.36 dB. These moves are
       of the order of the sets' own scatter (the median of 60 carries
       about 0.6 dB), so the bypass is kept as a small gain on the tail and
       the 60-sample target stays open.
     - supply_rejection row; `make mismatch`; supply_rejection_60 in
       signoff/pending.
   * - P-2
     - medium
     - The kit's MIM model draws one mismatch value a capacitor, and the
       bias block comes first in the netlist, so six new capacitors redraw
       every later device. One seed before and after is two different dies
       (18.5 dB apart on one seed with the capacitors placed first or last).
     - Changes are compared as distributions over the fixed 60-sample set
       and the sign-off draw, never sample by sample.
     - `make mismatch`; README, "Supply rejection".
   * - P-3
     - low
     - At ss_cold the larger bypass needs about 14.7 uA during the 1 us
       supply ramp against the 6.7 uA of its diode's current source, so
       VBPC rides up to 1.077 V and settles within 5 mV at 3.6 us, not
       1.8 us. A correction device leaves saturation from 1.1 to 1.9 us.
     - None needed. The common mode reads 5.57 mV 10 us after the ramp.
     - startup row (tone bench at ss_cold).
   * - P-4
     - low
     - Written as vdd to vbpc, every capacitor has its bottom plate on
       VBPC, and a drawn 22 x 22 um MIM puts 11.3 fF of bottom plate on the
       substrate, 90 fF on VBPC for eight.
     - Every VBPC capacitor is written from vbpc to vdd, with its bottom
       plate on VDD.
     - psrr bench once the bias block is drawn.
   * - P-5
     - low
     - No fault found at a supply step of 1.71 to 1.89 V in 20 ns (every
       margin within 7 mV of before), at the VCM clamp (its gate follows
       the ripple to 1.81% against 1.70%) or in noise. The bias block grows
       by 2,904 um2 of capacitor.
     - None.
     - tone bench; supply_current row.
   * - S-1
     - high
     - The parking gates hang 16 to 25 pF of biquad 3's nodes on the
       229 kohm VCM filter, so from power-up at tt VCM reads 0.778 V at
       8 us against 0.984 V at its operating point (a deck of the
       reviewer's own). The tone bench at tt read -4.67 dB from power-up.
     - The nodes park at a level of their own, a copy of the VCM replica in
       the mode cell. The reviewer's other choice, parking at VSS, left the
       output common mode to start from 0 V and overshoot to 1.24 V when
       the mode turns on.
     - function_typical and startup rows (tone bench, fourth order);
       mode_change row of signoff/begif6.toml (mode6 bench).
   * - S-2
     - medium
     - At ff, 1.89 V, 85 C the idle units of biquad 3 leak about 30 uA
       through their lvt PMOS copies at zero gate drive. Through gates
       parked on VCM, 0.7 uA of it lifted VCM to 1.146 V and the
       fourth-order bandwidth to 1.24 MHz in the reviewer's deck.
     - The separate parking level of S-1 takes the leak, so VCM no longer
       moves. The leak itself stays: the parked nodes sit 34 mV from VCM
       at ff_hot, and switching VBPC of biquad 3 to cut it was not tried.
     - bandwidth row at ff_hot (trim bench, fourth order); mode_change row
       of signoff/begif6.toml at ff_hot.
   * - S-3
     - low
     - A gate with both sides at VCM reads 4.06 kohm at ss, 1.71 V, -40 C,
       so the cell's comment of under 3 kohm at every corner was wrong. The
       output multiplexer lags 17.6 mrad at 10.7 MHz there.
     - The comment was corrected. The sizes hold.
     - switch_resistance row of signoff/begif6.toml (switches bench).
   * - S-4
     - low
     - In fourth order node A of biquad 2 carries 64 fF and 0.53 uS a side
       more (damping stub, multiplexer and biquad 3's idle input units),
       which moves the centre by -0.73%.
     - None needed, trim takes it up. The model now carries the mode
       elements in both modes, measured by its own AC deck.
     - trim bench (centre row) and model bench (model_agreement row).
   * - S-5
     - low
     - By hand the damping split gives Q of 7.16, 7.16 and 4.84, a
       bandwidth of 0.846 MHz and 22.8 dB at 12.7 MHz at the centre,
       against the plan's equal Q of 6.35 with 0.859 MHz and 22.9 dB.
     - None needed. The mode table in the README gives the split.
     - bandwidth and attenuation rows of signoff/begif6.toml (trim6).
   * - S-6
     - low
     - From fourth to sixth order VBN dips 120 mV as biquad 3's tail gates
       share its charge and recovers in 0.12 us, and every common mode is
       within 1 mV by 2.3 us.
     - None needed.
     - mode_change row of signoff/begif6.toml (mode6 bench).
   * - S-7
     - low
     - Not run by the reviewer: fourth-order IM3 with biquad 3's idle input
       units, whose sources float, on node A of biquad 2.
     - None needed.
     - im3 row of signoff/begif.toml (trim bench at all three corners).
