.subckt sampler VIN VTOP SAMPLE VDD VSS

* SAMPLE BUFFERS
* track_bar turns the switch off one stage after SAMPLE falls. At the start of tracking,
* hold_late keeps the bootstrap bottom plate grounded until the gate has taken its first
* charge, because a floating bottom plate was dragged 0.24 V below ground at ff_hot.
* Only the PMOS is fast, because its edge opens the switch. The weak NMOS slows every
* edge of the track start, whose coupling took internal nets 0.1 V beyond the rails.
xbuf1n track_bar SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbuf1p track_bar SAMPLE VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
* two small gates
xbuf2n track track_bar VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbuf2p track track_bar VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* delay stages, minimum
xbuf3n delay1 track VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbuf3p delay1 track VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbuf4n delay2 delay1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbuf4p delay2 delay1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbuf5n hold_late delay2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbuf5p hold_late delay2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* TRANSMISSION GATE
* 100 Ohm at 1.5 V gate drive, 7 fF on VTOP
xmainn VIN gate VTOP VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* small, at 4 um its signal-dependent charge gave -68 dBc HD3
xmainp VIN track_bar VTOP VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BOOTSTRAP CAPACITOR
* The top plate faces the boosted node, where its parasitic would cost gate drive
* 0.3 pF, gate drive about 0.9 VDD after charge sharing
xboost boost_top boost_bottom sky130_fd_pr__cap_mim_m3_1 W=12 L=12
* n-well and wiring estimate
cwell boost_top VSS 10f

* CHARGE DURING HOLD
* holds the bottom plate at ground against the first charge sharing
xchargen boost_bottom hold_late VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* well on the boosted node
xchargep boost_top gate VDD boost_top sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CONNECT DURING TRACK
* The PMOS gate is taken to the bottom plate (VIN) instead of ground, so no device sees more
* than VDD across its oxide while the gate sits at VIN + VDD.
* charges the gate node in about 0.2 ns
xtop boost_top top_gate gate boost_top sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* matches xtop
xinput boost_bottom gate VIN VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* small gate node
xfollow top_gate gate boost_bottom VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* starts the boost from a grounded bottom plate
xkick top_gate track boost_bottom VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* holds xtop off
xrelease top_gate track VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* GATE DISCHARGE
* The cascode keeps the discharge device below VDD while the gate sits above it.
* It sits in an isolated p-well (deep n-well) tied to its source, because its drain
* reaches VIN + VDD and would face 3.1 V to the substrate. It is lvt so that its source
* follows the gate node down at the hold start, where a standard device was left with
* 2.03 V drain-source at ss_cold.
* wider than xdischarge
xcascode gate VDD discharge discharge sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* sets the sampling edge
xdischarge discharge track_bar VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* EDGE DAMPING
* Each edge couples into the next net through the drain-gate overlap, and these nets
* went 30 to 70 mV beyond the rails at 1.98 V. The capacitors hold every device under
* 2.03 V. hold_late takes the most, because the bottom plate drops under it at each hold.
xdamp_track_bar track_bar VSS sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7
xdamp_delay1 delay1 VSS sky130_fd_pr__cap_mim_m3_1 W=1.2 L=1.2
xdamp_delay2 delay2 VSS sky130_fd_pr__cap_mim_m3_1 W=1.8 L=1.8
xdamp_hold_late hold_late VSS sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5
xdamp_gate gate VSS sky130_fd_pr__cap_mim_m3_1 W=1.45 L=1.45

* WIRE LOADS
* The bootstrap capacitor's bottom plate carries 3.8% of its value, as in the DAC
cbottom boost_bottom VSS 11f
cwire_track_bar track_bar VSS 3f
cwire_track track VSS 3f
cwire_delay1 delay1 VSS 3f
cwire_delay2 delay2 VSS 3f
cwire_hold_late hold_late VSS 3f
cwire_top_gate top_gate VSS 3f
cwire_discharge discharge VSS 3f
cwire_gate gate VSS 3f
.ends sampler
