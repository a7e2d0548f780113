* begif trimmed bandpass, two biquads in cascade, or three with order6 high
.subckt begif_filter vdd vss inp inn outp outn trim5 trim4 trim3 trim2 trim1 trim0 order6 iref vcm

xbias vdd vss iref vbn vbnc vbpc vcm bias
xmode order6 on off vbn vbn3 vcmfa3 vcmfb3 vpark vdd vss mode

xbq1 inp inn mp mn b1p b1n vcmfa1 vcmfb1 vcm trim5 trim4 trim3 trim2 trim1 trim0 vbn vbnc vbpc vdd vss biquad
xbq2 mp mn m2p m2n b2p b2n vcmfa2 vcmfb2 vcm trim5 trim4 trim3 trim2 trim1 trim0 vbn vbnc vbpc vdd vss biquad
xbq3 m2p m2n m3p m3n b3p b3n vcmfa3 vcmfb3 vcm trim5 trim4 trim3 trim2 trim1 trim0 vbn3 vbnc vbpc vdd vss biquad

* sixth order: damping switched across node a of biquads 1 and 2, and
* biquad 3 damped harder by a fixed resistor, about 100 kohm, with a
* second input unit to take back its gain. The lower q of biquad 3
* widens the passband of the cascade more than it costs at 12.7 mhz
xd1 mp mn on off vdd vss damping
xd2 m2p m2n on off vdd vss damping
xrd3 m3p m3n vss sky130_fd_pr__res_high_po_0p35 l=93
xgin3 m2p m2n m3p m3n vcmfa3 vbn3 vbnc vbpc vdd vss ota

* output multiplexer
xo2p m2p outp off on vdd vss tgate
xo2n m2n outn off on vdd vss tgate
xo3p m3p outp on off vdd vss tgate
xo3n m3n outn on off vdd vss tgate

* fourth order: both nodes of biquad 3 parked at the level of vcm
xk1 m3p vpark off on vdd vss tgate
xk2 m3n vpark off on vdd vss tgate
xk3 b3p vpark off on vdd vss tgate
xk4 b3n vpark off on vdd vss tgate

* wire loads
cwm1 mp vss 40f
cwm2 mn vss 40f
cwm3 m2p vss 40f
cwm4 m2n vss 40f
cwm5 m3p vss 40f
cwm6 m3n vss 40f
.ends begif_filter
