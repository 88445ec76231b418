Design failures
===============

Each failure met while the first cut was designed, with its cause and the fix. Figures name the run
that showed them; they are schematic runs unless a note names the extracted core.

Trim bias line slow after power-up
----------------------------------

The first whole-converter run at tt (adc bench, reset released 100 ns after the supply ramp) ended the
trim search at code 0 and converted with 2.9 LSB of error. The trim units' gate line NTRIM carries 68
gates of W=1 L=16 (about 7 pF) and is charged by 1.25 uA, so it took 4.7 us to reach 0.1% of its final
value after the ramp, at tt, ss and ff alike (bias, trimdac and preamp alone, 12 us transient). During
that time the trim DAC sank no current, the search saw no effect of its code, and the preamplifier
outputs sat 0.15 V higher than designed. At that common mode the StrongARM followed its previous
decision: a -5 mV residue after a +116 mV decision was resolved as positive.

Fix, first: RST_N was held low for 6 us after VDD and IBIAS were up, and the adc bench released reset
6.3 us after the start of the ramp. Fix, now: the reference units drive NTRIM through a source follower
(see below), and reset is released 1 us after the ramp.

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

Resistors lost from the extraction
----------------------------------

A full Magic DRC (`drc style drc(full)` with `drc catchup`) or a `gds write` run before `extract` in
the same Magic session made the res_high_po loads vanish from the extracted netlist, and a GDS written
after a full DRC read back as res_generic_po, so LVS failed. The layout script now writes the GDS right
after drawing, and extraction and DRC each run in a fresh session on that GDS.

Generator pads and MIM spacing in the preamplifier
--------------------------------------------------

The generator's unused gate pads broke the metal1 minimum area (met1.6), so they are joined into
0.26 um bars. The two band-limit MIM capacitors broke capm.11 (1.34 um from a MIM to other metal3),
so their bottom plates share one metal3 plate and the output risers keep 1.48 um away.

Trim DAC rows far from a tap
----------------------------

The middle rows of the trim unit array were more than 15 um from a substrate tap (LU.2). A tap strip
now runs along every routing channel of the array, which also gives every row the same surroundings.

Preamplifier and trim DAC tap rings
-----------------------------------

The preamplifier was meant to share the trim DAC's VSS rail by abutment, but the two generator tap
rings overlapped with their contacts out of step, a Magic DRC error. The preamplifier now sits 0.4 um
above the trim DAC, and the two VSS rails are joined by a strap beside it.

Extracted comparator misses its decisions
-----------------------------------------

The first drawn core is DRC and LVS clean, but on its extracted netlist the decision bench gives no
figure at any corner: the plain +1 mV decision and the -1 mV one after a positive full-scale decision
find no COMP edge (signoff run of signoff/comparator.toml, extracted, tt, ss_cold and ff_hot). Two
causes were found.

- Each preamplifier output carries about 36 fF of wiring and 15.6 fF between outp and outn, where the
  schematic had estimated 5 fF. About 10 fF of the coupling lies in the trim DAC, whose two output
  buses cross its whole 106 um width, and the rest in the output columns and StrongARM input tracks.
  The differential time constant is near 1 ns against the 0.4 ns budget, and 5 ns after a full-scale
  decision about 40 mV of the previous decision is still on the outputs.
- The drawn StrongARM and SR latch have a systematic offset of about -6.8 mV referred to the input
  (+0.7 mV on the schematic), from unequal wiring of the two halves: LCLK couples 2.0 fF into one
  latch output and 0.63 fF into the other, and the latch outputs (13.2 against 11.7 fF) and the
  input pair drains (10.9 against 9.7 fF) are unequal.

The DC balance of the extracted preamplifier and trim DAC is as on the schematic (0.32 mV between the
outputs at code 32 with equal inputs, tt), so the loads and trim units are not the cause. The fix is a
redrawn core: the trim DAC's switches next to the preamplifier outputs with short output buses, a
StrongARM finger order that is common-centroid and mirror-symmetric, and paired nets on equal tracks.
Until then signoff/rutile.toml simulates the comparator's schematic, and the extracted decision row
stands in signoff/pending. That schematic lost its 5 fF wire estimates, because it is also the LVS
schematic of the drawn core and an ideal capacitor fails LVS.

