* Rutile channel, analog top level

.subckt rutile VDD VSS INP INN VREFP VREFN VCM IBIAS CLK CLKL COMP SAMPLE CAL LATCH_EN
+ UP8 UP7 UP6 UP5 UP4 UP3 UP2 UP1 UP0 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 T5 T4 T3 T2 T1 T0

* SAMPLING
xsamplep INP TOPP SAMPLE VDD VSS sampler
xsamplen INN TOPN SAMPLE VDD VSS sampler

* CAPACITOR DACS
* A decision of 1 sends the next P bit to VREFN (DN) and the N bit to VREFP
xdacp TOPP UP8 UP7 UP6 UP5 UP4 UP3 UP2 UP1 UP0 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ VREFP VCM VREFN VDD VSS cdac
xdacn TOPN DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 UP8 UP7 UP6 UP5 UP4 UP3 UP2 UP1 UP0
+ VREFP VCM VREFN VDD VSS cdac
xcal TOPP TOPN VCM CAL VDD VSS calswitch

* COMPARATOR
xcomp TOPP TOPN COMP LCLK SAMPLE CAL T5 T4 T3 T2 T1 T0 NBIAS NTRIM VCASC VDD VSS comparator

* BIAS AND CLOCKS
xbias IBIAS NBIAS NTRIM VCASC VDD VSS bias
xclock CLK LATCH_EN CLKL LCLK VDD VSS clkbuf
.ends rutile
