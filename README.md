# Rutile

Rutile is one channel of a 10-bit, 8.33 MS/s successive-approximation ADC on SKY130 for the I and Q
baseband of a 2.4 GHz sensor-node receiver. The receiver places two identical channels, and each trims
its own comparator at start-up so that the two agree in offset. The input is sampled on the top plates
of two binary MIM arrays and resolved with Vcm-based switching. A resistively loaded preamplifier sits
between the top plates and a StrongARM latch, so the latch's kick-back lands on the low-impedance
preamplifier outputs and not on the held charge, and a 6-bit current-steering trim DAC injects into
those outputs. One SystemVerilog controller runs the trim search after reset and then converts
continuously, 12 clocks a conversion at 100 MHz.

```
 INP --1k-- sampler --+-- TOPP --+--------------+
                      |  cdac P  |  calswitch   |-- VCM
 INN --1k-- sampler --+-- TOPN --+--------------+
                                 |
                 preamp (lvt pair, res_high_po loads, output short while SAMPLE)
                                 |  <-- trimdac (6 bit + half-step unit) <-- TRIM[5:0]
                         strongarm <-- LCLK = CLK and LATCH_EN
                                 |
                         srlatch --> COMP --> rutile_sar --> DATA[9:0], DVALID, DONE, TRIM[5:0]
                                               |--> SAMPLE, CAL, LATCH_EN, DAC_UP[8:0], DAC_DN[8:0]
 CLK --1k-- clkbuf --> CLKL (logic, inverted), LCLK          bias <-- IBIAS (10 uA)
```

## Results

All transistor figures below come from ngspice 45 with the kit's combined models and the SAR logic
acting through d_cosim and Verilator behind the kit's buffer cells. The comparator is simulated from
its drawn layout, extracted with capacitance by signoff (build/signoff/rutile/cells/comparator), in
every bench that holds it, the model bench's block runs included; the other blocks are schematics
with estimated wire loads. signoff's own table marks every row "on the schematic", although the
comparator in them is the extracted netlist. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V,
-40 C, res and cap high) and ff_hot (ff, 1.98 V, 85 C, res and cap low). The figures come from the
clean-clone CI run of revision af8155d (`signoff run signoff/rutile.toml`, whose whole table is
build/signoff/rutile/spec/table.md), which ended SIGNOFF OPEN: one row has no value and is listed in
signoff/pending (below the table). The offset rows are over six mismatch samples at each corner.
No circuit, bench or model deck has changed since af8155d, and the clean-clone CI run of ebb753a gave
the same values, row for row.

| row (bench) | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| conversion_typical, conversion_corners, largest code error from the fit (adc) | 1.0 LSB at tt, 2.0 LSB | 0.555 | 1.235 | 0.427 |
| trim code and DONE clock of the adc run, one mismatch draw a corner | | 33, 54 | 33, 54 | 35, 54 |
| converter_offset, fit offset against its ideal (adc, own row) | 1.5 codes | 0.587 | 0.137 | 0.175 |
| preamp_hold, preamplifier output when SAMPLE falls near full scale (adc, own row) | 38 mV | 15.8 | 34.0 | 11.9 |
| offset_trimmed, worst of six samples (offset) | 2.0 mV | 0.663 | 0.738 | 1.089 |
| trim_startup, trim current error from the release to 64 clocks later (startup, own row) | 0.5% | 0.0035 | 0.0084 | 0.0011 |
| decision_time at 1 mV, worst of plain and after full scale (decision) | 3.0 ns at ss_cold | | 1.497 | |
| decision_logic_budget, the same figure at every corner (decision, own row) | 1.9 ns | 0.908 | 1.497 | 0.657 |
| decision_memory, input-referred memory of a full-scale decision (decision, own row) | 0.25 mV | 0.007 | 0.039 | 0.031 |
| input_noise, estimate (noise) | 0.6 mV rms | 0.417 | 0.327 | 0.553 |
| kickback held on the top plates (kickback) | 1.0 mV | 0.0026 | 0.0009 | 0.0002 |
| trim_range_low and trim_range_high, balancing input at codes 0 and 63 (trim, own rows) | at least 40 mV | 55.7 | 49.8 | 61.1 |
| cascode_margin, least trim cascode Vds - Vdsat (trim, own row) | at least 50 mV | 377 | 177 | 595 |
| trim_supply_shift, move of the range ends from 1.62 to 1.98 V (trim, own row) | 1.0 mV | 0.330 | 0.270 | 0.433 |
| bias_loop_phase_margin, trim reference's follower loop (stability, own row) | at least 45 degrees | 63.2 | 67.6 | 56.2 |
| sndr, -1 dBFS near Nyquist after calibration (model) | at least 55 dB | 57.41 | 58.27 | 56.23 |
| model_agreement, trim code of the model against the transistors (agreement), pending | 1 code | no value | no value | no value |
| model_yield_stretch, 2,000 draws within 2 mV (model, stretch) | at least 99% | 100 | 100 | 100 |
| model_trim_residual, worst trimmed offset over the trim range (model, own row) | 2.0 mV | 0.912 | 0.845 | 0.984 |
| model_hd3_agreement, model's HD3 phasor against the transistors' (model, own row) | -75 dBc | -88.3 | -88.8 | -95.8 |
| sampler_ron, worst over 0.4 to 1.4 V (sampler, own row) | 250 Ohm | 114.8 | 114.1 | 114.2 |
| sampler_ron_spread (sampler, own row) | 60 Ohm | 10.8 | 15.1 | 9.4 |
| sampler_vstress, largest voltage across a sampler device (sampler, own row) | 2.03 V | 1.920 | 1.928 | 2.024 |
| tracking_hd3, -1 dBFS near 4.1 MHz through 1 kOhm (tracking, own row) | -63 dBc | -84.3 | -91.5 | -89.9 |