The DC balance and the numbers above come from a DC run of the extracted and schematic comparator side
by side, from extracted wiring capacitances read off the netlist, and from a scratch ramp bench of the
extracted latch, all outside CI.

Second and third drawn cores still miss their decisions
-------------------------------------------------------

The core was redrawn twice more, and the extracted decision row is still missed at ss_cold. The
figures below come from `make pex` (capacitance-only extraction, decision bench at ss_cold) and from
scratch copies of that deck that print the differential preamplifier output 0.1 ns before each latch
edge, and from AC and DC runs of the extracted comparator, all outside CI. With no memory and no
offset, the output should read about +6 mV before the decision at 20 ns (+1 mV after a negative full
scale) and about -5 mV before the one at 60 ns (-0.9 mV after a positive full scale).

- Second core: the trim DAC's switches moved out of the array into two bands beside the preamplifier
  outputs, the OUTN switches above the midline and the OUTP switches below it, so the two output tracks
  run 8 um apart. The preamplifier's outputs, short and tail were redrawn (4.2 fF of wiring a side in
  the cell against 8.7 fF), and the StrongARM and SR latch were redrawn mirror-symmetric. The
  extracted output time constant fell from 1.05 to 0.61 ns (AC, ss_cold) and the output coupling from
  15.6 to 3.1 fF, but the outputs still read -33 and +29 mV. The cause was the trim DAC: each group
  line of the unit array carries 30 to 400 fF, and the steering switch was all that stood between it
  and the output. At a full-scale decision the switch's drain modulation moved the group lines by
  10 mV or more, and they relaxed over several ns through the switch's small gm. A switch of L = 1
  alone still left -7.7 and +6.2 mV, and the same with those capacitances removed from the netlist gave
  +4.0 and -3.8 mV.
- Third core: a cascode between each group line and its switches, biased from VCASC (10 uA through
  twice the load length in the bias block, about 0.3 V under VDD, held by 0.5 pF), holds the group lines
  within 2 mV. The StrongARM's LCLK couplings into INP and INN were 0.72 and 0.80 fF in the channel,
  enough to shift each decision by about 4 mV at the latch input, and one open LCLK stub with a short
  bar now evens them (0.80 and 0.80 fF). With the band-limit capacitors left out, the outputs read
  +2.1 and +0.7 mV: the memory after a full-scale decision is down to 4 to 5 mV, still the same size as
  the signal.
- The schematic then needs its band-limit capacitors back. Without them the schematic noise estimate
  is 0.674 mV at ff_hot against 0.6 mV, because the schematic carries none of the extracted wiring.
  They are drawn under the preamplifier at 5.5 fF a side (noise 0.585 mV at ff_hot, schematic), and
  with them the extracted outputs read -3.1 and +4.7 mV, so the row is missed.

Two ways forward were tried in scratch copies of the extracted netlist, outside CI. Scaling every
capacitance on the outputs by 0.7 gives +3.7 and -1.3 mV. A load of L = 11.5 instead of 14.4 (about 20%
less resistance, gain about 4.7 at ss_cold) gives +3.5 and -1.0 mV and a decision time of 3.41 ns at
ss_cold, but ff_hot still misses, because the latch in the channel decides with a few mV of offset
that the bench with ideal drive does not show (+0.8 to +1.4 mV there). What remains spread over many
small couplings: removing the couplings of the inputs, of the preamplifier tail and NBIAS, or of the
latch nodes and LCLK one group at a time changed the outputs by 0.7 mV at most. The next core needs
the output wiring near half of today's 21 to 25 fF a side, which means a StrongARM input pair with
its input tracks clear of other nets and shorter switch bands, and the in-channel latch offset held
under 1 mV.

