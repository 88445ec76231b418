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

All figures below come from ngspice 45 with the kit's combined models and the SAR logic acting through
d_cosim and Verilator behind the kit's buffer cells. The comparator is simulated from its drawn layout,
extracted with capacitance by signoff (build/signoff/rutile/cells/comparator), in every bench that
holds it; the other blocks are schematics with estimated wire loads. signoff's own table marks every
row "on the schematic", although the comparator in them is the extracted netlist. The corners are tt
(1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, res and cap high) and ff_hot (ff, 1.98 V, 85 C, res and cap
low). The figures come from the clean-clone CI run of revision 0c29107 (`signoff run
signoff/rutile.toml`, whose whole table is build/signoff/rutile/spec/table.md), with the offset rows
over their six mismatch samples at each corner.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| conversion_typical, conversion_corners, largest code error from the fit (adc) | 1.0 LSB at tt, 2.0 LSB | 0.555 | 0.961 | 0.427 |
| trim code and DONE clock of the adc run, one mismatch draw a corner | | 33, 54 | 32, 54 | 34, 54 |
| converter_offset, fit offset against its ideal (adc, own row) | 1.5 codes | 0.587 | 0.493 | 0.825 |
| preamp_hold, preamplifier output when SAMPLE falls near full scale (adc, own row) | 38 mV | 16.0 | 33.1 | 11.8 |
| offset_trimmed, worst of six samples (offset) | 2.0 mV | 0.985 | 0.776 | 1.098 |
| decision_time at 1 mV, worst of plain and after full scale (decision) | 3.0 ns at ss_cold | | 1.681 | |
| input_noise, estimate (noise) | 0.6 mV rms | 0.396 | 0.304 | 0.526 |
| kickback held on the top plates (kickback) | 1.0 mV | 0.0012 | 0.0022 | 0.0044 |
| sampler_ron, worst over 0.4 to 1.4 V (sampler, own row) | 250 Ohm | 114.8 | 114.1 | 114.2 |
| sampler_ron_spread (sampler, own row) | 60 Ohm | 10.8 | 15.1 | 9.4 |
| sampler_vstress, largest voltage across a sampler device (sampler, own row) | 2.03 V | 1.920 | 1.928 | 2.024 |
| tracking_hd3, -1 dBFS near 4.1 MHz through 1 kOhm (tracking, own row) | -63 dBc | -83.6 | -92.7 | -90.6 |

supply_current at tt is 174.6 uA against 250 uA (the same run). done_clocks is 54 in every sample. The
stretch row offset_trimmed_stretch (1 mV) is missed in two of the eighteen samples. The
noise figure is an estimate from .noise of the preamplifier with its latch load and of the latch at
its input, referred to the comparator input, because ngspice has no periodic noise analysis and its
devices are silent in transient. The extracted wiring on the preamplifier outputs sets its bandwidth.
The offset bench of CI measures the trimmed offset only; the offset before trim is measured by
`make mc`.

Full scale is set by the fit gain of the adc run, because every DAC step divides by the total top-plate
capacitance with its parasitic:

| corner | fit gain (adc run) | full scale, differential |
|---|---|---|
| tt | 1.031 | ±0.970 V |
| ss_cold | 1.020 | ±0.981 V |
| ff_hot | 1.041 | ±0.961 V |

The gains come from the adc runs of the same CI run (one mismatch draw a corner).

### Offset over 30 seeds