The row without a value, as signoff/pending lists it: model_agreement. Each of the nine runs stopped
on the bench's own check of a trip-point bracket (0.26 to 0.29 mV against 0.25 mV), so the row has no
value. This appeared with the later latch edge of revision d394b06 and has not been traced.

The trim current settles within 0.5% of its final value 0.61, 0.72 and 0.53 us after the 100 ns ramp
at tt, ss_cold and ff_hot (startup bench, settle_us, same run), against the 1 us before RST_N may be
released.

The rows of one corner alone, in the same run:

| row (bench) | limit | figure |
|---|---|---|
| supply_current at tt, at VDD, logic as kit cells; the currents into VREFP, VREFN, VCM and IBIAS are not included (supply) | 250 uA | 179.0 (132.6 analog, 46.4 logic) |
| logic_bench, failed checks of 622 (logic, the RTL around the model) | 0 | 0 |
| logic_reset, unknown outputs after reset (reset, Icarus) | 0 | 0 |
| flow_violations, routing DRC and antenna markers (flow) | 0 | 0 |
| flow_setup_slack, worst of ss_n40C_1v60, ff_n40C_1v95 and ff_100C_1v95, 5% derate (flow) | at least 0 ns | 0.027 |
| flow_hold_slack, the same corners (flow) | at least 0 ns | 0.212 |

done_clocks is 54 in every sample. The stretch row offset_trimmed_stretch (1 mV) is missed in one of
the eighteen samples, sample 5 at ff_hot (code 16, -1.09 mV). The signoff goal walden_fom_fj, the
supply row's VDD current (the currents into VREFP, VREFN, VCM and IBIAS are not included) over 2^ENOB of the SNDR row's worst corner at 8.33 MS/s, is 73.1 fJ a conversion step. The noise figure is an estimate from .noise of the
preamplifier with its latch load and of the latch at its input, referred to the comparator input,
because ngspice has no periodic noise analysis and its devices are silent in transient. The extracted
wiring on the preamplifier outputs sets its bandwidth. The offset bench of CI measures the trimmed
offset only; the offset before trim is measured by `make mc`.

Full scale is set by the fit gain of the adc run, because every DAC step divides by the total top-plate
capacitance with its parasitic:

| corner | fit gain (adc run) | full scale, differential | fit gain of the model's codes |
|---|---|---|---|
| tt | 1.031 | ±0.970 V | 1.033 |
| ss_cold | 1.020 | ±0.980 V | 1.024 |
| ff_hot | 1.040 | ±0.961 V | 1.043 |

The gains come from the adc runs of the same CI run (one mismatch draw a corner) and from the model
bench's codes for the same eight inputs.

### Behavioural model

model/rutile_model.sv is a real-number model of one channel around the unchanged rtl/rutile_sar.sv,
run by Icarus Verilog. The model bench (model/model_bench.py) characterises the blocks at the corner
through the sign-off netlist, writes model_params.txt into its run folder and runs the model on it.

- The trip point and the trim transfer come from a DC balance of the preamplifier outputs at all 64
  codes, at -40, 27 and 85 C. The trim transfer is not the sum of its single-bit steps, because the
  pair answers the trim current along a tanh, so the model solves it in the current domain
  (trim_tanh_mv, which fits all 64 codes within 0.04 mV at tt).