Magic's coupling between parallel wires falls off slowly: two 32 um metal3 lines couple 3.0 fF at
0.37 um, 1.7 fF at 1 um and 0.44 fF at 5 um (a test cell extracted with the same rules), so any
track beside a preamplifier output costs as much as its own capacitance to ground.

Fourth drawn core: shorter loads and balanced outputs
-----------------------------------------------------

Two causes were left, and both were traced on scratch copies of the `make pex` deck at ss_cold,
with the differential preamplifier output printed before each latch edge, outside CI.

- The outputs were too slow. Between 18 and 19.9 ns the extracted outputs relaxed with a time
  constant of 0.65 to 0.85 ns, against 0.3 ns on the schematic, from -86 mV at 18 ns to -2.6 mV at
  19.9 ns where +5.7 mV was due. With the loads at l = 10.5 instead of 14.4 (about 11 kOhm, gain
  near 4) and without the band-limit capacitors, the memory left at the edge fell to 1 to 2 mV.
- The latch still decided wrongly, because the two outputs carried unequal capacitance to the rails
  (outn 1.7 fF more to VSS and 0.75 fF more to VDD, most of it in the switch bands). At each latch
  edge the StrongARM pulls its input pair's sources down, which kicks both outputs through the
  gate capacitance, and the unequal loads turn that common-mode kick into a few mV of differential
  signal. A stepped-input bench put the drawn latch's trip point at +3.9 mV at its input, against
  +1.4 mV on the schematic. Averaging the capacitances of each mirrored pair of nets in the netlist
  made every decision correct, and averaging those of outp and outn alone was as good.

The core now has the shorter loads, no band-limit capacitors (the extracted wiring narrows the
noise bandwidth instead: 0.526 mV at ff_hot, extracted) and a metal2 plate of OUTP over a metal1
plate of VSS under the preamplifier, 2 um long, which evens the two outputs' capacitance to the
rails within 0.1 fF. The decision bench on the extracted core then gives 1.69 ns at ss_cold, 0.94
ns at tt and 0.68 ns at ff_hot. With 0.5 fF added to either output in a scratch copy it still gives
1.82 and 1.59 ns at ss_cold.

Preamplifier hold figure after the trim cascodes
------------------------------------------------

With the comparator of revision 29371d6, preamp_hold read 62.0 mV at ss_cold against its 56 mV row
(42.2 mV on e0c36b7). An operating point of the comparator alone at ss_cold, with 0.912 V between the
inputs and SAMPLE high, gives 59 mV between the outputs with either revision's circuits, so the row
had never held in steady state. The 42.2 mV of the earlier adc run was read while the bias lines
were still recovering from the sampler's switching, and the cascodes' extra sinks on IBIAS took that
away. The output short is a PMOS between outputs that sit only about 0.46 V under VDD at ss_cold,
so its resistance with the fully steered 40 uA sets the figure.

The shorter loads of the fourth drawn core (below) raise the output common mode by about 0.12 V at
ss_cold, and the same operating point then gives 28.7 mV. The adc run on the extracted core reads
33.5 mV at ss_cold and 16.0 mV at tt (`signoff sim`, extracted). The row now stands at 38 mV, one
tenth of the smaller saturated swing of the shorter loads (388 mV at ff_hot).

Trim reference follower out of headroom
---------------------------------------

The first source-follower gate driver on NTRIM kept the PMOS mirror of W=1 L=2, which went into triode
under the follower's gate at ss_cold and 1.62 V, and the unit current fell by 35% (bias alone). The
mirror is now W=16 L=2 and the follower an lvt device in weak inversion, which leaves about 0.15 V.

Trim reference loop slewing and overshoot
-----------------------------------------

With a plain capacitor from the reference node to VSS the loop was stable, but the node slewed on
1.15 uA and NTRIM took 1.5 us. Taken to VDD the capacitor powered up high, and NTRIM overshot to 1.12 V
at ff_hot. The capacitor now goes to VSS through a series resistor, whose zero sits near the NTRIM pole.

