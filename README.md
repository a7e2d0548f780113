# BegIF Trimmed Bandpass

BegIF Trimmed Bandpass is a hard macro for an FM radio SoC on SKY130: a fully
differential fourth-order gm-C bandpass filter at 10.7 MHz with a -3 dB
bandwidth near 0.86 MHz and 0 dB of gain at the centre. Two synchronously
tuned biquads of Q = 8 are cascaded. The digital baseband trims the centre at
power-up with a 6-bit capacitor code that all four integrating nodes share.
A static pin, ORDER6, switches in a third biquad for a sixth-order filter
of the same centre and bandwidth with more attenuation outside the band.
The circuits are hand-written SPICE on the kit's 1.8 V devices. One
integrator (eight unit transconductors, its CMFB amplifier and its trim bank)
is drawn in Magic from the kit's device generators, extracted, and used for
all four integrators of the filter, so every whole-filter figure below comes
from ngspice runs on the extracted integrator. Figures of a block alone are
marked schematic where they are.

## Block diagram

```
               biquad xbq1                           biquad xbq2
          +-------------------------+          +-------------------------+
 INP  --->| Gin --> A <--- Gfb <-- B |--- mp -->| Gin --> A <--- Gfb <-- B |-- m2p/m2n --+-----------> mux --> OUTP
 INN  --->|     Gq on A   A --> Gfw  |--- mn -->|     Gq on A   A --> Gfw  |             |             ^   --> OUTN
          +-------------------------+          +-------------------------+             v             |
            damping switched in on mp/mn and m2p/m2n with ORDER6 high     +---------------------------+ |
                                                                          | 2 Gin --> A <--- Gfb <-- B |-+ m3p/m3n
                                                                          | Gq and fixed damping on A  |
                                                                          +---------------------------+
                                                                           biquad xbq3, parked at ORDER6 low
 TRIM5..0 ----> capacitor bank on every node A and B (4 or 6 nodes, both sides)
 IREF --------> bias: VBN, VBNC, VBPC, and VCM to the driving stage
 ORDER6 ------> mode cell: lines on and off, VBN3 of biquad 3, parking level
```

Each integrating node is one `integrator`: eight unit transconductors in
parallel (Gfb on node A, Gfw on node B), its own common-mode feedback
amplifier and a trim bank. Gin and Gq are one unit each. The unit
transconductor is a degenerated nfet_01v8_lvt pair whose sources are fed by
their own NMOS current mirrors, with pfet_01v8_lvt diode loads and a double
current copy: each branch current is copied into its own output and, through a
second copy and an NMOS mirror, out of the opposite output, so the outputs
carry +-2i with their DC balanced. Both output copies are cascoded, and PMOS
devices under the cascodes take the common-mode correction. Gm is set by the
number of units.

| Cell | Schematic | Layout | Contents |
|---|---|---|---|
| ota | cells/ota.spice | layout/ota.tcl | unit transconductor, 15 uS and about 35 uA at tt, PMOS output cascodes at W = 4, L = 1 um |
| cmfb | cells/cmfb.spice | layout/cmfb.tcl | 1.3 Mohm res_high_po_0p35 sense divider bypassed by MIM, nfet_01v8_lvt error pair, diode loads with cross-coupled devices at 0.6 of their width, for about 12 dB more common-mode loop gain than plain diodes, the reference-side diode mirroring into the correction devices |
| capbank | cells/capbank.spice | layout/capbank.tcl | fixed branch of 34 units and six binary branches of 1 to 32 units a side, all from one 4.84 um cap_mim_m3_1 unit, each branch with a series poly resistor and an nfet_01v8 switch to VSS, diode pull-downs on the bottom plates |
| bias | cells/bias.spice | | VBN, VBNC, VBPC and VCM from IREF. VCM is a replica of the pair's gate-source voltage with a ceiling one PMOS threshold above VBPC, and leaves through an RC filter of about 0.5 MHz at tt |
| integrator | cells/integrator.spice | layout/integrator.tcl | 8 ota units, cmfb and capbank of one node; the cmfb output (vcmo) and the correction gates (vcmfb) are separate ports |
| tgate | cells/tgate.spice | | transmission gate for a switch at VCM: nfet_01v8 W = 2 um with pfet_01v8_lvt W = 4, L = 0.35 um |
| damping | cells/damping.spice | | two 280 kohm res_high_po_0p35 halves with a tgate between them, so the switch sits at the common mode |
| mode | cells/mode.spice | | ORDER6 buffers (lines on and off), the tail bias of biquad 3 through a tgate with a pull-down, pull-ups on biquad 3's correction nets, and the parking level, a copy of the VCM replica |
| biquad | cells/biquad.spice | | two integrators, Gin and Gq, the cmfb wires and a 100 kohm damping resistor across node A; node B and both correction nets are ports |
| begif_filter | cells/begif_filter.spice | | bias, mode cell, three biquads, switched damping on biquads 1 and 2, the fixed damping and second input unit of biquad 3, the output multiplexer and the parking gates |

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V, fed from the baseband supply |
| INP, INN | input | differential input, DC-coupled at VCM |
| OUTP, OUTN | output | differential output at VCM; rated for the input of one unit transconductor and 50 fF a side |
| TRIM5 to TRIM0 | input | static CMOS trim code; code 0 gives the highest centre frequency, code 23 centres a typical die |
| ORDER6 | input | static CMOS mode pin: low for the fourth-order filter of two biquads, high for the sixth-order filter of three |
| IREF | input | 10 uA reference current sunk into the macro |
| VCM | output | common-mode reference for the stage that drives INP and INN; about 245 kohm source resistance at tt with 1.25 pF to VSS, so it may drive gates only |