- Noise is the noise bench's estimate, and the decision time a transient about the trip point.
- The DAC weights and the top-plate parasitic against the residue come from AC runs of the channel
  around the plates. Each plate holds the array's charge plus the integral of that parasitic, solved
  exactly at each DAC step.
- Ron and the hold step come from a sampler transient at five levels, and the settling left at the
  latch edge from a sign-bit step.
- The offset and trim-unit spreads come from the kit's mismatch models (32 preamplifier and StrongARM
  pairs and 64 trim units at the corner), and MIM mismatch from the kit's matching coefficient
  (SkyWater SKY130 PDK, ngspice models, global parameters, section on matching constants).

| model figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| SNDR, -1 dBFS at 4.09 MHz, 4096 points, and ENOB | 57.41, 9.24 | 58.27, 9.39 | 56.23, 9.05 |
| codes of the adc inputs, largest difference from the adc run | 2 | 2 | 1 |
| sampler HD3, model and tracking bench, dBc | -80.8, -84.3 | -88.2, -91.5 | -91.3, -89.9 |
| worst trimmed offset of 2,000 draws, mV | 1.32 | 1.12 | 1.71 |
| draws within 2 mV after a trim at -40 C run at 85 C, and the reverse, % | 89.0, 96.0 | 90.7, 97.3 | 84.8, 94.4 |
| temperature from the trim within which 99% of draws hold 2 mV, C | 67 | 73 | 65 |

The model figures are of the CI run of af8155d.

The codes differ from the adc run's by the draw's trimmed offset, which the model does not have, and
most on the negative inputs. The residue-dependent parasitic costs the SNDR 1.4 dB at ff_hot, as an
odd nonlinearity of the sampled charge (HD3 -62 dBc with noise off, against -95 dBc with the parasitic
held flat); the sampler's own HD3 is compared on the tracking bench's stimulus and linear 10 fF load.
`make model-check CORNER=tt|ss|ff` runs the model bench at one corner and prints its figures beside
the tracking bench's and the codes of a `make sim` run of the same corner, where one exists.

### Agreement

The agreement bench (benches/agreement.sp, scripts/agreement.py) runs the channel with the logic in
d_cosim and the extracted comparator in one ngspice run, so both halves see one mismatch draw. The
logic trims from a settled operating point. The bench then holds the logic's outputs (a bench
override in the d_cosim wrapper) and finds the comparator's trip point at the top plates, one latch
decision a clock, at the logic's code with CAL low and high and at forced codes 32, 0, 16, 8, 4, 2
and 1. These give the model's comparator keys, the half step is read from the preamplifier outputs
(CAL also shorts the plates), and a second run gives the noise estimate and the tanh scale of the trim
transfer (DC balance of all 64 codes), both properties of the corner rather than of the draw. The
model then runs its own trim search.

| corner, sample | 1 | 2 | 3 |
|---|---|---|---|
| tt: transistor and model code, untrimmed trip at code 32 | 33, 33, -2.85 mV | 27, 27, +9.25 mV | 30, 30, +3.08 mV |
| ss_cold | 32, 32, -1.04 mV | 27, 27, +7.89 mV | 28, 28, +4.89 mV |
| ff_hot | 34, 34, -5.54 mV | 27, 27, +10.76 mV | 32, 32, +0.31 mV |

The model's trip point at the transistors' code lies within 0.72 mV of the measured one in every draw.
This table is of the CI run of 98f3289. On the submitted circuit the bench gives no value (see the
pending rows under Results), so it has no figures of its own.

### Trim over temperature

One transistor run on revision 98f3289, before the trim reference was rebuilt and not repeated since,
because it uses the agreement deck, confirms the model's drift (agreement bench, outside CI, tt process at 1.8 V,
sample 2 of the sampled set): trimmed at -40 C the channel reached code 27 with +0.56 mV left, and the
same draw forced to code 27 at 85 C reads -0.45 mV (a changed copy of the deck that forces the code
from the start). The untrimmed offset of that draw rose from 8.50 mV at -40 C to 9.78 mV at 85 C, so it
follows the trim step in part. The model holds the untrimmed offset constant over temperature, and
its drift is larger than this case shows. A reset re-trims at the present temperature.

### Trim over supply