Sampler cascode against the substrate
-------------------------------------

The new stress figure (largest voltage across any two terminals, sampler bench) read 3.16 V at ff_hot on
the gate-discharge cascode, whose drain faces VIN + VDD while its body sat on the substrate. The cascode
now sits in an isolated p-well with its body on its source. A standard device then still reached 2.03 V
drain to source at the hold start at ss_cold, and an lvt device brings it to 1.93 V.

Fast edges beyond the rails in the sampler
------------------------------------------

Minimum inverters with fast edges coupled through their drain-gate overlap and pushed internal sampler
nets 30 to 120 mV past the rails at 1.98 V. The track-start inverter's NMOS is now weak, the internal
nets carry wire estimates and MIM damping (the largest on hold_late, which the bootstrap bottom plate
drags down), and SAMPLE comes from a buf_1, since a buf_2 took it 50 mV above VDD at ff_hot. The stress
figure is 2.024 V at ff_hot against 2.03 V, so little margin is left.

Model plates moved along the path of the residue
------------------------------------------------

The first cut of the behavioural model gave 54.76 dB of SNDR at ff_hot (55.61 at tt, 56.37 at
ss_cold), short of 55 dB, with 57.9 dB when the top-plate parasitic was held flat. The preamplifier's
input capacitance falls by about 19 fF a side as its pair saturates, and the model moved the plates at
each DAC step by the step's charge over the array plus the parasitic read at the middle of the move.
That is exact only where the capacitance is linear over the move, so two residue paths to the same
bottom-plate state left the plates at different voltages, an error that followed the code and not the
input. The plate charge is now a function of the residue (the array's charge plus the integral of the
measured parasitic), solved exactly at each step. On the same parameter files the SNDR is 57.51, 58.45
and 56.51 dB at tt, ss_cold and ff_hot. What is left of the falling capacitance is an odd
nonlinearity of the sampled charge: at ff_hot, with noise off, HD3 is -62.3 dBc against -94.9 dBc
with the parasitic held flat, and the SNDR 58.2 against 61.0 dB.

Logic outputs slower than the bridges
-------------------------------------

The first routed logic (make flow) took 2.6 to 3.2 tclkq from the CLKL edge at its pin to its outputs,
through the clock tree, the flip-flop, the clock gate and its own output buffer, where the d_cosim
bridges had assumed tclkq for SAMPLE, CAL and LATCH_EN, 1.4 tclkq for the DAC and 1.8 tclkq for trim
and data. At ss_cold the flip-flop alone is 0.84 ns with the 5% derate, so the old bounds gave -1.20 ns
of setup slack. The bridges now carry the routed delays (benches/logic_delays.sp: 2.9 tclkq, plus 0.1
for the DAC and 0.5 for trim and data), the flow's SDC bounds the routed paths to the same ratios, and
the decision, kickback, tracking and model decks take their control edges from the same file. The adc
bench at ss_cold gave the same trim code and eight codes as before (0.961 LSB, `signoff sim`, extracted
comparator). The DAC now moves 2.25 ns after the falling CLK edge at ss_cold, and the decision after a
full-scale one takes 2.04 ns at ss_cold, against 1.68 ns before.

Trim transfer not the sum of its bits
-------------------------------------

The first agreement bench gave the model's comparator the trip point at code 0 and the move of each
trim bit alone, and the model added them. The trim groups act on the preamplifier's output current,
which the pair answers along a tanh, and at code 0 the input sits 45 to 87 mV off balance, where the
step per code is 15 to 40% larger than near code 32. The sum overshot the trip point near code 32 by
up to 5.5 mV, and in one of three draws at each corner the model's code was 2 away from the
transistors'. The model now solves the trip point in the pair's current domain with a tanh scale,
which the agreement bench fits to a DC balance of all 64 codes at the corner (the model bench does the
same), and the single-bit keys are kept.

Trim cascodes out of saturation at ss with res low
--------------------------------------------------