`make mc` over its 30 seeds at tt (schematic, on revision e0c36b7, before the trim cascodes, the
shorter preamplifier loads and the extracted core; not rerun since, so these figures are of that
revision's circuit). Each seed runs the whole offset bench: cold start, reset
1 us after the supply ramp, calibration from 1 V between the top plates, then the offset after trim and,
at code 32 with the half-step unit off, before it. This run was made before the bench's tracking loops
were shortened to save CI time, with seven conversions after trim (63 uV) and eight before it
(125 uV), where the bench now takes five of each (250 uV and 1 mV).

| figure | value |
|---|---|
| offset before trim, mean and sigma | 1.89 mV, 5.34 mV |
| offset before trim, range | -8.95 to 12.03 mV |
| trim codes reached | 25 to 37 |
| worst offset after trim | 0.971 mV (seed 26) |
| seeds within 2 mV after trim | 30 of 30 |

The offset before trim is read at code 32 with the half-step unit off, which is half a step (about
0.9 mV at tt) away from the balance that the search starts from.

### Crossings

Each block's shortest bench and one whole-converter run went once through the crossings of the
specification's ranges, outside CI, with `signoff sim tests/crossings.toml BENCH --corner NAME`
(schematic). ss_cold is the slow and cold crossing. Fast and hot at low supply is ff at 1.62 V and
85 C, and passives against transistors are ss transistors with res and cap low (1.62 V, -40 C) and ff
transistors with res and cap high (1.98 V, 85 C). Every run passed. These runs were made on revision
e0c36b7, before the trim cascodes, the shorter preamplifier loads and the extracted core, and have
not been repeated since, so they are of that revision's circuit.

| bench, figure | limit | ff, 1.62 V, 85 C | ss, res and cap low | ff, res and cap high |
|---|---|---|---|---|
| adc, largest code error | 2.0 LSB | 0.504 | 0.721 | 0.583 |
| adc, trim code | | 36 | 37 | 36 |
| adc, preamp_hold | 56 mV then | 17.9 | 25.3 | 13.9 |
| adc, converter offset | 1.5 codes | 0.110 | 0.369 | 0.399 |
| sampler, Ron worst / spread | 250 / 60 Ohm | 148.5 / 18.4 | 119.9 / 18.3 | 111.0 / 8.1 |
| sampler, vstress | 2.03 V | 1.737 | 1.898 | 2.021 |
| decision | 3.0 ns | 0.347 | 0.544 | 0.246 |
| kickback | 1.0 mV | 0.0975 | 0.0006 | 0.0036 |
| noise, estimate | 0.6 mV rms | 0.590 | 0.418 | 0.478 |

The trim reference's start-up was checked alone at the same crossings (bias with the comparator's
NTRIM load, 200 ns supply ramp): the unit current is within 0.03% of its final value when reset is
released 1 us after the ramp, and the follower loop's phase margin is 53.7 to 68.5 degrees (AC
loop-break runs, outside CI).

## The drawn core

![comparator layout](doc/comparator_layout.png)

The comparator (preamplifier, trim DAC, StrongARM, SR latch and output buffer) is drawn by
layout/comparator.tcl, which places the kit's Magic device generators and draws its own wires. The
floorplan puts the preamplifier, two switch bands and the StrongARM row over the trim unit array:

- The preamplifier pair is eight interleaved fingers (A A B B B B A A) with dummies, its loads sit
  side by side between dummy resistors, and the output short sits on the output lines.
- The trim units form a 4 x 16 common-centroid core in a ring of dummies. Each group line rises on
  metal4 to its cascode in the lower switch band, which also holds the OUTP switches. The upper band
  holds the inverters and the OUTN switches, so the two output tracks run 8 um apart.
- The StrongARM is mirror-symmetric with the nets swapped: inputs A B B A (tail) B A A B between
  dummies, its latch nodes and inputs on tracks with equal neighbours, LCLK from the top at the centre.
  The SR latch is mirror-symmetric about its middle.
- A metal2 plate of OUTP over a metal1 plate of VSS, under the preamplifier, evens the two outputs'
  capacitance to the rails. The StrongARM kicks both outputs at each latch edge, and unequal loads
  would turn that kick into offset (doc/design_failures.rst, fourth drawn core).

The cell is 103.4 x 66.6 um (6890 um2, from the GDS). doc/comparator_layout.png is written from the GDS
by scripts/layout_png.py (`make layout-png`).

`signoff run signoff/comparator.toml` finds zero DRC errors (the kit's KLayout deck and Magic's full
rules) and an LVS match, runs the decision bench on the extracted core at every corner, and the
planted layout fault (a StrongARM input finger left out) fails LVS. Its decision time (core_decision_time)
is 1.686 ns at ss_cold and 0.69 ns at ff_hot in the same CI run, against 3.0 ns. signoff/rutile.toml simulates the
comparator from the same GDS, extracted with capacitance, in every bench that holds it.
doc/design_failures.rst records the four drawn cores with their figures.

## CPU time

