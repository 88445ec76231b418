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

All figures are from the schematic (no block is drawn yet), simulated by `signoff run
signoff/rutile.toml` in ngspice 45 with the kit's combined models, the SAR logic acting through d_cosim
and Verilator, and estimated wire loads. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C,
res and cap high) and ff_hot (ff, 1.98 V, 85 C, res and cap low). The table is that run's, and
`spec/table.md` under build/signoff/rutile/ holds it in full.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| conversion_typical, largest code error from the best-fit line (adc) | 1.0 LSB, tt | 0.544 | | | met |
| conversion_corners, the same at every corner (adc) | 2.0 LSB | 0.544 | 0.509 | 0.721 | met |
| trim code and DONE clock of the adc run | | 31, 54 | 31, 54 | 31, 54 | |
| offset_trimmed, worst of six mismatch samples (offset) | 2.0 mV | 0.730 | 0.517 | 0.891 | met |
| offset_trimmed_stretch (offset) | 1.0 mV | 0.730 | 0.517 | 0.891 | met, stretch |
| done_clocks (offset) | 64 clocks | 54 | 54 | 54 | met |
| decision_time at 1 mV, worst of plain and after full scale (decision) | 3.0 ns, ss_cold | | 0.566 | | met |
| input_noise, estimate (noise) | 0.6 mV rms | 0.407 | 0.306 | 0.521 | met |
| kickback held on the top plates (kickback) | 1.0 mV | 0.0008 | 0.0011 | 0.0008 | met |
| supply_current, analog 98.9 uA plus logic 48.5 uA (supply) | 250 uA, tt | 147.4 | | | met |
| logic_reset, unknown outputs after reset (reset, Icarus) | 0 | 0 | | | met |
| sampler_ron, worst over 0.4 to 1.4 V (sampler, own row) | 250 Ohm | 109.5 | 106.5 | 109.8 | met |
| sampler_ron_spread (sampler, own row) | 60 Ohm | 8.2 | 10.8 | 7.5 | met |
| tracking_hd3, -1 dBFS near 4.1 MHz through 1 kOhm (tracking, own row) | -63 dBc | -83.1 | -90.0 | -84.0 | met |
| sndr, model_agreement, model_yield_stretch, logic_bench | | | | | not built (no model yet) |
| flow_violations, flow_setup_slack, flow_hold_slack | | | | | not built (no flow yet) |

The noise figure misses the architecture's own 0.4 mV budget at ff_hot, though it meets the
specification's 0.6 mV. The trim DAC draws about 20 uA against its 16 uA budget, and the whole channel
stays at 147 uA against 250 uA. The trim step is 1.77 mV at tt, 1.49 mV at ss_cold and 2.03 mV at
ff_hot, over a range of at least ±50 mV (DC runs of the preamplifier and trim DAC, outside CI).

The comparator noise is an estimate from .noise of the preamplifier with its latch load and of the
latch at its input, referred to the comparator input, because ngspice has no periodic noise analysis
and its devices are silent in transient.

## CPU time

Each ngspice run is single-threaded. The times below are wall-clock times of single runs inside one
`signoff run` of CI on an 8-core machine, with up to eight runs side by side, so a run alone is somewhat
faster. The whole `make test` took 24.5 minutes there.

| bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| adc | 7.1 min | 7.2 min | 7.8 min |
| offset, each sample | 3.4 min | 3.3 min | 4.0 min |
| decision | 1.1 min (run alone) | 1.1 min | |
| noise | 1 s | 1 s | 1 s |
| kickback | 2.4 min | 2.4 min | 2.4 min |
| sampler | 4 s | 5 s | 3 s |
| tracking | 3.6 min | 3.6 min | 3.6 min |
| supply, channel run then kit-cell logic run | 1.7 + 9.2 min | 11.3 min in all (run alone, outside CI) | |

The adc bench spends about 2.5 minutes of its time in the 6 us before reset release. The supply bench
runs at tt only in CI, since its row is held at tt, and gave 129.7 uA at ss_cold when run alone.

## Sign-off

The project needs `signoff`, the sign-off command of this machine's tool set, besides ngspice, Verilator,
Icarus Verilog and Yosys. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is on the pending list, signoff/pending, which CI prints. The specification's limits are in
signoff/rutile.limits.toml, a copy of the locked file, and signoff/rutile.toml adds the benches, the
project's own rows and the planted faults.

| command | what it does |
|---|---|
| `make test` | builds the d_cosim library and the kit-cell netlist of the logic, runs the measurement tests and the logic tests, then `signoff run signoff/rutile.toml`; this is what CI runs |
| `make sim CORNER=ss TEMP=-40` | the adc bench at one process and temperature (VDD and tclkq follow the process, passives nominal), printing the trim code, the DONE clock and the eight codes with their fit |
| `make mc` | the offset bench over 30 fixed seeds at tt, printing the trim code and trimmed offset of each, with the untrimmed offset estimated from the code |
| `make cosim`, `make gates`, `make logic-test` | the logic's parts alone |

## Ports

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | analog in | common mode 0.9 V, each side 0.4 to 1.4 V, full scale ±1.0 V differential |
| VREFP, VREFN | analog in | 1.4 V and 0.4 V |
| VCM | analog in | 0.9 V, comparator common mode and DAC mid level |
| IBIAS | analog in | 10 uA pushed into the bias mirror |
| CLK | in | 100 MHz, 50% duty |
| RST_N | in | active low, asserted asynchronously; see below for its release |
| DATA[9:0] | out | offset binary, 512 just above zero input, updated with DVALID |
| DVALID | out | high for one clock when DATA changes |
| DONE | out | calibration finished, 54 clocks after reset release |
| TRIM[5:0] | out | trim code, for read-back |

RST_N must be held low for at least 6 us after VDD and IBIAS are up, because the trim units' bias line
takes about 5 us to settle. It must be released synchronously to CLK, on a rising CLK edge, and at the
same time at both channels, so that each channel's synchroniser frees it on the same CLKL edge (5 ns of
setup and hold, against at most 1.49 ns of recovery of the kit flip-flop at ss_cold). Both channels then
sample on the same edge for as long as they run.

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
| tests/ | the measurement scripts' tests, the logic's Icarus benches and the planted faults |
| flow/ | the Yosys script for the kit-cell netlist |
| signoff/ | rutile.toml, the copied rutile.limits.toml, pending |
| doc/ | design_review.rst, design_failures.rst |

Design notes are in doc/: the review's findings with the run that covers each (design_review.rst), and
each design failure met with its cause and fix (design_failures.rst).