VCASC was 10 uA through a res_high_po under VDD, so its drop followed the resistor corner, while the
cascode drains sit a steering switch's Vgs under the outputs, which follows the transistor corner. At
ss, res low, 85 C and 1.62 V the g32 cascode had Vds - Vdsat = -38 mV (trim bench, extracted core, the
first bias block). VCASC is now referred to ground: two long diodes (L=9.8) above a foot that two
tail fingers hold in triode, fed from the reference mirror. The unit sinks sit a fixed share of their
saturation voltage above ground, and the cascodes take the rest of the headroom, 61 mV at that
crossing. The diodes' length sets the split, about 28 mV per um.

Trim current rose with the supply
---------------------------------

At ss_cold either end of the trim range moved 5.0 mV from 1.62 to 1.98 V (trim bench, first bias
block), a unit current 8% higher at the top of the supply. Held ideal in turn, 2.9 mV came from the
reference sink's channel-length modulation, its drain being on the PMOS diode that follows VDD, 1.3 mV
from the PMOS mirror output and 0.2 mV from the preamplifier. Three tries fell short:

- Stacked sink fingers on one gate kept the lower finger in triode, where it still gained 1.5%
  over the supply, and 1.40 mV was left at ss_cold.
- A short lvt sink cascode (W=2 L=0.5) left the sink at 0.14 V, near triode, and 0.5% of shift.
- The first bias diode of the mirror cascodes (W=0.42 L=8) could not carry a tail finger's 2.5 uA,
  and the cascode gate sat at 0.02 to 0.1 V.

The sink is now one tail finger under an lvt cascode (W=8 L=1) gated by IBIAS, the PMOS mirror is
cascoded on both sides from a W=1 L=2 diode, and the reference units sit under a copy of the array's
group cascode on VCASC. The mirror cascode needs the follower's gate lower, so the follower is a
native device (nfet_03v3_nvt, L=0.9; at L=0.5 it drops -0.25 V at ff_hot, which would take the
reference cascode out of saturation). The shift is 0.25 to 0.41 mV at every corner and crossing.

Untrimmed offset read at the loop's reach
-----------------------------------------

The offset bench's untrimmed tracking loop reaches 30.03 mV from code 32, so every offset above
29.1 mV read as 30.03 mV, which the bench's 31 mV guard let through as a figure. The guard is now
30 mV, and an offset beyond it prints no figure.

Comparator memory of a full-scale decision
------------------------------------------

On the extracted core the decision bench passed on timing while the preamplifier output, 0.1 ns before
the next latch edge, still held up to 1.07 mV at the input from the full-scale decision before it
(decision.memory_mv at ss_cold), and 1.1 mV at ss, 1.62 V, 85 C. We found four sources on copies of the
extracted run, by holding nodes ideal or cutting capacitances, and took three rounds:

- The g32 and g16 group tracks ran across the whole unit array (about 400 fF each) and relaxed
  through their cascodes after the outputs' swing moved them. Each track now ends at its group's
  farthest unit (g32 181 fF, g16 90 fF). That brought tt and ff_hot under 0.25 mV, and ss_cold to
  0.81 mV.
- Stubs and metal4 lines in the switch bands gave every group line and switch node 0.3 to 0.5 fF to
  OUTP and almost none to OUTN, and the small groups (1 to 4 units) bleed such charge back over 1 to
  2 ns. The group lines now land on their cascodes through via stacks and take no channel track, and
  the switch nodes cross both outputs in mirrored places. Group-line coupling fell to 0.016 fF and the
  output wiring by 12% (21.0 to 18.5 fF), and ss_cold read 0.47 mV.
- The rest was time. The DAC steps 2.9 tclkq after the falling edge (2.25 ns at ss_cold), which left
  the preamplifier about 2.4 ns, six of its time constants, to shed a 0.4 V swing. Two long-channel
  inverters in the clock buffer now hold the latch edge back (1.59 ns after the CLK pin at ss_cold,
  against 0.33 ns), and the logic's timing takes COMP 1.9 ns after it (own row
  decision_logic_budget). ss_cold read 0.145 mV.
