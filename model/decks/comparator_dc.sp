* Rutile model characterisation: comparator trip point against trim code, by DC balance

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
ibias_source vdd ibias {ibias}
xbias ibias nbias ntrim vcasc vdd 0 bias

* BALANCING LOOP
* Bench equipment: with vloop at 1 a gain of 1e4 drives INP until the preamplifier outputs
* balance, so one operating point gives the trip point; INN mirrors INP about VCM. With
* vloop at 0, INP follows vsweep for an open-loop sweep. The drive is bounded to 0.2 V by a
* tanh, because the unbounded gain sent Newton's method astray at code 63 at ff, -40 C.
vloop loop 0 1
vsweep sweep 0 0
binp inp 0 v={vcm} + v(sweep) + v(loop)*0.2*tanh(2.5e4*(v(xcomp.outn) - v(xcomp.outp)))
binn inn 0 v={2*vcm} - v(inp)

* CONTROLS
* LCLK and SAMPLE low: the StrongARM in reset loads the preamplifier as it does before a decision.
* The trim bits are decoded from one swept code source (bench equipment).
vlclk lclk 0 0
vsample sample 0 0
vcal cal 0 0
vcode code 0 0
bt5 t5 0 v={vdd}*(floor(v(code)/32 + 1e-3) - 2*floor(v(code)/64 + 1e-3))
bt4 t4 0 v={vdd}*(floor(v(code)/16 + 1e-3) - 2*floor(v(code)/32 + 1e-3))
bt3 t3 0 v={vdd}*(floor(v(code)/8 + 1e-3) - 2*floor(v(code)/16 + 1e-3))
bt2 t2 0 v={vdd}*(floor(v(code)/4 + 1e-3) - 2*floor(v(code)/8 + 1e-3))
bt1 t1 0 v={vdd}*(floor(v(code)/2 + 1e-3) - 2*floor(v(code)/4 + 1e-3))
bt0 t0 0 v={vdd}*(floor(v(code) + 1e-3) - 2*floor(v(code)/2 + 1e-3))

xcomp inp inn comp lclk sample cal t5 t4 t3 t2 t1 t0 nbias ntrim vcasc vdd 0 comparator
