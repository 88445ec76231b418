.subckt bias IBIAS NBIAS NTRIM VDD VSS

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

* TRIM REFERENCE
xsink pgate IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdiode1 pgate pgate VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdiode2 pgate pgate VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Half of 2.5 uA into four trim units sets 0.31 uA a unit, for 44 mV of range at ss_cold
xpmirror NTRIM pgate VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim1 NTRIM NTRIM VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim2 NTRIM NTRIM VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim3 NTRIM NTRIM VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim4 NTRIM NTRIM VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias
