Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the
requirements and the plan. Each finding below was worked as a concrete case. The last column names the
bench or run that covers it; a row of signoff/rutile.toml is named by its bench and figure.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Switches that pass 0.9 V are nearly off at ss_cold (a 10 um nfet_01v8 is 193 kOhm there), and a
       plain lvt transmission gate of 40 um and 100 um swings from 25 to 229 Ohm over the input range,
       about -52 dBc of HD3 at 4.1 MHz.
     - blocks
     - lvt devices on every mid-rail switch, sized at ss_cold. The sampler's NMOS gate is bootstrapped,
       Ron at most 250 Ohm, varying by at most 60 Ohm. Calibration switch at most 2 kOhm.
     - sampler bench (sampler.ron_max_ohm, sampler.ron_spread_ohm, every corner); tracking bench
       (tracking.hd3_dbc); adc bench at ss_cold
   * - R2
     - One scaled MIM a bit breaks the binary weights: 256 units drawn as one device are 812 fF, not 1003 fF,
       so the MSB falls 4 LSB short.
     - blocks
     - Every bit is built of repeated 3.9 fF unit instances as a binary hierarchy, with no m=.
     - circuits/cdac.sp by construction; adc bench (codes near mid-scale)
   * - R3
     - A preamplifier pair sized for 1.5 mV offset loads each top plate with 120 to 200 fF of gate that
       collapses when the pair saturates, so the code gain reaches 1.10 and about 3.6 LSB of charge lands
       on a plate.
     - blocks
     - At most 80 fF a top plate besides the DAC, a pair of 2 to 4 um2, the trim absorbs the larger offset.
       The adc row's gain guard is 0.85 to 1.15.
     - adc bench, two inputs within 40 codes of mid-scale (scripts/codefit.py holds the gain to the guard)
   * - R4
     - Near full scale the preamplifier outputs are saturated at the hold instant and return to balance
       by the last decision, moving 1.4 to 3.1 mV onto the held plates through the gate-drain capacitance.
     - blocks
     - A switch shorts the preamplifier outputs while SAMPLE is high.
     - adc bench inputs beyond 0.85 of full scale; kickback bench near full scale
   * - R5
     - A binary trim search truncates, and the trim step grows when hot, so the residual reaches 2.1 to
       2.9 mV at ff_hot.
     - blocks
     - A half-step unit sinks from one output while CAL is high, so the search rounds. Range at least
       44 mV at ss_cold, unit mismatch at most 1.5%.
     - offset bench, every corner, six samples; make mc over 30 seeds
   * - R6
     - The half clock after the falling edge was budgeted as parallel stages. Flip-flop clock-to-output
       (0.6 to 0.77 ns at ss_cold), the driver, and two poles in series leave 1.1 LSB.
     - blocks
     - Chain budget from the falling edge: 0.9 ns of logic and driver, then two poles of at most 0.4 ns.
       The d_cosim output bridges carry the corner's clock-to-output (tclkq).
     - adc bench at ss_cold; decision bench after a full-scale decision (decision.tdec_after_fs_ns)
   * - R7
     - The SNDR sheet did not add up, and the model omitted sampling distortion, top-plate charge and
       settling.
     - loses margin, false pass
     - Corrected sheet (0.86 mV rms against 0.63 V rms). The model takes the sampled error and the
       settling error from block runs.
     - model bench: the sampled error against level and slope, the DAC weights and the top-plate
       parasitic against the residue, the settling left at the latch edge, and the comparator, all
       from block runs at the corner (model.sndr_db, row sndr, every corner)
   * - R8
     - A reset in the middle of a conversion leaves up to 1 V between the top plates, which spoils the
       first trim votes.
     - blocks
     - Four settling clocks after CAL rises, calibration switch at most 2 kOhm at ss_cold.
     - offset bench, which starts with 1 V between the top plates
   * - R9
     - The supply bench with kit-cell logic cannot run in 10 minutes.
     - loses margin on CI time
     - Budget 15 minutes, or two transistor runs whose currents add.
     - supply bench run time, recorded in the README
   * - R10
     - Noise at ff_hot is near the first budget (0.30 mV rms from the preamplifier alone).
     - loses margin
     - Noise budget 0.4 mV rms at ff_hot.
     - noise bench, every corner