The trim bench (benches/trim.sp, scripts/trim_dc.py) balances the preamplifier outputs at DC with the
bias block and the extracted comparator. It reads the trim range at codes 0 and 63 with CAL low, the
least Vds - Vdsat of every device on VCASC at codes 0, 32 and 63, and the largest move of either end of
the range while VDD is swept from 1.62 to 1.98 V (Results table). The reference sink and its PMOS
mirror are cascoded, the reference units sit under a copy of the array's cascode, and a native
follower drives NTRIM, so the unit current does not follow the supply.

One offset run at ss_cold, trimmed at 1.62 V and then stepped to 1.98 V before the trimmed loop (a
changed copy of the offset bench, outside CI, revision d394b06 with the earlier trim reference,
samples 1 and 2, not repeated on the present one, whose supply move the row trim_supply_shift holds), read -0.494 mV at code
33 and -0.668 mV at code 26, against +0.579 and -0.228 mV for the same draws at 1.62 V throughout: moves
of 1.07 and 0.44 mV, within the 2 mV limit.

The stability bench (benches/loop.sp, scripts/loop_gain.py) breaks the follower loop at the follower's
gate with a 0 V and a 0 A probe in the bias block, inert elsewhere, and combines a voltage and a current
injection into the loop gain (Tian's method), with the extracted trim array on NTRIM.

### The logic through OpenROAD

`make flow` runs the kit's stock OpenROAD flow (sky130hd) on rtl/rutile_sar.sv with flow/config.mk
and flow/constraint.sdc, at 10 ns on CLKL, slow (ss_n40C_1v60) and fast (ff_n40C_1v95) corners and a
5% derate. One clock tree is built on CLKL without delay buffers, and none below the clock gates. The
flow bench runs the same script in its own folder. It takes 1.9 minutes on two threads.

Every output is bounded from the CLKL edge at the pin, through the clock tree, the gate, the flip-flop
and the flow's own output buffer, to the delay of its d_cosim bridge (benches/logic_delays.sp). The
kit driver after each bridge is simulated in the transistor runs, so the port load is that driver's
input. The flow repairs against the ss_cold bounds, and the script then times the routed design with
one Liberty at a time: ss_n40C_1v60 against ss_cold, and ff_n40C_1v95 and ff_100C_1v95 against ff_hot.
The routed paths of revision 98f3289 set the bridges' delay (not read again since; the submitted
flow only adds the later COMP bound below):

| outputs | bridge delay | routed, ss_n40C_1v60 | routed, ff_100C_1v95 |
|---|---|---|---|
| SAMPLE, CAL, LATCH_EN, DONE, DVALID | 2.9 tclkq | 2.62 | 2.78 |
| DAC_UP, DAC_DN | 3.0 tclkq | 2.60 | 2.70 |
| TRIM, DATA | 3.4 tclkq | 3.09 to 3.20 | 3.13 to 3.16 |

The DAC bits reach their drivers 2.25 ns after the falling CLK edge at ss_cold. COMP is bounded 3.6 ns
after the rising CLK edge: the clock buffer holds the latch edge back by up to 1.7 ns, and the own row
decision_logic_budget holds the decision within 1.9 ns of it. The routed logic of af8155d is 354 cells
on a core of 6869 um2, with 0.084 ns of setup slack at ss_n40C_1v60 (the COMP path) and 0.027 ns at
ff_100C_1v95.

### Logic bench

tests/logic/tb_logic_model.sv runs the controller inside the behavioural model under Icarus, with
noise off and an ideal DAC except where noted. It checks calibration from nine trip points inside and
beyond the trim range (DONE at 54 clocks, the code of an independent binary search, 0 and 63 beyond
the range), conversions against offset binary codes, one DVALID per conversion with DATA changing only
with it, reset asserted in calibration and in a conversion, and inputs beyond full scale (codes clamp
at 0 and 1023). A noisy case of 100 calibrations checks the majority vote. It runs 622 checks in
about a second.

### Datasheet

`make datasheet` writes doc/datasheet.md and its plots from the report.json files, table and run
folders of the last `make test` and from the last `make mc`, and stops if the sign-off runs are
missing. It needs matplotlib. The committed datasheet was written from the clean-clone CI run of
af8155d and the `make mc` run described below.

### Offset over 30 seeds

`make mc` over its 30 seeds at tt on revision b6e8ab9, whose circuit is the submitted one. It runs the
offset bench through `signoff sim` on the extracted comparator with the untrimmed loop on, so its
first six draws are CI's samples at tt. Each seed runs the whole offset bench: VDD and IBIAS rising
together in 100 ns, reset 1 us after the ramp, calibration from 1 V between the top plates, then the
offset after trim (six conversions from 2 mV, within 61 uV) and, at code 32 with the half-step unit
off, before it (five conversions from 16 mV, within 1 mV).