Each ngspice run is single-threaded. The clean-clone CI run of revision 0c29107 on an 8-core machine took
24.7 minutes and 142.7 CPU-minutes (user time of the whole .ci/run). It is within the 150 CPU-minute budget. The two runs
before it, on the same day and with the same extracted comparator, took 39.3 minutes and 240
CPU-minutes (21c0fb3, with the untrimmed loop in every offset sample) and 30.1 minutes and 157.5
CPU-minutes (99f3eb6, before the step limits of the tracking and kit-cell supply runs). With eight runs
side by side each run is slower than alone: an offset sample of 21c0fb3 took 5.9 minutes alone at
ss_cold and 9.2 to 10.5 minutes in CI.

Single runs on the extracted core, alone on the machine except where two ran side by side
(`signoff sim`, or a copy of its deck):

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
Icarus Verilog, Yosys, Magic, netgen and KLayout. Only a last line of SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item is on the pending list, signoff/pending, which CI prints.
The specification's limits are in signoff/rutile.limits.toml and signoff/comparator.limits.toml, copies
of the locked files. signoff/rutile.toml adds the converter's benches, the project's own rows and the
planted circuit fault, and simulates the comparator from its drawn layout, extracted with capacitance.
signoff/comparator.toml judges the drawn comparator alone (DRC, LVS and the
decision time on its extracted netlist) with the planted layout fault.

| command | what it does |
|---|---|
| `make test` | builds the d_cosim library, the kit-cell netlists and the layout, runs the measurement tests and the logic tests, then `signoff run signoff/rutile.toml` and `signoff run signoff/comparator.toml`; this is what CI runs |
| `make sim CORNER=ss TEMP=-40` | the adc bench at the lock corner of that process (tt, ss_cold or ff_hot, with its supply, passives and tclkq) through `signoff sim`, so its mismatch draw and codes are CI's; prints the corner, the trim code, the DONE clock and the eight codes with their fit. A TEMP or VDD off the corner is run and said to be no corner of the lock. An unknown CORNER, a TEMP outside -40 to 85 C, a VDD outside 1.62 to 1.98 V or a missing kit stops before any simulation |
| `make mc` | the offset bench over 30 fixed seeds at tt (`SEEDS=N`), a line as each seed finishes, then the table of offset before trim, trim code and offset after trim, measured, with a summary; it runs its own header on the comparator's schematic, not its extracted layout, so its draws are not those of CI's samples |
| `make layout`, `make lvs`, `make pex` | the layout script to build/layout/comparator.gds, Magic extraction and netgen against circuits/comparator.sp, and a capacitance-only extraction with the decision bench rerun on it at ss_cold |
| `make cosim`, `make gates`, `make logic-test` | the logic's parts alone |

## Ports

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | analog in | common mode 0.9 V, each side 0.4 to 1.4 V; full scale ±0.97 V differential at tt, ±0.96 to ±0.98 V over the corners (see Results) |
| VREFP, VREFN | analog in | 1.4 V and 0.4 V |
| VCM | analog in | 0.9 V, comparator common mode and DAC mid level |
| IBIAS | analog in | 10 uA pushed into the bias mirror |
| CLK | in | 100 MHz, 50% duty |
| RST_N | in | active low, asserted asynchronously; see below for its release |
| DATA[9:0] | out | offset binary, 512 just above zero input, updated with DVALID |
| DVALID | out | high for one clock when DATA changes |
| DONE | out | calibration finished, 54 clocks after reset release |
| TRIM[5:0] | out | trim code, for read-back |

RST_N may be released 1 us after VDD and IBIAS are up. The trim units' bias line is driven by a
source follower and settles within 0.03% by then at every corner and crossing (bias alone, outside CI). RST_N must be released synchronously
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
| benches/ | one ngspice deck a bench, the channel that the whole-converter benches share (channel.sp), the d_cosim wrapper and its subcircuit |
| scripts/ | measurements (code fit, spectrum, supply runs, Monte Carlo table) and the netlist converter |
| tests/ | the measurement scripts' tests, the logic's Icarus benches, the planted faults and crossings.toml, the crossing corners run by hand |
| flow/ | the Yosys script for the kit-cell netlist |
| layout/ | comparator.tcl, the Magic script of the drawn comparator |
| signoff/ | rutile.toml and comparator.toml, the copied limits files, pending |
| doc/ | design_review.rst, design_failures.rst, comparator_layout.png (written by scripts/layout_png.py) |

Design notes are in doc/: the review's findings with the run that covers each (design_review.rst), and
each design failure met with its cause and fix (design_failures.rst).
