* bandpass biquad, q = 8 and 0 db at the centre
.subckt biquad inp inn outp outn bp bn vcmfa vcmfb vcm trim5 trim4 trim3 trim2 trim1 trim0 vbn vbnc vbpc vdd vss

* node a is the output, node b the second integrator; each cmfb output
* is wired to the correction gates of its node here. Node b and both
* correction nets are ports for the mode switches at the top level
xia bn bp outp outn vcmfa vcmfa vcm trim5 trim4 trim3 trim2 trim1 trim0 vbn vbnc vbpc vdd vss integrator
xib outp outn bp bn vcmfb vcmfb vcm trim5 trim4 trim3 trim2 trim1 trim0 vbn vbnc vbpc vdd vss integrator

* input and damping, one unit each
xgin inp inn outp outn vcmfa vbn vbnc vbpc vdd vss ota
xgq outn outp outp outn vcmfa vbn vbnc vbpc vdd vss ota

* more damping on node a, about 10 us, for the excess phase that the drawn
* units add (49 mrad a unit on the schematic, more with the wiring); poly
* follows the degeneration of the units over the res corners
xrq outp outn vss sky130_fd_pr__res_high_po_0p35 l=100

* wire loads outside the drawn integrators
cwa1 outp vss 30f
cwa2 outn vss 30f
cwb1 bp vss 30f
cwb2 bn vss 30f
cwf1 vcmfa vss 10f
cwf2 vcmfb vss 10f
.ends biquad
