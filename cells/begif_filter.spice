* begif trimmed bandpass, two biquads in cascade
.subckt begif_filter vdd vss inp inn outp outn trim5 trim4 trim3 trim2 trim1 trim0 iref vcm

xbias vdd vss iref vbn vbnc vbpc vcm bias
xbq1 inp inn mp mn vcm trim5 trim4 trim3 trim2 trim1 trim0 vbn vbnc vbpc vdd vss biquad
xbq2 mp mn outp outn vcm trim5 trim4 trim3 trim2 trim1 trim0 vbn vbnc vbpc vdd vss biquad

* wire loads
cwm1 mp vss 40f
cwm2 mn vss 40f
.ends begif_filter