- The tail's source swings 0.4 V into and out of full scale and kicked NBIAS by about 18 mV through
  the tail gates, which relaxed through the 5 kOhm filter over 1.8 ns. 2 pF on NBIAS took ss, 1.62 V,
  85 C from 0.26 to 0.20 mV and ss_cold to 0.086 mV.

Switch L of 0.5 or 2 (normal or lvt), cascode L of 1 and a 1 pF local NBIAS capacitor helped little.

Trim current missing at reset release after a fast power-up
-----------------------------------------------------------

With VDD and IBIAS rising together in 100 ns and RST_N released 1 us later, as the ports allow, the
trim current was still 0% of its settled value at tt and ss_cold and 82% at ff_hot (start-up bench,
first trim reference, extracted comparator). The mirror node pgate carried five PMOS gates of W=32
L=4 (640 um2). The ramp lifted it with VDD and only the 2.25 uA reference sink pulled it back, which
took 0.8 us at ss_cold after the bias current had charged the 2 pF on NBIAS (0.2 us). The reference
node then slewed on the mirror's 1.125 uA into its compensation, and the current came within 0.5%
only 1.72 us after the ramp at ss_cold. The adc and offset benches had driven IBIAS from a source
that was on before the ramp. With IBIAS rising with VDD, the first trim reference ended the adc run at
ss_cold at code 60 (converter offset 24.1 codes, preamp_hold 46.8 mV), and every one of the six offset
samples at ss_cold at the tracking loop's reach (3.46 to 4.07 mV, codes 0 to 63). The miss at
ss_cold sample 5 of the earlier CI runs (code 15, -3.30 mV) was this fault: that sample now trims to
code 21.

Three tries, each on copies of the start-up deck with the bias block changed, led to the fix:

- PMOS gates of W=8 L=1 on pgate alone brought the current within 0.5% 0.95 us after the ramp at
  ss_cold (0.90 at tt, 0.79 at ff_hot), which left 50 ns at the release.
- A 10 uA follower load with half the compensation capacitor gave 40 degrees of phase margin at ff_hot.
  With the capacitor kept, ss_cold settled 0.89 us after the ramp.
- Twice the mirror current into eight reference units, a 15 uA follower load and a 48 um zero resistor
  settled within 0.66 us at every corner and crossing. The six load fingers' gates on IBIAS then
  passed the tail's kick at each full-scale decision on to NTRIM, and the decision memory at ss,
  1.62 V, 85 C rose from 0.20 to 0.25 mV. Found by holding nodes on copies of the decision deck.

The load's gates now sit behind about 56 kOhm and 0.5 pF, which took that memory to 0.19 mV. The
current now settles within 0.5% at most 0.68 us after the ramp at the crossings, and the phase margin
is at least 54.6 degrees there (`signoff sim tests/crossings.toml`).

Model trim sweep lost at code 63
--------------------------------

With the mended trim reference, the model bench's DC balance of the 64 trim codes did not converge
from code 62 to 63 at ff_hot and -40 C, and the CI run stopped there. ngspice's fallbacks, or other
iteration limits, returned trip points 2.4 mV under or 3.3 mV over the 47.82 mV of a separate
operating point. The balancing source's gain of 5e3 was unbounded, so Newton's steps swung INP by
volts. It is now bounded at 0.2 V by a tanh with the same gain at balance, and the sweep reaches
47.82 mV.

Datasheet claims beyond the runs
--------------------------------

The section on two channels said that each channel trims to within 2 mV and that two agree within
4 mV, from the limit alone, while a CI run had left ss_cold sample 5 at -3.30 mV. The sentence is now
written by scripts/datasheet.py from the offset bench's samples: the largest trimmed offset, any sample
over the limit, and twice the largest for two channels. The supply current row, the Power section and
the figure of merit gave the VDD current without saying so; they now say that the currents into
VREFP, VREFN, VCM and IBIAS are not included.
