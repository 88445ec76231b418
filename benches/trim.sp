* Rutile trim bench: trim range, trim cascode headroom and trim over supply, by DC balance

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
ibias_source vdd ibias {ibias}
xbias ibias nbias ntrim vcasc vdd 0 bias

* DIFFERENTIAL INPUT
* Bench equipment: INP and INN sit symmetrically about VCM, vsweep apart. The script finds
* the balancing input where the preamplifier outputs cross in each sweep.
vsweep sweep 0 0
binp inp 0 v={vcm} + v(sweep)/2
binn inn 0 v={vcm} - v(sweep)/2

* CONTROLS
* LCLK and SAMPLE low, so the StrongARM in reset loads the preamplifier as it does before
* a decision. The trim bits are decoded from one code source and follow the supply node,
* so a supply sweep keeps them at the rail (bench equipment).
vlclk lclk 0 0
vsample sample 0 0
vcal cal 0 0
vcode code 0 0
bt5 t5 0 v=v(vdd)*(floor(v(code)/32 + 1e-3) - 2*floor(v(code)/64 + 1e-3))
bt4 t4 0 v=v(vdd)*(floor(v(code)/16 + 1e-3) - 2*floor(v(code)/32 + 1e-3))
bt3 t3 0 v=v(vdd)*(floor(v(code)/8 + 1e-3) - 2*floor(v(code)/16 + 1e-3))
bt2 t2 0 v=v(vdd)*(floor(v(code)/4 + 1e-3) - 2*floor(v(code)/8 + 1e-3))
bt1 t1 0 v=v(vdd)*(floor(v(code)/2 + 1e-3) - 2*floor(v(code)/4 + 1e-3))
bt0 t0 0 v=v(vdd)*(floor(v(code) + 1e-3) - 2*floor(v(code)/2 + 1e-3))

xcomp inp inn comp lclk sample cal t5 t4 t3 t2 t1 t0 nbias ntrim vcasc vdd 0 comparator
