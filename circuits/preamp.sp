.subckt preamp INP INN OUTP OUTN SAMPLE NBIAS VDD VSS

* INPUT PAIR
* 3 um2 a gate keeps the top-plate load small; minimum L for the gm that the noise needs
xinp OUTN INP tail VSS sky130_fd_pr__nfet_01v8_lvt W=8.5 L=0.35 ad=2.465 as=2.465 pd=17.58 ps=17.58
xinn OUTP INN tail VSS sky130_fd_pr__nfet_01v8_lvt W=8.5 L=0.35 ad=2.465 as=2.465 pd=17.58 ps=17.58

* TAIL
* Sixteen copies of one bias diode finger give 40 uA
xtail1 tail NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail2 tail NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail3 tail NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail4 tail NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail5 tail NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail6 tail NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail7 tail NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail8 tail NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail9 tail NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail10 tail NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail11 tail NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail12 tail NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail13 tail NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail14 tail NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail15 tail NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail16 tail NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LOADS
* About 11 kOhm sets the gain near 4. A longer load left the drawn outputs, with their
* wiring, too slow to shed a full-scale decision before the next latch edge at ss_cold.
xloadp VDD OUTP VSS sky130_fd_pr__res_high_po_0p35 l=10.5
xloadn VDD OUTN VSS sky130_fd_pr__res_high_po_0p35 l=10.5

* OUTPUT SHORT DURING TRACKING
* PMOS because the outputs sit within 0.5 V of VDD, where an NMOS is off at ss_cold.
* About 1 kOhm leaves 5% of a full-scale output swing at the hold instant
xsample_inv sample_b SAMPLE VDD VSS preamp_inv
xshort OUTP sample_b OUTN VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

.ends preamp

.subckt preamp_inv Y A VDD VSS
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends preamp_inv