| figure | value |
|---|---|
| offset before trim, mean and sigma | 1.69 mV, 11.39 mV |
| offset before trim, range | -26.08 to 26.01 mV |
| trim codes reached | 16 to 47 |
| worst offset after trim | 0.912 mV (seeds 20 and 26) |
| seeds within 2 mV after trim | 30 of 30 |

The spread before trim is twice the 5.34 mV of revision 98f3289 (schematic comparator, old trim
reference), and the same as on revision d394b06 (11.49 mV), before the trim reference was mended.
This has not been traced.

The offset before trim is read at code 32 with the half-step unit off, which is half a step (about
0.9 mV at tt) away from the balance that the search starts from.

### Crossings

Each block's shortest bench and one whole-converter run went once through the crossings of the
specification's ranges, outside CI, with `signoff sim tests/crossings.toml BENCH --corner NAME`
(extracted comparator, the other blocks schematic). ss_cold is the slow and cold crossing. Fast and
hot at low supply is ff at 1.62 V and 85 C. Passives against transistors are ss transistors with res
and cap low (1.62 V, -40 C) and ff transistors with res and cap high (1.98 V, 85 C). The fourth, ss
transistors with res and cap low at 1.62 V and 85 C, is where the trim cascodes have least headroom.
Every row held at every crossing. Every bench that holds the bias block ran on the present circuit.
The sampler rows are of revision d394b06, because the sampler bench holds no block that
has changed since. The model, agreement, offset, tracking and supply benches and the flow were not
run at the crossings.

| bench, figure | limit | ff, 1.62 V, 85 C | ss, res low, -40 C | ff, res high | ss, res low, 85 C |
|---|---|---|---|---|---|
| adc, largest code error | 2.0 LSB | 0.427 | 0.306 | 0.571 | 0.591 |
| adc, trim code (DONE at 54 clocks) | | 34 | 34 | 34 | 34 |
| adc, preamp_hold | 38 mV | 16.6 | 23.8 | 12.9 | 20.4 |
| adc, converter offset | 1.5 codes | 0.175 | 0.294 | 0.292 | 0.062 |
| start-up, trim current error from the release, % | 0.5 | 0.0010 | 0.0042 | 0.0011 | 0.0034 |
| start-up, settled within 0.5% after the ramp, us | | 0.54 | 0.57 | 0.68 | 0.57 |
| sampler, Ron worst / spread (d394b06) | 250 / 60 Ohm | 148.5 / 18.4 | 119.9 / 18.3 | 111.0 / 8.1 | 188.4 / 28.2 |
| sampler, vstress (d394b06) | 2.03 V | 1.737 | 1.898 | 2.021 | 1.855 |
| decision time | 3.0 ns (1.9 own) | 0.922 | 1.641 | 0.647 | 1.472 |
| decision memory | 0.25 mV | 0.059 | 0.008 | 0.037 | 0.153 |
| kickback | 1.0 mV | 0.0986 | 0.0035 | 0.0018 | 0.0101 |
| noise, estimate | 0.6 mV rms | 0.512 | 0.376 | 0.444 | 0.537 |
| trim range, each way | 40 mV | 60.7 | 49.8 | 61.1 | 63.2 |
| trim cascode margin | 50 mV | 267 | 181 | 587 | 59.0 |
| trim supply shift | 1.0 mV | 0.437 | 0.253 | 0.434 | 0.399 |
| follower loop phase margin | 45 degrees | 56.0 | 54.6 | 70.3 | 55.2 |

The decision bench also ran once at ss, 1.62 V, 85 C with res and cap typical, where the memory of the
drawn core was largest before its repair (design review R23): 0.191 mV, with a decision time of
1.45 ns (scratch configuration of that corner, outside CI, submitted circuit).

## The drawn core

![comparator layout](doc/comparator_layout.png)

The comparator (preamplifier, trim DAC, StrongARM, SR latch and output buffer) is drawn by
layout/comparator.tcl, which places the kit's Magic device generators and draws its own wires. The
floorplan puts the preamplifier, two switch bands and the StrongARM row over the trim unit array:

- The preamplifier pair is eight interleaved fingers (A A B B B B A A) with dummies, its loads sit
  side by side between dummy resistors, and the output short sits on the output lines.
