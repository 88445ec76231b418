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

* TRIM REFERENCE CURRENT
* The PMOS are wide so that the mirror output stays in saturation under the helper's
* gate at ss_cold, 1.62 V, where it has about 0.15 V left.
xsink pgate IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdiode1 pgate pgate VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpdiode2 pgate pgate VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* Half of 2.5 uA, about 0.31 uA for each of the four units at tt
xpmirror reference pgate VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* TRIM REFERENCE UNITS
* The four reference units drive NTRIM through a source follower instead of being
* diode-connected. As plain diodes they charged the 7 pF of trim unit gates in about 5 us.
* Their drains now sit near the trim units' own drain voltage.
xtrim1 reference NTRIM VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim2 reference NTRIM VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim3 reference NTRIM VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim4 reference NTRIM VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* GATE DRIVER
* lvt in weak inversion for the least gate-source drop, about 150 uS at 5 uA
xhelper VDD reference NTRIM VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 5 uA follower load, two tail fingers
xpull1 NTRIM IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpull2 NTRIM IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LOOP COMPENSATION
* The reference node is made the dominant pole and the zero is placed near the NTRIM pole
* (7 pF against the follower's gm), for 54 to 69 degrees near 2.6 MHz. The capacitor goes to
* VSS: taken to VDD it lifted the node with the supply ramp and NTRIM overshot at ff_hot.
xzero reference compensation VSS sky130_fd_pr__res_high_po_0p35 L=40
xcompensation compensation VSS sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5

* TRIM CASCODE GATES
* 10 uA through about 33 kOhm of the loads' resistor puts VCASC about 0.3 V under VDD
* at every corner, tracking the loads. That keeps the cascodes in saturation with their
* sources 0.3 V or more above ground at ss_cold. The capacitor holds the line against
* the cascodes' kick at each full-scale decision.
xcascode_load VDD VCASC VSS sky130_fd_pr__res_high_po_0p35 L=31
xcascode_sink1 VCASC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcascode_sink2 VCASC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcascode_sink3 VCASC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcascode_sink4 VCASC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcascode_hold VCASC VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16
.ends bias
