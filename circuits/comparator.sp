.include preamp.sp
.include trimdac.sp
.include strongarm.sp
.include srlatch.sp

.subckt comparator INP INN COMP LCLK SAMPLE CAL T5 T4 T3 T2 T1 T0 NBIAS NTRIM VCASC VDD VSS

xpreamp INP INN outp outn SAMPLE NBIAS VDD VSS preamp
xtrim outp outn T5 T4 T3 T2 T1 T0 CAL NTRIM VCASC VDD VSS trimdac
xlatch outp outn latch_p latch_n LCLK VDD VSS strongarm
xhold latch_n latch_p q q_b VDD VSS srlatch

* OUTPUT BUFFER
xbuffer_n COMP q_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuffer_p COMP q_b VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends comparator