A second reading of the plan raised three more cases, which held.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - The I and Q channels share CLK and an asynchronous RST_N, each with its own two-flop synchroniser.
       A release close to the capturing edge lets one channel start a clock later, and both then free-run
       10 ns apart, about 15 degrees of quadrature error at 4.1 MHz.
     - system
     - RST_N must be released synchronously to CLK, on its rising edge (mid-way between two CLKL rising
       edges), at the same time at both channels. That gives 5 ns of setup and hold against the
       flip-flop's recovery (1.49 ns) and removal at ss_cold.
     - tests/logic/tb_two_channels.sv (make logic-test): two controllers on one clock and one reset,
       equal SAMPLE, CAL, LATCH_EN, DONE and DVALID edges over four releases. RTL cannot show
       metastability, so the timing rule stands in the README's port table.
   * - R12
     - The SNDR row's model took the sampled error against input level only. Sampler HD3 comes from
       Ron(V) x C x dV/dt and almost vanishes at a constant input, so a sampler at -52 dBc would leave
       the model near 58 dB while the converter sits near 51 dB.
     - false pass
     - The transistor sampler is characterised with a -1 dBFS sine near 4.1 MHz through 1 kOhm at every
       corner, against -63 dBc. The model must take the sampler's error against both level and slope, and
       its HD3 is to be checked against that transient.
     - tracking bench (tracking.hd3_dbc, every corner), and the model bench, which runs the same
       transient and holds the difference of the two third-harmonic phasors to -75 dBc
       (model.hd3_error_db, row model_hd3_agreement, every corner)
   * - R13
     - With the DAC registers' clocks gated bit by bit, the gate adds to the flip-flop in the path from
       the falling edge to the switches (0.26 ns at ss_cold), so the 0.9 ns bound cannot hold and runs
       with tclkq alone would hide it.
     - blocks
     - The d_cosim output bridges carry tclkq plus the gate's delay from the kit Liberty (0.4 tclkq for
       the DAC gates, 0.8 tclkq for the wider trim and data gates). The chain at ss_cold is about 1.2 ns,
       which leaves 3.8 ns for a DAC step measured at 0.20 ns and the preamplifier's 0.40 ns. The
       routed logic took longer (next column): the DAC now moves 2.25 ns after the falling edge.
     - the flow (make flow), whose SDC bounds every output to the analog, through the clock tree, the
       gate, the flip-flop and its output buffer, to the bridge delays of benches/logic_delays.sp at
       ss_cold and ff_hot (flow.setup_slack_ns and flow.hold_slack_ns, rows flow_setup_slack and
       flow_hold_slack). The routed paths came out at 2.6 to 3.2 tclkq, so the bridges now carry
       2.9 tclkq plus 0.1 (DAC) or 0.5 (trim and data), and the adc bench at ss_cold was rerun on them

A review of the first transistor cut read its netlists, benches and waveforms at ss_cold and found
cases that no row saw. R14 to R21 are taken here.
Figures are schematic runs of `signoff sim signoff/rutile.toml BENCH --corner NAME` unless named. They are
of the revision that mended each case (835bcec, schematic comparator) and were not rerun since; the
README holds the figures of the present circuit.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - NTRIM carries about 7 pF of long trim gates fed by 1.25 uA and settled in 4.7 us, so RST_N had
       to be held 6 us after power-up.
     - system
     - The eight reference units drive NTRIM through a native source follower loaded by 15 uA, with
       an RC on the reference node as the dominant pole, and the mirror node carries small PMOS gates
       (R27 below). The loop's phase margin is shown in CI (R26 below).
     - startup.trim_error_pct (row trim_startup, at most 0.5% from the release 1 us after a 100 ns
       ramp of VDD and IBIAS until 64 clocks later, every corner), run once at the crossings; adc and
       offset benches (the same ramp and release); row bias_loop_phase_margin
   * - R15
     - At ff_hot some sampler devices saw 2.06 to 2.11 V at each track start, and the gate-discharge
       cascode about 2.1 V at the hold start with 1.4 V in.
     - reliability
     - The cascode is an lvt device in an isolated p-well tied to its source. The track-start edge
       is slowed by a weak first inverter, and the fast internal nets carry MIM damping and wire
       estimates. The bootstrap is unchanged.
     - sampler.vstress_v (row sampler_vstress, at most 2.03 V, every corner): 1.920 / 1.928 / 2.024 V
       at tt / ss_cold / ff_hot; gate to body counts as the smaller of abs(Vgb) and the larger of
       abs(Vgs) and abs(Vgd), since an on channel shields the gate from the body
   * - R16
     - No row failed if the preamplifier output short was lost, because the fit takes an error that
       follows the input's sign as gain.
     - false pass
     - A figure of the preamplifier's differential output when SAMPLE falls on the two
       near-full-scale inputs of the adc run, held to one tenth of the smallest saturated swing.
     - adc.preamp_hold_mv (row preamp_hold, at most 56 mV, every corner): 17.0 / 42.2 / 12.2 mV.
       On a copy with the short removed the adc run at ss_cold gave 588.9 mV, while the conversion
       row still passed at 0.484 LSB
   * - R17
     - The adc run had no mismatch, so its search always found code 31, and the fit's free offset
       absorbed any offset left.
     - false pass
     - The adc run turns mismatch on (one draw a corner), and the fit's offset is held against its
       ideal of -0.5 code.
     - adc.fit_offset_error_codes (row converter_offset, at most 1.5 codes, every corner): 0.107 /
       0.364 / 0.512 codes, trim codes 36 / 37 / 37
   * - R18
     - The d_cosim bridges drove the DAC with ideal 50 ps edges, and CLKL and COMP carried no pin load.
     - loses margin
     - Each bridge drives the kit cell that will drive its net (buf_4 on UP8 and DN8, buf_2 on UP7
       and DN7, buf_1 elsewhere), CLKL carries 62 fF and COMP 5 fF of logic pins, in the channel and
       in the decision, kickback and tracking benches.
     - adc bench at ss_cold: the top-plate difference of the last two decisions moved at most
       0.003 mV between the latch edge and the next DAC step (0.027 mV after the large early steps)
   * - R19
     - make mc's untrimmed offset was an estimate with the wrong sign of the residual.
     - wrong figure
     - The offset bench measures it in the same run and draw: after the trimmed offset, the trim is
       held at code 32 with the half-step unit off and the same tracking loop runs again.
     - offset.vos_untrimmed_mv, printed by the offset bench when make mc sets untrimmed_loop=1; make mc
   * - R20
     - Full scale is short of 1.0 V because every DAC step divides by the total top-plate capacitance.
     - datasheet
     - Full scale and gain at each corner are given in the README and the datasheet from the adc
       run's fit. The model takes the top-plate parasitic from an AC run of the channel around the
       plates and prints its own fit gain of the adc bench's eight inputs beside it.
     - adc.fit_gain and model.model_fit_gain, every corner; doc/datasheet.md
   * - R21
     - The trim step is twice the unit current over the pair's gm, which falls as the die warms, so a
       trim made cold leaves 3 to 4 mV hot for a 10 mV untrimmed offset.
     - system
     - No change in this revision. The model gives, for each of 2,000 draws, the offset left after a
       trim at -40 C run at 85 C and the reverse, and the window of one trim. The datasheet states the
       window and that a reset re-trims.
     - model.drift_yield_pct and model.drift_window_c, every corner (printed); one transistor run
       (agreement bench, trimmed at -40 C, same draw and code at 85 C), recorded in the README

