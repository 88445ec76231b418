.subckt bias IBIAS NBIAS NTRIM VCASC VDD VSS

* PREAMPLIFIER TAIL REFERENCE
* Four 2.5 uA fingers, the same device as the 16 tail fingers and the trim sink.
* Every mirror here repeats one device, because the kit's width bins moved a
* W=0.52 against W=4 ratio by 25% at ss_cold.
xdiode1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode2 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode3 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode4 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 5 kOhm to the tail gates filters the switching noise that couples back onto the line
xgate_filter IBIAS NBIAS VSS sky130_fd_pr__res_high_po W=0.35 L=5
* The tail's source swings 0.4 V into and out of a full-scale decision and kicks NBIAS
* through the tail gates, and the line relaxed into the next decision. 2 pF holds it.
xtail_hold NBIAS VSS sky130_fd_pr__cap_mim_m3_1 W=32 L=32

* TRIM REFERENCE CURRENT
* One tail finger under an lvt cascode with its gate on IBIAS. The lower threshold leaves the
* finger about 0.2 V of drain in saturation while the PMOS diode above moves with the supply,
* and the gate needs no bias branch of its own. Fingers stacked on one gate kept the lower one
* in triode, where it still gained 1.5% from 1.62 to 1.98 V at ss_cold.
xsink sink IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_cascode pgate IBIAS sink VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Both sides of the PMOS mirror are cascoded, so the diode and the output device see the same
* drain voltage whatever the reference node does. The cascode gate sits a narrow diode's drop
* under VDD, which leaves each mirror device at least 0.14 V above saturation.
* Every PMOS gate on pgate is W=8 L=1. The supply ramp lifts pgate with VDD and only the
* 2.25 uA sink pulls it back, so the gate area on pgate sets how late the trim current starts.
xpdiode1 pdiode_drain1 pgate VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpdiode_cascode1 pgate mirror_cascode_gate pdiode_drain1 VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpdiode2 pdiode_drain2 pgate VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpdiode_cascode2 pgate mirror_cascode_gate pdiode_drain2 VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* The sink's whole 2.25 uA, about 0.28 uA for each of the eight units at tt. The reference
* node slews up on this current after power-up.
xpmirror1 mirror_drain1 pgate VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpmirror_cascode1 reference mirror_cascode_gate mirror_drain1 VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpmirror2 mirror_drain2 pgate VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpmirror_cascode2 reference mirror_cascode_gate mirror_drain2 VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirror_cascode_diode mirror_cascode_gate mirror_cascode_gate VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmirror_cascode_sink mirror_cascode_gate IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TRIM REFERENCE UNITS
* The eight reference units drive NTRIM through a source follower instead of being
* diode-connected. As plain diodes they charged the 7 pF of trim unit gates in about 5 us.
* Their cascodes are the array's group cascode on the same VCASC, one for four units, so the
* units' drains sit where the array's do and move with them.
xreference_cascode1 reference VCASC reference_units VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xreference_cascode2 reference VCASC reference_units VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtrim1 reference_units NTRIM VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim2 reference_units NTRIM VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim3 reference_units NTRIM VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim4 reference_units NTRIM VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim5 reference_units NTRIM VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim6 reference_units NTRIM VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim7 reference_units NTRIM VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim8 reference_units NTRIM VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* GATE DRIVER
* A native device drops only 0.04 to 0.23 V at 15 uA, which keeps the reference node between
* 0.75 and 1.02 V. The mirror's cascode then stays in saturation at 1.62 V, and so does the
* reference cascode under VCASC. The shortest native device (L=0.5) drops -0.25 V at ff_hot,
* too little for the reference cascode.
xfollower VDD follower_gate NTRIM VSS sky130_fd_pr__nfet_03v3_nvt W=20 L=0.9 ad=5.8 as=5.8 pd=40.58 ps=40.58
* Loop-break probe of the stability bench, which sets their AC values. At 0 V and 0 A
* they carry nothing in every other deck.
vloop_probe follower_gate reference 0
iloop_probe 0 reference 0
* 15 uA follower load, six tail fingers. The follower's gm sets the NTRIM pole, which has to
* sit above the loop's crossover now that the eight units double its gm.
xpull1 NTRIM pull_gate VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpull2 NTRIM pull_gate VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpull3 NTRIM pull_gate VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpull4 NTRIM pull_gate VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpull5 NTRIM pull_gate VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpull6 NTRIM pull_gate VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The load's gates sit behind about 56 kOhm and 0.5 pF, so the tail's kick on IBIAS at each
* full-scale decision does not reach NTRIM through them as decision memory.
xpull_filter IBIAS pull_gate VSS sky130_fd_pr__res_high_po_0p35 L=55
xpull_hold pull_gate VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16

* LOOP COMPENSATION
* The reference node is made the dominant pole and the zero is placed near the NTRIM pole
* (7 pF against the follower's gm), for 54 to 70 degrees near 5 to 7 MHz. The capacitor goes to
* VSS: taken to VDD it lifted the node with the supply ramp and NTRIM overshot at ff_hot.
xzero reference compensation VSS sky130_fd_pr__res_high_po_0p35 L=48
xcompensation compensation VSS sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5

* TRIM CASCODE GATES
* VCASC is a long diode's gate-source drop above a foot that two tail fingers hold in
* triode, fed from the reference mirror. The array's units then sit a fixed share of their
* saturation voltage above ground at every corner and supply, and the cascodes get the rest
* of the headroom, which is least at ss, 1.62 V, 85 C. A gate referred to VDD, as through
* the loads' resistor before, moved the unit drains with the supply and left the g32
* cascode in triode at ss with res low. The diodes' length splits that corner's headroom,
* about 61 mV to the g32 cascode and 64 mV to its units, and must be set again if the
* array's cascode or unit device changes. A faster steering switch only adds to the
* cascodes' share. The capacitor holds the line against the cascodes' kick at each
* full-scale decision.
xcascode_feed1 VCASC pgate VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcascode_feed2 VCASC pgate VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcascode_diode1 VCASC VCASC cascode_foot VSS sky130_fd_pr__nfet_01v8 W=0.42 L=9.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcascode_diode2 VCASC VCASC cascode_foot VSS sky130_fd_pr__nfet_01v8 W=0.42 L=9.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcascode_foot1 cascode_foot IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcascode_foot2 cascode_foot IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcascode_hold VCASC VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16
.ends bias