## Layout

![Drawn integrator](doc/integrator_layout.png)

The integrator is 207 x 210 um (the area figure of the sign-off run,
integrator.area_um2, is 43522 um2). The capacitor bank fills the lower part:
side p on the left and side n on the right are mirror images about the centre
line, each an array of 10 x 11 unit capacitors inside a ring of dummy units,
with the switches, series resistors and trim straps along the bottom edge.
The eight unit transconductors sit in a row above the bank, abutted, with
every second unit mirrored, so that a gradient along the row reaches the
outp and outn halves alike. Inside a unit the input pair and the source
mirrors are split into halves placed ABBA, and all ten nets of the unit run
as horizontal straps that join by abutment. The CMFB amplifier sits on top,
with its two sense resistors as matched snakes side by side. Each output
rises on metal 3 from the bank's top-plate strap through the unit row to the
CMFB at positions mirrored about the centre line, and VDD and VSS come down
on a pair of metal-3 trunks at each side.

`make layout` runs the four Magic scripts (the blocks first, then the
assembly, which reads their GDS) and writes build/layout/*.gds, which is
never committed. `make layout-plot` draws the picture above from that GDS
with KLayout. signoff/integrator.toml signs the drawn cell off on its own:
KLayout and Magic DRC with zero errors, LVS matched (device names, sizes and
resistor lengths), and the phase margin of its CMFB loop on the extracted
netlist loaded as node A of its biquad (benches/loop.sp), 72.9 to 84.7 deg
over the three corners at codes 0 and 63 in that run.

Extracted coupling to the outputs of the third cut (`signoff extract
signoff/integrator.toml integrator`, capacitance only, summed over the
coupling capacitors of build/extracted/integrator.spice):

| From | To OUTP (fF) | To OUTN (fF) |
|---|---|---|
| VDD | 5.56 | 4.54 |
| VBPC, which follows VDD | 24.44 | 22.37 |
| VSS | 72.45 | 78.23 |

The cascode gate lines of the third cut cross the outp strap on their way to
VBPC, so VBPC couples 2.07 fF more to OUTP than to OUTN, against 1.56 fF on
the second cut.

The extracted unit lags more than its schematic, because its diode, copy and
mirror nodes carry their wiring. On the first cut the ota_ac bench at tt read
40.3 mrad of lag at 10.7 MHz on the extracted unit against 25.5 mrad on the
schematic. The third cut (PMOS cascodes at W = 4, L = 1 um, degeneration at
69.5 um) reads 15.25 uS, 48.9 mrad and 0.082 uS on the schematic (`signoff
sim signoff/begif.toml ota_ac --corner tt`), against 15.21 uS, 34.7 mrad and
0.166 uS for the second cut. Its extracted unit was not run alone. The
damping resistor across node A of each biquad takes up the lag, and went
from 170 to 100 kohm for the third cut.

## Results

Every figure of the whole filter is from ngspice with the four integrators
from the extracted layout (capacitance only) and the bias, Gin and Gq units
and wiring of the biquads from their schematics, in the sign-off run
`signoff run signoff/begif.toml` that `bash .ci/run` makes on a clean clone,
at the locked corners tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, -40 C, res and
cap high) and ff_hot (ff, 1.89 V, 85 C, res and cap low). Where a row holds
at every corner the worst corner is given. The figures are from the run in
the `.ci/run` of a clean clone of revision 646b482, whose netlists and
benches this revision keeps. signoff's own table calls these
figures "on the schematic", because bias, Gin, Gq and the biquad wiring stay
schematic in signoff/begif.toml, but its netlist holds the flat extracted
integrator with its 1455 wiring capacitors, so they are marked extracted
here. Model figures come from the model bench of the same run.

| Row | Specification's limit | Result | Source | Bench, corner |
|---|---|---|---|---|
| Centre frequency after trim | 10.5395 to 10.8605 MHz | 10.633 to 10.688 MHz | extracted | trim, all three |
| -3 dB bandwidth after trim | 0.7 to 1.0 MHz | 0.720 to 0.973 MHz | extracted | trim, all three |
| IM3, 10.6 and 10.8 MHz at 100 mVpp each | at most -32 dBc | -40.8 dBc | extracted | trim, tt |
| Gain after trim (function) | -4 to 4 dB | -2.42 to 3.06 dB | extracted | trim, all three |
| CMFB phase margin, 4 loops at codes 0 and 63 | at least 50 deg | 71.4 deg | extracted | cmfb, ff_hot |
| Supply rejection, worst of 20 mismatch samples | at least 30 dB | 32.5 dB | extracted | psrr, tt sample 17 |
| Supply current | at most 2.0 mA | 1.341 mA | extracted | tone, tt |
| Gain at 10.7 MHz from power-up, code 23 (function_typical) | -3 to 3 dB | 0.49 dB | extracted | tone, tt |
| Common mode 10 us after the supply ramp (startup) | at most 50 mV | 5.6 mV | extracted | tone, ss_cold |
| Trim range up, code 23 to 0 | at least 30% | 43.4% | extracted | range, ff_hot |
| Trim range down, code 23 to 63 | at least 30% | 34.5% | extracted | range, ff_hot |
| Bandwidth after trim, slow and hot crossing (project row) | 0.7 to 1.0 MHz | 0.794 MHz | extracted | bandwidth, ss_cold at 85 C |
| Bandwidth after trim, fast and cold crossing (project row) | 0.7 to 1.0 MHz | 0.831 MHz | extracted | bandwidth, ff_hot at -40 C |
| Input-referred noise, 9.7 to 11.7 MHz, a .noise estimate (stretch) | at most 300 uVrms | 1063 uVrms, missed | extracted | noise, tt at 85 C |
| CMFB phase margin of the drawn integrator alone, codes 0 and 63 | at least 50 deg | 70.8 deg | extracted | loop (signoff/integrator.toml), ff_hot |
| DRC (KLayout deck and Magic) and LVS of the drawn integrator | zero errors, match | 0 errors, matched | layout | signoff/integrator.toml |
| Model centre at code 23 against the transistors (model_agreement) | at most 1% | 0.11 to 0.18% | model | model, all three |
| Model dies whose searched code meets the centre row (trim_yield) | at least 95% | 99.0 to 99.3% | model | model, all three |
| Attenuation at 12.7 MHz below the centre, after trim (stretch) | at least 18 dB | 17.4 dB at ss_cold, missed; 20.2 at tt, 22.0 at ff_hot | model | model, all three |

The datasheet, `doc/datasheet.rst`, gives the same figures as a reference
for integrators, with the trim procedure, the trim yield over model dies and
the drift after trim.

The trim bench searched code 22 at tt (untrimmed centre 10.568 MHz),
code 4 at ss_cold (7.846 MHz untrimmed) and code 43 at ff_hot
(13.489 MHz untrimmed) on the extracted integrator. The bench takes the two
amplitudes of each trial from an AC run at 10.2 and 11.2 MHz, one trial at
a time. The same search by two-tone transients, as the baseband runs it
(`make twotone`, which was the trim bench of the CI run of revision
3bcd28d), returned the same three codes. Its ratios A(11.2 MHz) /
A(10.2 MHz) read 0.4 to 6% under the AC ones at the same codes at tt and
ff_hot, as if the centre sat slightly lower, which fits the integration
error of a transient at steps of up to 2 ns. The closest trial, code 43 at
ff_hot, still keeps its bit by either measure (0.817 and 0.865 against
0.796). The supply rejection of every sample of that
run, in dB, is 37.58, 53.99, 34.10, 39.61, 41.31, 39.41, 47.82, 41.71,
41.47, 35.17, 37.20, 35.06, 41.45, 35.08, 37.42, 39.78, 32.46, 34.57, 45.58
and 39.34 for samples 1 to 20 (median 39.38 dB). Before the mode cells the
same draw read 32.52 dB at the worst (sample 14) and a median of 38.36 dB.
Every change of the netlist redraws the samples, because the kit's MIM
model draws a mismatch value for every capacitor, so the lists compare as
distributions, not sample by sample.

`make mismatch` runs the same bench over 60 samples of seed 1070
(`signoff sim signoff/begif.toml psrr --corner tt --samples 60 --seed 1070`,
then `python3 -m begif.mismatch build/mismatch/spec/values.csv`). On the
revision before the mode cells (3546a9b) it read a worst of 29.04 dB (sample 8), a median of 38.08 dB, and
1 sample under 30 dB, so the target of 30 dB at the worst of that set is
missed and stands in `signoff/pending`. It was not rerun with the mode
cells. The next worst samples read 30.09,
30.91 and 31.38 dB, and 4 samples fall under 33 dB. With two VBPC
capacitors the set read 27.71 dB, 37.54 dB and 6 samples under 33 dB, and
the second cut 27.17 dB, 36.82 dB and 5 samples under 30 dB.

### Centre frequency shift from the schematic

The range bench at code 23, run with `signoff sim signoff/begif.toml range`
with and without `--schematic` (the schematic has no wire loads inside the
integrator, because extraction supplies them), on the revision before the
mode cells. The mode cells lower the extracted centre at code 23 further,
to 10.568, 7.846 and 13.489 MHz in the sign-off run above (trim bench), and
the trimmed code at tt to 22:

| Corner | Schematic f0 (MHz) | Extracted f0 (MHz) | Shift | Trimmed code, extracted |
|---|---|---|---|---|
| tt | 12.325 | 10.634 | -13.7% | 23 |
| ss_cold | 9.198 | 7.891 | -14.2% | 4 |
| ff_hot | 16.061 | 13.578 | -15.5% | 43 |

The fixed branch of the bank (34 units) is sized for the extracted
integrator, so a typical die centres near code 23 only with the extracted
wiring. The extracted column is the range bench of the sign-off run. The trim
bench shows the same shift, because it takes the integrator from the sign-off
netlist: its untrimmed centres at code 23 are those of the extracted column.

### CMFB loop measurement

The cmfb bench opens each loop in the biquad, between the integrator's cmfb
output and the correction gates, and combines a voltage and a current
injection there, so the loading of both sides stays. At tt, on the extracted
integrator of the first cut (plain diode loads in the CMFB), the four loops
of the first biquad were also measured once with an ideal inductor and
capacitor at the same break, which takes the correction gates off the cmfb
diode. This comparison was not rerun for the cross-coupled loads, whose
loops cross over at 4.7 to 13.1 MHz at tt with 44 dB of gain at 1 kHz
(cmfb bench of the sign-off run).

| Loop, code | Voltage and current injection | Ideal L and C |
|---|---|---|
| bq1 node A, code 0 | 89.27 deg at 3.788 MHz | 90.56 deg at 3.790 MHz |
| bq1 node A, code 63 | 87.56 deg at 1.645 MHz | 88.12 deg at 1.645 MHz |
| bq1 node B, code 0 | 88.99 deg at 3.134 MHz | 89.98 deg at 3.136 MHz |
| bq1 node B, code 63 | 87.05 deg at 1.355 MHz | 87.47 deg at 1.356 MHz |

### Blocks

The block benches below were run once at each corner and crossing with
`signoff sim` on the schematic (make blocks, make crossings). ota_op holds
the outputs of one unit at VCM with its CMFB balanced and prints how far each
device sits above its saturation voltage.

| Margin above saturation (mV) | tt | ss_cold | ff_hot | ss 1.71 V 85 C | ff 1.89 V -40 C | ss, res and cap low | ff, res and cap high | sf 1.71 V 85 C | sf 1.89 V -40 C | fs 1.71 V 85 C | fs 1.89 V -40 C | ff 1.71 V -40 C, res and cap high | ss 1.71 V 85 C, res and cap low |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| pair | 881 | 656 | 1092 | 802 | 1019 | 765 | 991 | 732 | 778 | 1045 | 1043 | 805 | 829 |
| source mirrors | 164 | 165 | 163 | 92 | 176 | 98 | 236 | 117 | 177 | 74 | 198 | 207 | 67 |
| PMOS copy | 154 | 173 | 114 | 175 | 140 | 181 | 128 | 179 | 185 | 101 | 135 | 132 | 178 |
| PMOS cascode | 251 | 244 | 276 | 141 | 441 | 219 | 273 | 195 | 483 | 110 | 327 | 227 | 170 |
| NMOS copy | 143 | 126 | 145 | 182 | 111 | 159 | 130 | 153 | 127 | 150 | 123 | 98 | 183 |
| NMOS cascode | 556 | 670 | 464 | 414 | 631 | 497 | 618 | 415 | 620 | 412 | 704 | 683 | 385 |
| correction device | 139 | 166 | 91 | 183 | 103 | 181 | 97 | 183 | 179 | 81 | 95 | 95 | 187 |
| VCM (mV) | 973 | 999 | 948 | 926 | 952 | 925 | 1027 | 893 | 948 | 909 | 1041 | 991 | 896 |

The smallest margin is 67 mV, on the source mirrors at ss, 1.71 V, 85 C with
res and cap low, where the VCM ceiling of the bias block (one PMOS threshold
above VBPC) takes VCM lowest. The longer output cascodes of the third cut
need more source-gate voltage, so VBPC sits about 70 mV lower than on the
second cut to give the PMOS copies their room back, and a narrower clamp
device keeps the ceiling where it was. These runs are `signoff sim` of the
ota_op bench on the schematic unit with `signoff/begif.toml`,
`benches/crossings.toml` and `benches/skewed.toml`.

### Skewed process corners and crossings

The tone and trim benches ran once on the third cut at sf and fs at two
crossings of supply and temperature (`signoff sim benches/skewed.toml tone`
and `... trim`) and at the two crossings of passives against transistors at
the ends of temperature (`signoff sim benches/crossings.toml tone --corner
ff_cold_highrc`, `... trim`, and the same at `ss_hot_lowrc`), all on the
extracted integrator and outside CI. These runs predate the larger VBPC
bypass, which changes no figure of the trimmed filter at the locked corners.

| Corner | Common mode 10 us after power-up | Supply current | Trimmed code | Centre after trim | Bandwidth after trim | Gain after trim | IM3 |
|---|---|---|---|---|---|---|---|
| sf, 1.71 V, 85 C | 16.6 mV | 1.48 mA | 21 | 10.717 MHz | 0.822 MHz | 0.52 dB | -53.7 dBc |
| sf, 1.89 V, -40 C | 20.0 mV | 1.13 mA | 15 | 10.642 MHz | 1.028 MHz | -3.48 dB | -45.4 dBc |
| fs, 1.71 V, 85 C | 22.8 mV | 1.53 mA | 27 | 10.655 MHz | 0.739 MHz | 2.50 dB | -56.3 dBc |
| fs, 1.89 V, -40 C | 14.0 mV | 1.12 mA | 25 | 10.679 MHz | 0.730 MHz | 2.69 dB | -32.6 dBc |
| ff, 1.71 V, -40 C, res and cap high | 1.6 mV | 1.26 mA | 7 | 10.655 MHz | 0.980 MHz | -2.96 dB | -50.2 dBc |
| ss, 1.71 V, 85 C, res and cap low | 2.0 mV | 1.33 mA | 45 | 10.735 MHz | 0.658 MHz | 4.82 dB | -32.8 dBc |

Two of them leave the bandwidth row. At sf, 1.89 V, -40 C the bandwidth
reads 1.028 MHz, and at ss, 1.71 V, 85 C with res and cap low 0.658 MHz,
with 4.82 dB of gain, past the function row's 4 dB too. The ratio between
them is wider than the row's, so the damping cannot serve both, and both
stay open in `signoff/pending`. The lag of the third cut's longer cascodes
spreads 1/Q over temperature (`doc/failures.rst`, "Bandwidth at the skewed
corners and crossings of the third cut"). IM3 keeps 0.6 and 0.8 dB to the
row's -32 dBc at fs, 1.89 V, -40 C and at the slow, hot crossing. Every
other row is met. The second cut read 0.986 MHz at sf, 1.89 V, -40 C, and
1.057 and 0.730 MHz at the two crossings of passives against transistors.

![AC response at code 23, tt](doc/ac_response.png)

The AC response above is generated by `make sim` (ac bench, extracted
integrator, and begif/plot.py) and committed with them. It reads a centre of
10.568 MHz, 0.791 MHz of bandwidth and 1.15 dB at code 23.

## Model

`begif/model.py` holds the node equations of a biquad, differential and at
every frequency: Y_a V_a = K_in u + K_ab V_b and Y_b V_b = K_ba V_a, with the
filter as two biquads in cascade. The model bench (`python3 -m
begif.modelbench`, bench model in signoff/begif.toml) takes every parameter
from ngspice runs at the corner it is judged at, through the sign-off netlist
with the extracted integrator (`begif/blocks.py`):

| Run | Gives |
|---|---|
| node A and node B of the biquad, the other node held at VCM, AC with a current into the node at code 0 and at each single bit | node admittance (capacitance, conductance) and the complex step of every bank bit |
| the same decks with the held node or the input driven | integrator and input-unit transconductance with their lag |
| .noise of each node at code 23 | noise current of each node |
| DC sweep of one unit's differential output current | g1 and g3 of the gm curve, for IM3 |
| whole filter AC on transistors at code 23 | the centre that the model is compared with |

The bench then runs the search of `begif/search.py` on the model at the
corner (exact comparisons) and on 1000 generated dies (`begif/dies.py`, seed
1070), and prints the figures below. One run takes about 90 s a corner.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Centre at code 23, model (MHz) | 10.551 | 7.832 | 13.474 |
| Centre at code 23, transistors (MHz) | 10.568 | 7.846 | 13.489 |
| f0_error_pct | 0.154 | 0.181 | 0.114 |
| Searched code, model / trim bench on transistors | 22 / 22 | 4 / 4 | 43 / 43 |
| Centre after trim, model (MHz) | 10.677 | 10.630 | 10.646 |
| Bandwidth after trim, model (MHz) | 0.791 | 0.969 | 0.715 |
| Attenuation at 12.7 MHz, model (dB) | 20.2 | 17.4 | 22.0 |
| IM3 after trim, model / transistors (dBc) | -45.1 / -40.8 | -49.3 / -41.2 | -42.0 / -41.6 |
| Input-referred noise, model at the corner (uVrms, .noise estimate) | 1027 | 1154 | 950 |
| hit_pct, 1000 mismatch dies | 99.2 | 99.0 | 99.3 |
| Error at code 23 over the dies, worst / spread (%) | -7.3 / 2.0 | -31.2 / 1.5 | +36.5 / 2.6 |
| Error after trim over the dies, worst / spread (%) | -2.47 / 0.48 | -2.99 / 0.61 | -2.62 / 0.37 |

A die moves the gm of each of its four integrators by its own normal draw of
3.82%, twice the 1.91% spread of the centre that the first cut showed over
the 20 mismatch samples of the psrr bench (1.15% on the second cut), and each
comparison of the search is off by up to 0.1 dB.
Every miss (8 at tt, 10 at ss_cold and 7 at ff_hot) lies below the row and is
listed in the bench log with its draws, its code and its centre before and
after trim. About tt a second set of dies spreads gm by 0.82 to 1.18 and
capacitance by 0.885 to 1.115, a centre of 0.74 to 1.33 times typical, which
covers the three corners and the slow-hot and fast-cold crossings.
hit_global_pct reads 99.1%, with 9 misses and the worst die 2.79% under
10.7 MHz after trim. On the revision before the mode cells 3 of its misses
sat at code 15, where the bank's step to code 16 is 1.55 units because its
small bits carry the fixed parasitic of their pull-down. On that revision
the output offset, which trim does not change, read 46.0 mV at worst and
17.0 mV rms over the 20 mismatch samples of the psrr bench.

The model's IM3 comes from the static gm curve alone and reads up to 8.1 dB
better than the transistors at ss_cold, so the IM3 row stays judged on the
transistors. At 85 C (tt, `make drift`, before the mode cells) the model's
noise read 1053 uVrms, against 1053 from .noise on the whole filter.

A die trimmed at 27 C to code 23 reads 10.624 MHz on the model, 10.132 MHz
at -40 C and 10.783 MHz at 85 C (`make drift`, model and codes benches at tt
at both temperatures, on the revision before the mode cells). The transistors at code 23 read 10.634, 10.143 and
10.789 MHz, -4.62% and +1.46%, against -3.49% and +0.31% on the second cut.
The cause is traced in `doc/failures.rst`: the copy chain of the unit loses
gain at cold, and the lower VBPC of each cut gives it less room. The
datasheet asks for a new trim after a die trimmed at 27 C or above cools by
8 K or warms by 20 K, and after any warming of a die trimmed below 27 C.

The figures above are those of the model bench in the sign-off run of CI,
and `signoff sim signoff/begif.toml model` at each corner prints the same.

The planted fault tests/faults/bank_bits_swapped.patch swaps the switches of
bank bits 4 and 5 in the schematic and the drawing, so the bank is no longer
monotonic. The search then misses every die that needs 32 to 47 units of the
binary bank. The sign-off run's faults check applies the patch, rebuilds the
layout and reruns the model bench: in the sign-off run of revision 646b482
hit_pct falls to 0.4% at ff_hot, whose dies need about 44 units, while
model_agreement still reads 0.04% there, so the fault is caught by
trim_yield. The dies at tt (about 22 units) and ss_cold (about 4) keep 99.2
and 99.0%.

## Trim

The baseband runs a successive approximation from the MSB, one comparison a
bit. At each trial code it applies two tones at 10.2 and 11.2 MHz and keeps the
trial bit when A(11.2 MHz) >= k A(10.2 MHz), with k = -1.98 dB. The result is
the largest code whose centre lies at or above 10.7 MHz less 0.85%, so the
trimmed error lies between -0.85% and about +0.9%. `begif/search.py` holds
the search that both the trim bench and a later model drive.

A bit that turns on grounds a bottom plate that rests above ground on its
diode pull-down, so every node's common mode steps down and the CMFB pulls it
back. At ss_cold a step from code 0 to 32, 10 us after power-up, moves the
common mode by 257 mV and settles within 10 mV of its level before the step in
0.31 us (codestep bench on the extracted integrator, run once with the
damping resistor at 251 kohm, which carries no common-mode current). The
baseband should wait at least 1 us after changing the code before it
compares the two tones.

## Sixth-order mode

With ORDER6 high a third biquad, built from the same cells, follows
biquad 2, and the output multiplexer takes node A of biquad 3 in place of
node A of biquad 2. The same 6-bit code trims all six integrating nodes.
Extra damping goes across node A of every biquad so that the cascade keeps
a bandwidth near 0.8 MHz. Biquads 1 and 2 take a switched damping cell
each, and biquad 3, which is on only in this mode, a fixed poly resistor
and a second input unit to take back the gain that its lower Q costs. With
ORDER6 low the mode cell pulls the tail bias of biquad 3 (VBN3) to VSS and
its correction nets to VDD, so its units draw no current, and four
transmission gates park its nodes at a level of their own, a copy of the
VCM replica. The nodes are not parked on VCM itself, because their
capacitance behind the VCM filter held VCM low for several microseconds
after power-up (`doc/failures.rst`, "VCM held low by the parked third
biquad"). Every switch at VCM is a transmission gate with a
pfet_01v8_lvt, because the nfet alone has less drive than its threshold at
ss_cold.

| Quantity | Fourth order (ORDER6 low) | Sixth order (ORDER6 high) |
|---|---|---|
| Biquads in the path | 1, 2 | 1, 2, 3 |
| Damping added on node A | none | 1.75 uS switched on biquads 1 and 2, 9.6 uS fixed on biquad 3 |
| Input units of the last biquad | 1 | 2 |
| Q of each biquad, by hand from 1/Q = 0.125 at 120 uS | 8, 8 | 7.16, 7.16, 4.84 |
| Supply current at tt (mode6 bench) | 1.341 mA | 2.022 mA |

The rows of the sixth-order mode are the project's own, in
`signoff/begif6.limits.toml`, and `signoff run signoff/begif6.toml` judges
them at the same three corners with the extracted integrator. The figures
below are from that configuration's run in a clean clone's `.ci/run`
(revision 646b482, whose netlists and benches this revision keeps).

| Row, bench | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Searched code, trim6 | | 22 | 4 | 43 |
| Centre after trim (MHz), trim6 | 10.5395 to 10.8605 | 10.728 | 10.682 | 10.685 |
| -3 dB bandwidth after trim (MHz), trim6 | 0.7 to 1.0 | 0.802 | 0.959 | 0.733 |
| Attenuation at 12.7 MHz (dB), trim6 | at least 22 | 23.76 | **20.44, missed** | 26.06 |
| IM3 (dBc), trim6 | at most -32 | -42.0 | -42.9 | -42.7 |
| Gain after trim (dB), trim6 | -4 to 4 | 0.79 | -3.58 | 2.93 |
| Peak gain at code 23 (dB), ac6 | -1 to 1 | 0.71 | | |
| Worst CMFB phase margin of six loops at codes 0 and 63 (deg), cmfb6 | at least 50 | 72.2 | 78.0 | 69.9 |
| Supply current, ORDER6 high / low (mA), mode6 | at most 3.0 at tt | 2.022 / 1.341 | 1.502 / 0.997 | 2.548 / 1.713 |
| Worst common mode 10 us after each ORDER6 edge (mV), mode6 | at most 50 | 12.98 | 8.07 | 34.40 |
| Gate on-resistance at VCM (kohm), switches | at most 5 | 2.54 | 3.78 | 1.21 |
| Model centre at code 23 against the transistors (%), model6 | at most 1 | 0.147 | 0.180 | 0.123 |
| Model dies meeting the centre row after the search (%), model6 | at least 95 | 100 | 100 | 100 |
| Supply rejection, worst of 20 mismatch samples (dB), psrr6 | at least 30 at tt | 31.48 | | |

The attenuation at ss_cold misses, because the trimmed bandwidth there is
0.96 MHz against 0.73 MHz at ff_hot. The spread of 1/Q over the corners
comes from the unit (`doc/failures.rst`, "Q spread with the longer
cascodes"), and no pair of damping values meets both the attenuation at
ss_cold and the bandwidth at ff_hot, so the row stands in `signoff/pending`.
In the mode6 bench the common mode is read on every node, the parked ones
included, 10 us after ORDER6 rises at 0.5 us and after it falls at 11 us.
The parked nodes sit 34 mV from VCM at ff_hot, where the idle units of
biquad 3 leak about 30 uA through their lvt PMOS copies into the parking
level. The amplitude search on the pins keeps the same threshold in both
modes. Input-referred noise (noise6, a .noise estimate at tt and 85 C, a
stretch row like the fourth-order one) reads 1219 uVrms, against 300.

![Both modes at code 23, tt](doc/modes_response.png)

The plot above is written by `make sim` (ac6 bench: the fourth-order AC run,
then ORDER6 set high on its source by alter and the sixth-order run from its
own operating point). At code 23 and tt it reads 10.568 MHz, 0.791 MHz and +1.15 dB in
fourth order and 10.609 MHz, 0.798 MHz and +0.71 dB in sixth order.

Supply rejection in the sixth-order mode is judged over 20 mismatch samples
at tt by the psrr6 bench, the fourth-order psrr deck with ORDER6 high. It
reads a worst of 31.48 dB (sample 11), and 50.26 dB at the best. The output
offset reads up to 29.5 mV over the same samples.

The planted fault tests/faults/damping_switch_inverted.patch puts the
damping switches of biquads 1 and 2 on the mode lines in the wrong order.
The faults check of signoff/begif6.toml applies it and reruns the ac6 bench,
whose function_typical row reads 2.93 dB against at most 1 dB (the
fourth-order response of the patched filter reads -1.05 dB and 0.899 MHz in
the same run).

## Running it

Two commands on a fresh machine, from the project's root:

```
make sim     # the whole filter at typical: power-up tone run, the AC response and both modes, plotted to doc/ac_response.png and doc/modes_response.png
make test    # the unit tests, the layout from its scripts, then the whole sign-off run of all three configurations
```

Both build the layout first (`make layout`, a few seconds), because every
whole-filter bench simulates the extracted integrator. `make blocks` runs
the block benches at every corner and `make crossings` the shortest benches at
the crossings of the specification's ranges (slow and hot at 1.71 V, fast and
cold at 1.89 V, and the passive corners against the transistor ones);
`signoff sim benches/skewed.toml tone` runs the power-up tone at the skewed
process corners (`... trim` the trimmed filter there), `make drift` reads
the model and the transistors at -40 and 85 C, `make twotone` runs the trim
search by two-tone transients at the three corners, `make mismatch` reads supply
rejection over 60 mismatch samples of seed 1070 (below), and
`make datasheet-plots` redraws the datasheet's plots after a whole sign-off
run. None of these is part of CI.

The project needs ngspice, Magic, the SKY130 kit under `$PDK_ROOT`, Python 3
with numpy, scipy, pytest and matplotlib (`.ci/run` installs the Python
packages and make), KLayout's Python module in `$PYTHON_EXE` for the layout
picture, and the sign-off command `signoff`. `signoff run signoff/begif.toml`
runs every bench at the corners of `signoff/begif.limits.toml` and holds each
figure to the specification, `signoff run signoff/begif6.toml` does the same
for the sixth-order mode against the project's own rows in
`signoff/begif6.limits.toml`, and `signoff run signoff/integrator.toml` signs
the drawn integrator off on its own (DRC, LVS, extraction and its CMFB loop).
`make test` runs the two filter configurations side by side, with six and
three workers for their benches and six ngspice processes shared by their
command benches (`BEGIF_NGSPICE_SLOTS`), because a whole-filter run takes
about 1.2 GB and more at once exhausted the 23 GB of the machine.
Only a run whose last line reads SIGNOFF PASS is signed off. While items stand
in `signoff/pending` the run ends in SIGNOFF OPEN, and the macro is not
released.

## Open items

`signoff/pending` lists every figure that is not met yet and every part that
is not built yet, and CI prints it. Every row of the specification is met in
the sign-off run. The project's own items that stay open are supply
rejection at the worst of the 60-sample set of `make mismatch` (29.04 dB,
before the mode cells), the trimmed bandwidth at ss, 1.71 V, 85 C with res
and cap low (0.658 MHz, with 4.82 dB of gain) and at sf, 1.89 V, -40 C
(1.028 MHz), the attenuation of the sixth-order mode at ss_cold (20.44 dB
against 22 dB), and the tuning loop of the specification's later version,
which is not built yet. The ripple current by source, the levers tried and
the bandwidth spread that the third cut costs are in `doc/failures.rst`,
and the design review, with the bench that covers each finding, is in
`doc/design_review.rst`.

CI runs `make test` on a clean clone. `make sim` is left out, because its
tone and ac6 runs at tt are sign-off rows as well. Under signoff's init file
ngspice parses the whole filter in about 8 s, but each operating point takes
15 to 20 s of gmin stepping and every AC run repeats it. The whole-filter
decks therefore use the KLU solver (`.option klu`), which took about half the
time of Sparse for an operating point and two thirds for a transient step,
with outputs equal within 3e-8 V. ngspice refuses a noise analysis under
KLU, so the noise decks keep Sparse. The trim, trim6, noise, noise6 and
bandwidth benches each drive one ngspice session (`begif/ngspice.py`,
`Session`), and cmfb and cmfb6 one for each code, and they set the code, the
ORDER6 pin, the loop probes or the two-tone amplitudes by alter between
analyses. The decks that
run more than one case (range, ac6, psrr6, mode6) use alter as well, because
alterparam with reset parses the filter again. The supply-rejection decks
read the passband on a sweep from 8 to 14 MHz and the ripple at 10.7 MHz on
a short sweep around it, and the mode6 transient, which carries no tone,
lets its step grow to 10 ns between the mode edges.