The drawn core changed the trim DAC, so the change was read against the same cases (headroom at
ss_cold and ff_hot, start-up, the extracted loads). Figures are from scratch copies of the `make pex`
decision deck, outside CI, on the revisions that drew the core (d33d417 to 0c29107), and were not
rerun since.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - On the extracted core each trim group line carries 30 to 400 fF behind a single steering switch.
       A full-scale decision moves the lines through the switch's drain modulation, and they relax over
       several ns, so the next decision sees 10 to 30 mV of memory at the preamplifier output.
     - breaks the decision row
     - A cascode (W=0.84 L=0.5) between each group line and its switches, gated by VCASC from the bias
       block (10 uA through a res_high_po of l = 31, about 0.3 V under VDD at every
       corner, 0.5 pF to VSS). The group lines sit 0.30 V (g32) and more above ground at ss_cold, the
       cascodes stay in saturation with the outputs at their lowest (0.80 V), and the lines move by
       2 mV at ss_cold and 6 mV at ff_hot.
     - decision bench on the extracted core (signoff/comparator.toml, core_decision_time); every
       converter row in CI on the extracted core
   * - C2
     - With 21 to 25 fF of wiring a side, the extracted preamplifier outputs relax with 0.65 to 0.85 ns
       at ss_cold, and a full-scale decision still leaves 8 to 9 mV at the next latch edge, more than
       the 1 mV input's 5.7 mV. The same PMOS output short leaves 59 mV between the outputs at the
       hold instant at ss_cold in steady state, because the outputs sit only 0.46 V under VDD.
     - breaks the decision row and preamp_hold
     - Loads of l = 10.5 (about 11 kOhm): gain near 4, output common mode 0.12 V higher, 1 to 2 mV of
       memory at the edge, 28.7 mV at the hold instant in steady state. The band-limit capacitors go,
       since the extracted wiring narrows the noise bandwidth (0.526 mV at ff_hot, extracted). The
       trim range and step referred to the input are the trim currents over the pair's gm, and do not
       move with the load.
     - decision, preamp_hold and input_noise rows, every corner, on the extracted core
   * - C3
     - At each latch edge the StrongARM kicks both preamplifier outputs down through its input pair's
       gate capacitance. The drawn outn carried 1.7 fF more to VSS and 0.75 fF more to VDD than outp,
       which turned the common-mode kick into a few mV of differential signal, and the latch's trip
       point sat at +3.9 mV at its input against +1.4 mV on the schematic.
     - breaks the decision row
     - A metal2 plate of OUTP over a metal1 plate of VSS under the preamplifier evens the rail
       capacitance of the two outputs within 0.1 fF. With 0.5 fF more on either output (scratch copy)
       the decision time at ss_cold is 1.82 or 1.59 ns.
     - decision bench on the extracted core at every corner; the table of extracted capacitances
       read from `make pex`'s netlist

A review of the drawn core read its netlists, the layout script and its extraction, with DC sweeps of
process, resistor corner, temperature and supply, and found five cases that no row saw. R22 to R26 are
taken here, and R27 came from a later start-up run. Figures are `signoff sim` runs on the extracted
core at revision d394b06 unless named;
the README holds the CI figures.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - At ss, res low, 85 C and 1.62 V the g32 trim cascode was out of saturation (Vds - Vdsat of
       -38 mV), because VCASC was a poly drop under VDD while the cascode drain sits a switch Vgs
       under the outputs.
     - loses margin
     - VCASC is referred to ground (long diodes above a foot in triode, fed from the reference
       mirror), so the units keep a fixed share of their saturation voltage and the cascodes the
       rest. Least margin 61 mV at that crossing, 181 mV at ss_cold.
     - trim.cascode_margin_mv (row cascode_margin, at least 50 mV, every corner), run once at
       every crossing of tests/crossings.toml, which now holds ss, res and cap low, 85 C, 1.62 V
   * - R23
     - The comparator remembered a full-scale decision: 0.55 mV at the input at ss_cold and 1.1 mV
       at ss, 1.62 V, 85 C, 0.1 ns before the next latch edge, and the decision bench passed by
       timing.
     - false pass
     - Group tracks cut back to their last unit, group nodes kept off the output tracks, the latch
       edge held back in the clock buffer (1.59 ns after the CLK pin at ss_cold) with the logic's
       COMP timing to match, and 2 pF on NBIAS against the tail's kick
       (doc/design_failures.rst). 0.050 / 0.086 / 0.049 mV at tt / ss_cold / ff_hot (CI run of
       a7c1ec2), 0.20 mV at ss, 1.62 V, 85 C.
     - decision.memory_mv (row decision_memory, at most 0.25 mV, every corner), run once at the
       crossings and at ss, 1.62 V, 85 C; row decision_logic_budget (1.9 ns) and the flow's setup
       slack hold the later COMP
   * - R24
     - No row saw a loss of trim range: at ss_cold it was -48.5 / +47.8 mV, so 16% less unit current
       would break the specification's 40 mV, and every other row would still pass.
     - false pass
     - A DC bench of the balancing input at codes 0 and 63 with CAL low. 55.7 / 49.8 / 61.0 mV
       each way at tt / ss_cold / ff_hot.
     - trim.range_low_mv and trim.range_high_mv (rows trim_range_low and trim_range_high, at least
       40 mV, every corner), run once at the crossings
   * - R25
     - The trim held only at the supply it was made at: either end of the range moved 5.0 mV from
       1.62 to 1.98 V at ss_cold, a die trimmed to code 18 about 1.75 mV.
     - system
     - Cascoded reference sink and PMOS mirror, reference units under a copy of the array's
       cascode, a native follower that leaves the mirror cascode room. 0.31 / 0.25 / 0.40 mV at tt /
       ss_cold / ff_hot, at most 0.41 mV at the crossings.
     - trim.supply_shift_mv (row trim_supply_shift, at most 1.0 mV, every corner); the offset bench
       trimmed at 1.62 V and measured at 1.98 V once, outside CI (README)
   * - R26
     - The follower loop's stability was shown outside CI only.
     - false pass
     - A probe in the bias block (a 0 V source and a 0 A source at the follower's gate) and a
       double-injection AC bench with the extracted trim array on NTRIM. 57.8 / 62.8 / 52.1 degrees
       at tt / ss_cold / ff_hot, at least 50.9 at the crossings.
     - stability.phase_margin_deg (row bias_loop_phase_margin, at least 45 degrees, every corner),
       run once at the crossings
   * - R27
     - After a 100 ns power-up the trim current was 0% of its settled value at reset release (tt,
       ss_cold).
     - system
     - Small mirror gates, doubled reference current, faster follower (doc/design_failures.rst).
     - row trim_startup; adc and offset benches
   * - R28
     - The datasheet gave two channels' offset agreement from the limit, and VDD current as supply
       current.
     - documents
     - Agreement written from the offset samples; VREFP, VREFN, VCM and IBIAS currents named as
       excluded.
     - tests/test_datasheet.py

The comment in the bias block that the reference units' drains sit near the array's was wrong (1.47 V
against 0.30 to 0.48 V). The reference units now sit under their own copy of the array's cascode, and
the comment says so. The offset bench's trimmed tracking loop resolved 250 uV; six conversions now
resolve 61 uV.

