.subckt calswitch TOPP TOPN VCM CAL VDD VSS

* CAL BUFFER
* 90 fF of PMOS gates below 1 ns at ss_cold
xbuf1n cal_bar CAL VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbuf1p cal_bar CAL VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
* drives the two NMOS gates only
xbuf2n cal_on cal_bar VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbuf2p cal_on cal_bar VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* TOP-PLATE SWITCHES
* At 0.9 V and ss_cold the lvt PMOS gives about 25 kOhm um and the NMOS 140 kOhm um, so the
* PMOS carries the mid-rail case and the NMOS the low end.
* below 1 kOhm at 0.4 V
xswpn TOPP cal_on VCM VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1.7 kOhm at 0.9 V
xswpp TOPP cal_bar VCM VDD sky130_fd_pr__pfet_01v8_lvt W=14 L=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
* below 1 kOhm at 0.4 V
xswnn TOPN cal_on VCM VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1.7 kOhm at 0.9 V
xswnp TOPN cal_bar VCM VDD sky130_fd_pr__pfet_01v8_lvt W=14 L=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
.ends calswitch
