* whole-filter fixture, included by every whole-filter bench
* the including deck defines vbb (baseband supply at node bb) and the
* input sources from vcm to sp and sn

.param code=23
.param b5={floor(code/32)}
.param b4={floor(code/16)-2*floor(code/32)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b0={code-2*floor(code/2)}

* second code, applied at tstep; by default it equals code and tstep lies beyond every run
.param code2={code}
.param tstep=1
.param tedge=5n
.param s5={floor(code2/32)}
.param s4={floor(code2/16)-2*floor(code2/32)}
.param s3={floor(code2/8)-2*floor(code2/16)}
.param s2={floor(code2/4)-2*floor(code2/8)}
.param s1={floor(code2/2)-2*floor(code2/4)}
.param s0={code2-2*floor(code2/2)}

* order6 pin, from order6 to its other level at tmode and back at tmode2;
* by default both edges lie beyond every run
.param order6=0
.param tmode=1
.param tmode2=2

* supply from the baseband through its wiring
rbb bb bbl 1
lbb bbl vdd 3n

* reference current
iref bb iref 10u

* trim pins, from code to code2 at tstep
vt5 t5 0 pwl(0 {vdd*b5} {tstep} {vdd*b5} {tstep+tedge} {vdd*s5})
vt4 t4 0 pwl(0 {vdd*b4} {tstep} {vdd*b4} {tstep+tedge} {vdd*s4})
vt3 t3 0 pwl(0 {vdd*b3} {tstep} {vdd*b3} {tstep+tedge} {vdd*s3})
vt2 t2 0 pwl(0 {vdd*b2} {tstep} {vdd*b2} {tstep+tedge} {vdd*s2})
vt1 t1 0 pwl(0 {vdd*b1} {tstep} {vdd*b1} {tstep+tedge} {vdd*s1})
vt0 t0 0 pwl(0 {vdd*b0} {tstep} {vdd*b0} {tstep+tedge} {vdd*s0})
rt5 t5 trim5 1k
rt4 t4 trim4 1k
rt3 t3 trim3 1k
rt2 t2 trim2 1k
rt1 t1 trim1 1k
rt0 t0 trim0 1k

vmode o6 0 pwl(0 {vdd*order6} {tmode} {vdd*order6} {tmode+tedge} {vdd*(1-order6)} {tmode2} {vdd*(1-order6)} {tmode2+tedge} {vdd*order6})
rmode o6 order6 1k

* source impedance
rsp sp inp 500
rsn sn inn 500

xdut vdd 0 inp inn outp outn trim5 trim4 trim3 trim2 trim1 trim0 order6 iref vcm begif_filter

* next stage: one unit transconductor input and 50 fF per side
cop outp 0 50f
con outn 0 50f
vnext next 0 {vdd}
inext next irefn 10u
xnextbias next 0 irefn nvbn nvbnc nvbpc nvcm bias
vnop nop 0 1.05
vnon non 0 1.05
xnext outp outn nop non next nvbn nvbnc nvbpc next 0 ota
