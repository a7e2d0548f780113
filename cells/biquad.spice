* bandpass biquad, q = 8 and 0 db at the centre
.subckt biquad inp inn outp outn vcm trim5 trim4 trim3 trim2 trim1 trim0 vbn vbnc vbpc vdd vss

* node a is the output, node b the second integrator
xia bn bp outp outn vcmfa vcm trim5 trim4 trim3 trim2 trim1 trim0 vbn vbnc vbpc vdd vss integrator
xib outp outn bp bn vcmfb vcm trim5 trim4 trim3 trim2 trim1 trim0 vbn vbnc vbpc vdd vss integrator

* input and damping, one unit each
xgin inp inn outp outn vcmfa vbn vbnc vbpc vdd vss ota
xgq outn outp outp outn vcmfa vbn vbnc vbpc vdd vss ota
.ends biquad