- The trim units form a 4 x 16 common-centroid core in a ring of dummies. Each group track ends at
  its group's farthest unit, and the group line rises on metal4 straight onto its cascode's source in
  the lower switch band, which also holds the OUTP switches. The upper band holds the inverters and
  the OUTN switches. The group nodes take no channel track, so the two output tracks are the only nets
  in the channels beside the midline, and a group's switch node crosses OUTP and OUTN in mirrored
  places.
- The StrongARM is mirror-symmetric with the nets swapped: inputs A B B A (tail) B A A B between
  dummies, its latch nodes and inputs on tracks with equal neighbours, LCLK from the top at the centre.
  The SR latch is mirror-symmetric about its middle.
- A metal2 plate on the OUTP jog, over metal1 tied to the VSS strap, evens the two outputs'
  capacitance to the rails (8.84 fF each). The StrongARM kicks both outputs at each latch edge, and unequal loads
  would turn that kick into offset (doc/design_failures.rst, fourth drawn core).

The cell is 103.4 x 66.6 um (6890 um2, from the GDS). doc/comparator_layout.png is written from the GDS
by scripts/layout_png.py (`make layout-png`).

`signoff run signoff/comparator.toml` finds zero DRC errors (the kit's KLayout deck and Magic's full
rules) and an LVS match, runs the decision bench on the extracted core at every corner, and the
planted layout fault (a StrongARM input finger left out) fails LVS. Its decision time (core_decision_time)
is 1.498 ns at ss_cold, 0.907 ns at tt and 0.658 ns at ff_hot in the CI run of af8155d, against 3.0 ns. signoff/rutile.toml simulates the
comparator from the same GDS, extracted with capacitance, in every bench that holds it.
doc/design_failures.rst records the four drawn cores with their figures.

## CPU time

Each ngspice run is single-threaded. The clean-clone CI runs of revisions ebb753a and af8155d took
33.5 and 37.8 minutes, and 185.9 and 218.8 CPU-minutes (user time of the whole .ci/run), on an 8-core
machine that is slower than the one that ran a7c1ec2's CI in 18.6 minutes and 114.3 CPU-minutes. Both
are over the 150 CPU-minute budget on this machine. On the same machine the adc bench at tt took 4.8 minutes alone at a7c1ec2 and 5.0 minutes
at af8155d's circuit, and six offset samples at tt took 37.0 CPU-minutes with the earlier trim
reference and 37.9 with the present one (the present benches, side by side). In the CI run of af8155d,
with eight runs side by side, an adc run took 4.8 to 5.1 minutes, an offset sample 3.4 to 6.8, an
agreement run 3.9 to 5.4, a model run 5.9 to 6.6, the supply bench 9.0 and a start-up run 2 s. The
benches that came with the drawn core's review took, on revision d394b06 with the earlier trim reference,
alone on the earlier machine or two side by side (`signoff sim`, one thread). They were not repeated,
because the CI run above gives the present times:

| bench | runs in CI | each run |
|---|---|---|
| trim (DC sweeps at three codes and 19 supplies) | 3 | 1.85 min at tt, 1.63 min at ss_cold |
| stability (two AC sweeps) | 3 | 4 to 5 s |
| decision, with the memory samples | 3 | 0.29 min at tt, 0.34 min at ss_cold |
| offset, each sample, six trimmed conversions in place of four | 18 | 1.80 min at tt against 1.57 min (two side by side) |

The CI runs of 9c1e6a8 and 98f3289 took 18.8 and 23.0 minutes, and 110.1 and 132.2 CPU-minutes.
The benches that came with the model, the agreement, the logic bench and the flow took, each run in the
CI run of 98f3289 with eight runs side by side (wall time, one thread unless noted). This table is kept
for the comparison with that run, and the present times are above:

| bench | runs in CI | each run |
|---|---|---|
| model (block runs, the tracking copy beside them, then the model) | 3 | 2.2 to 2.5 min, two threads for part of it |
| agreement (one transient, then the noise and trim-shape runs, then the model) | 9 | 3.6 to 4.2 min |
| flow (stock flow, then three timing sessions) | 1 | 1.9 min on two threads |
| logic (Icarus) | 1 | 1 s |

The run of 0c29107 before them took 24.7 minutes and 142.7 CPU-minutes. With eight runs side by side
each run is slower than alone: an offset sample of 21c0fb3 took 5.9 minutes alone at ss_cold and 9.2
to 10.5 minutes in CI, and an offset sample of 98f3289 took 3.5 minutes in CI at tt.

Single runs on the extracted core of revisions 21c0fb3 to 0c29107, before the logic delays were raised
to the routed paths, alone on the machine except where two ran side by side (`signoff sim`, or a copy
of its deck). They compare solver and step settings and were not repeated on this revision:

