Design failures
===============

Each failure met while the first cut was designed, with its cause and the fix. Figures name the run
that showed them; all are schematic runs.

Trim bias line slow after power-up
----------------------------------

The first whole-converter run at tt (adc bench, reset released 100 ns after the supply ramp) ended the
trim search at code 0 and converted with 2.9 LSB of error. The trim units' gate line NTRIM carries 68
gates of W=1 L=16 (about 7 pF) and is charged by 1.25 uA, so it took 4.7 us to reach 0.1% of its final
value after the ramp, at tt, ss and ff alike (bias, trimdac and preamp alone, 12 us transient). During
that time the trim DAC sank no current, the search saw no effect of its code, and the preamplifier
outputs sat 0.15 V higher than designed. At that common mode the StrongARM followed its previous
decision: a -5 mV residue after a +116 mV decision was resolved as positive.

Fix: RST_N must be held low for at least 6 us after VDD and IBIAS are up (README, ports). The adc bench
releases reset 6.3 us after the start of the ramp, and then finds code 31 with 0.54 LSB of error at tt.
A start-up boost on NTRIM would shorten the wait and is not built.

StrongARM followed its last decision
------------------------------------

With the NAND SR latch on the StrongARM outputs, +5 mV decided low and -4 mV high after decisions of the
opposite sign. Each held state of the NAND pair loaded the two StrongARM outputs differently. Two small
inverters a side inside srlatch now isolate them.

Trim current moved 25% at ss_cold
---------------------------------

A W=0.52 mirror against a W=4 diode suffered the kit's narrow-width binning. Every mirror in bias and
trimdac is now built from repeated identical fingers (W=1, L=1 or L=16), and the unit current varies by
12% across corners.

Comparator noise above the limit
--------------------------------

The first preamplifier gave 0.65 mV rms at tt and 1.05 mV at ff_hot (noise bench). The lvt pair's
excess noise factor is high, so the pair became W=8.5 L=0.35 (still 3 um2 a gate), each output got a
3.9 fF MIM band limit, and the load became 15.4 kOhm. The trim unit current rose to 0.31 uA to keep the
range against the higher gm, which puts the trim DAC near 20 uA against its 16 uA budget.

Latch noise estimated in triode
-------------------------------

At the DC balance point the StrongARM input pair is in triode, so .noise there says nothing of the
evaluation phase. The noise bench holds the latch outputs above the supply through noiseless current
sensing, which keeps the pair at its evaluation bias. The latch term remains an estimate.

Sampler distortion from the parallel PMOS
-----------------------------------------

With a 4 um pfet_01v8_lvt beside the bootstrapped NMOS, HD3 was -68 dBc at tt (tracking bench). The
PMOS channel charge and turn-off point follow the input level. A 1 um PMOS gave -76 dBc with Ron still
flat, and the bootstrap release fix below brought it to -90 dBc.

Sampler overstress at the start of tracking
-------------------------------------------

At ff_hot some device terminals reached 2.28 V at each track start, because the bootstrap capacitor's
bottom plate was released while the gate took its first charge and was pulled 0.25 to 0.34 V below
ground. A three-inverter late signal now releases it, its hold-down device went from 1 to 6 um and the
cascode from 2 to 4 um. A few pairs still reach 2.06 to 2.11 V for at most 120 ps at ff_hot, which is
listed as open.

Tracking bench resolution
-------------------------

HD3 moved by 14 dB with the solver tolerance (-82 against -68 dBc at tt), with odd spurs near -70 dBc,
because the sampling instant was resolved differently from step to step. The tracking bench runs with
reltol=1e-4.

d_cosim outputs above bit 31
----------------------------

The d_cosim shim selects output bits with a shift of a 32-bit integer, which fails above bit 31, and the
logic has 39 outputs. The wrapper splits them into two vectors of 21 and 18 bits, named so that vlnggen,
which sorts ports, keeps their order.

Reset test blind to a missing reset
-----------------------------------

A testbench reset initialised to 0 never gives a falling edge, so the asynchronous reset never fired and
the first reset test saw 39 unknown outputs. The reset test now drives reset from X to 0 at time 0, and
removing one register's reset gives unknown_outputs = 1.

Control-section traps in the benches
------------------------------------

In an ngspice control section `>` redirects output, so comparisons use `gt`, a deck parameter such as
vdd is not a vector (the benches measure v(vdd) instead), and `$&name` inside a `while` loop expands to
an internal name, so the adc bench's eight conversions are written out in full.
