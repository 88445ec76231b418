.subckt trimdac OUTP OUTN T5 T4 T3 T2 T1 T0 CAL NTRIM VCASC VDD VSS

* BINARY GROUPS
xgroup5 OUTP OUTN T5 NTRIM VCASC VDD VSS trimdac_group32
xgroup4 OUTP OUTN T4 NTRIM VCASC VDD VSS trimdac_group16
xgroup3 OUTP OUTN T3 NTRIM VCASC VDD VSS trimdac_group8
xgroup2 OUTP OUTN T2 NTRIM VCASC VDD VSS trimdac_group4
xgroup1 OUTP OUTN T1 NTRIM VCASC VDD VSS trimdac_group2
xgroup0 OUTP OUTN T0 NTRIM VCASC VDD VSS trimdac_group1

* HALF STEP
* One unit on OUTN while CAL is high shifts the search by half a step, so it rounds.
* Outside calibration the unit dumps into VDD, so NTRIM sees the same load throughout.
xhalf_inv cal_b CAL VDD VSS trimdac_inv
xhalf_on OUTN CAL half VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhalf_off VDD cal_b half VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhalf_cascode half VCASC half_unit VSS trimdac_cascode
xhalf_unit half_unit NTRIM VSS trimdac_unit
.ends trimdac

* UNIT SINK
* 16 um2 for 0.8% current mismatch (tt_mm, 40 units), long L keeps it in strong inversion
.subckt trimdac_unit D NTRIM VSS
xsink D NTRIM VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends trimdac_unit

.subckt trimdac_units2 D NTRIM VSS
xa D NTRIM VSS trimdac_unit
xb D NTRIM VSS trimdac_unit
.ends trimdac_units2

.subckt trimdac_units4 D NTRIM VSS
xa D NTRIM VSS trimdac_units2
xb D NTRIM VSS trimdac_units2
.ends trimdac_units4

.subckt trimdac_units8 D NTRIM VSS
xa D NTRIM VSS trimdac_units4
xb D NTRIM VSS trimdac_units4
.ends trimdac_units8

.subckt trimdac_units16 D NTRIM VSS
xa D NTRIM VSS trimdac_units8
xb D NTRIM VSS trimdac_units8
.ends trimdac_units16

.subckt trimdac_units32 D NTRIM VSS
xa D NTRIM VSS trimdac_units16
xb D NTRIM VSS trimdac_units16
.ends trimdac_units32

* CASCODE
* The group lines of the unit array carry up to 180 fF. Without a cascode, the
* switches' drain modulation moved them by 10 mV or more at each full-scale decision,
* and they relaxed over several ns, so the next decision saw a memory of 10 to 30 mV at the
* preamplifier output. One cascode a group holds them still.
.subckt trimdac_cascode D VCASC S VSS
xcascode D VCASC S VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends trimdac_cascode

* STEERING SWITCH
* Minimum size to keep the drain load on the preamplifier outputs small; 8.3 uA at most.
* The trim bits are static in conversion, so the bit itself drives the top switch.
.subckt trimdac_switch OUTP OUTN T S VDD VSS
xinv t_b T VDD VSS trimdac_inv
xtop OUTP T S VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbottom OUTN t_b S VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends trimdac_switch

* GROUPS
.subckt trimdac_group1 OUTP OUTN T NTRIM VCASC VDD VSS
xswitch OUTP OUTN T s VDD VSS trimdac_switch
xcascode s VCASC units VSS trimdac_cascode
xunits units NTRIM VSS trimdac_unit
.ends trimdac_group1

.subckt trimdac_group2 OUTP OUTN T NTRIM VCASC VDD VSS
xswitch OUTP OUTN T s VDD VSS trimdac_switch
xcascode s VCASC units VSS trimdac_cascode
xunits units NTRIM VSS trimdac_units2
.ends trimdac_group2

.subckt trimdac_group4 OUTP OUTN T NTRIM VCASC VDD VSS
xswitch OUTP OUTN T s VDD VSS trimdac_switch
xcascode s VCASC units VSS trimdac_cascode
xunits units NTRIM VSS trimdac_units4
.ends trimdac_group4

.subckt trimdac_group8 OUTP OUTN T NTRIM VCASC VDD VSS
xswitch OUTP OUTN T s VDD VSS trimdac_switch
xcascode s VCASC units VSS trimdac_cascode
xunits units NTRIM VSS trimdac_units8
.ends trimdac_group8

.subckt trimdac_group16 OUTP OUTN T NTRIM VCASC VDD VSS
xswitch OUTP OUTN T s VDD VSS trimdac_switch
xcascode s VCASC units VSS trimdac_cascode
xunits units NTRIM VSS trimdac_units16
.ends trimdac_group16

.subckt trimdac_group32 OUTP OUTN T NTRIM VCASC VDD VSS
xswitch OUTP OUTN T s VDD VSS trimdac_switch
xcascode s VCASC units VSS trimdac_cascode
xunits units NTRIM VSS trimdac_units32
.ends trimdac_group32

.subckt trimdac_inv Y A VDD VSS
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends trimdac_inv