| bench | tt | ss_cold |
|---|---|---|
| adc, KLU, 1 ns step limit (copy of the deck) | 3.7 min | |
| adc, sparse solver, 0.1 ns step limit | 9.9 min | 7.4 min |
| offset, each sample, KLU, 1 ns step limit, four trimmed conversions (two side by side) | 4.3 min | |
| offset, each sample, KLU, 1 ns step limit, both loops (copy of the deck) | | 5.9 min |
| offset, each sample, sparse solver, 0.1 ns step limit, both loops (two side by side) | | 14.6 min |
| the same on the comparator's schematic (two side by side) | | 11.7 min |
| decision, KLU, 20 ps step limit (copy of the deck) | | 0.6 min |
| decision, sparse solver, 5 ps step limit, extracted and schematic | | 2.6 and 3.1 min |
| kickback, KLU, 50 ps step limit (copy of the deck) | | 0.9 min |
| kickback, sparse solver, 10 ps step limit | | 3.5 min |
| tracking, 1 ns step limit (beside the supply run) | 1.5 min | |
| supply, channel run then kit-cell logic run, KLU and 1 ns step limits | 2.8 and 4.4 min | |
| noise | | 5 s (ff_hot) |

## Sign-off

The project needs `signoff`, the sign-off command of this machine's tool set, besides ngspice, Verilator,
Icarus Verilog, Yosys, OpenROAD with its flow scripts (FLOW_HOME), Magic, netgen and KLayout, and
numpy (matplotlib for `make datasheet`). Only a last line of SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item is on the pending list, signoff/pending, which CI prints.
The specification's limits are in signoff/rutile.limits.toml and signoff/comparator.limits.toml, copies
of the locked files. signoff/rutile.toml adds the converter's benches, the project's own rows, the
figure of merit as a goal and three planted faults (StrongARM inputs on the top plates, caught by
kickback; the two centre trim units both in the LSB group, caught by model_trim_residual; a trim vote
that keeps the first decision, caught by logic_bench), and simulates the comparator from its drawn
layout, extracted with capacitance.
signoff/comparator.toml judges the drawn comparator alone (DRC, LVS and the
decision time on its extracted netlist) with the planted layout fault.

| command | what it does |
|---|---|
| `make test` | builds the d_cosim library, the kit-cell netlists and the layout, runs the measurement tests and the logic tests, then `signoff run signoff/rutile.toml` and `signoff run signoff/comparator.toml`; this is what CI runs |
| `make sim CORNER=ss TEMP=-40` | the adc bench at the lock corner of that process (tt, ss_cold or ff_hot, with its supply, passives and tclkq) through `signoff sim`, so its mismatch draw and codes are CI's; prints the corner, the trim code, the DONE clock and the eight codes with their fit. A TEMP or VDD off the corner is run and said to be no corner of the lock. An unknown CORNER, a TEMP outside -40 to 85 C, a VDD outside 1.62 to 1.98 V or a missing kit stops before any simulation |
| `make mc` | the offset bench through `signoff sim` at tt over 30 mismatch samples (`SEEDS=N`, at least 2), with the untrimmed loop on and the extracted comparator, so its first six draws are those of CI's samples at tt; a line as each seed finishes, then the table of offset before trim, trim code and offset after trim, with a summary; signoff's own output is in build/mc.log |
| `make layout`, `make lvs`, `make pex` | the layout script to build/layout/comparator.gds, Magic extraction and netgen against circuits/comparator.sp, and a capacitance-only extraction with the decision bench rerun on it at ss_cold |
| `make model-check CORNER=tt` | the model bench at the lock corner of that process through `signoff sim`, its figures beside the tracking bench's and the adc codes of a `make sim` run of the same corner |
| `make flow` | the stock OpenROAD flow on the SAR logic into build/flow, then its figures (violations, slack at each corner, cells, core area) |
| `make datasheet` | doc/datasheet.md and its plots from the last `make test` and `make mc` |
| `make cosim`, `make gates`, `make logic-test` | the logic's parts alone; logic-test includes the logic bench around the model |

## Ports

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | analog in | common mode 0.9 V, each side 0.4 to 1.4 V; full scale ±0.97 V differential at tt, ±0.96 to ±0.98 V over the corners (see Results) |
| VREFP, VREFN | analog in | 1.4 V and 0.4 V |
| VCM | analog in | 0.9 V, comparator common mode and DAC mid level |
| IBIAS | analog in | 10 uA pushed into the bias mirror |
| CLK | in | 100 MHz, 50% duty; the latch edge follows the rising edge at the pin by 1.59 ns at ss_cold, 1.09 ns at tt and 0.87 ns at ff_hot (decision bench), and COMP follows it by the decision time |
| RST_N | in | active low, asserted asynchronously; see below for its release |
| DATA[9:0] | out | offset binary, 512 just above zero input, updated with DVALID |
| DVALID | out | high for one clock when DATA changes |
| DONE | out | calibration finished, 54 clocks after reset release |
| TRIM[5:0] | out | trim code, for read-back |

RST_N may be released 1 us after VDD and IBIAS are up, and the two may rise together in as little as
100 ns. The start-up bench (benches/startup.sp) ramps both in 100 ns with the bias block and the
extracted comparator, and reads the trim current at code 0 against its settled value from that
release until 64 clocks later (row trim_startup, at most 0.5%). In the CI run of af8155d it was within
0.008% at every corner and had settled within 0.5% at most 0.72 us after the ramp, and within 0.68 us
at the crossings (Results and Crossings). The adc and offset benches ramp VDD and IBIAS together the
same way and release reset 1 us after the ramp. RST_N must be released synchronously
to CLK, on a rising CLK edge, and at the same time at both channels, so that each channel's synchroniser
frees it on the same CLKL edge (5 ns of setup and hold, against at most 1.49 ns of recovery of the kit
flip-flop at ss_cold). Both channels then sample on the same edge for as long as they run.

In ngspice the channel is two subcircuits: `rutile` (circuits/rutile.sp, every analog block) and the
logic, either `sar_cosim` (benches/sar_cosim.sp, rtl/rutile_sar.sv through d_cosim) or `sar_gates`
(built from the same RTL by Yosys onto sky130_fd_sc_hd cells).

## Departures from the specification's text

- The references and VCM are driven through 50 Ohm, not the 1 kOhm of the signal sources. A conversion
  draws up to about 0.5 pC from a reference, and through 1 kOhm that would need about 2 nF of
  decoupling to hold half an LSB, which no channel of this size can carry. The signals and the clock
  keep 1 kOhm.
- The sampler's NMOS gate is bootstrapped to VDD above the input while tracking. A plain transmission
  gate of lvt devices swings from 25 to 229 Ohm over the input range at ss_cold (about -52 dBc of HD3 at
  4.1 MHz), and a wider one loads the top plates beyond their 80 fF.
- The trim DAC has one more unit that sinks from one preamplifier output while CAL is high. It shifts
  every level of the search by half a step, so the binary search rounds instead of truncating.
- The gate-discharge cascode of the sampler sits in an isolated p-well (deep n-well) with its body on
  its source, since its drain rises to VIN + VDD above the substrate while the switch is on.
- The supply bench is two transistor runs whose VDD currents add: the channel with the logic in
  d_cosim, then the logic as kit cells driven by the first run's CLKL and COMP. One run of both did not
  fit its 15 minutes (the kit-cell logic alone took nearly 10 minutes for 940 ns).

## Repository

| folder | contents |
|---|---|
| circuits/ | one subcircuit a file; comparator.sp and rutile.sp are the levels above the leaf blocks |
| rtl/ | rutile_sar.sv |
| benches/ | one ngspice deck a bench, the channel that the whole-converter benches share (channel.sp), the logic's output delays (logic_delays.sp), the d_cosim wrapper and its subcircuit |
| scripts/ | measurements (code fit, spectrum, supply runs, agreement, decision memory, trim at DC, loop gain, flow reports, Monte Carlo table), the datasheet and the netlist converter |
| model/ | rutile_model.sv, its command-line testbench, the model bench and its decks, and make model-check's table |
| tests/ | the measurement scripts' tests, the logic's Icarus benches, the planted faults, crossings.toml (the crossing corners run by hand) and, in cases/, report excerpts that the flow parser's tests read |
| flow/ | the Yosys script for the kit-cell netlist, and the OpenROAD flow's script, configuration, constraints and corner sessions |
| layout/ | comparator.tcl, the Magic script of the drawn comparator |
| signoff/ | rutile.toml and comparator.toml, the copied limits files, pending |
| doc/ | design_review.rst, design_failures.rst, comparator_layout.png (written by scripts/layout_png.py), datasheet.md and its plots (written by scripts/datasheet.py) |

Design notes are in doc/: the review's findings with the run that covers each (design_review.rst), and
each design failure met with its cause and fix (design_failures.rst).
