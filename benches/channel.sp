* KLU SOLVER
* With the extracted comparator the default sparse solver took half as long again in the
* offset bench
.option klu

* CIRCUITS
.include ../circuits/sampler.sp
.include ../circuits/cdac.sp
.include ../circuits/calswitch.sp
.include ../circuits/bias.sp
.include ../circuits/clkbuf.sp
.include ../circuits/comparator.sp
.include ../circuits/rutile.sp
.include sar_cosim.sp

* REFERENCES
* The bias current comes from each deck, beside its supply
vrefp_source refp_source 0 {vrefp}
rrefp refp_source vrefp 50
vrefn_source refn_source 0 {vrefn}
rrefn refn_source vrefn 50
vcm_source cm_source 0 {vcm}
rcm cm_source vcm 50

* CHANNEL
xadc vdd 0 inp inn vrefp vrefn vcm ibias clk clkl comp sample cal latch_en
+ up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 t5 t4 t3 t2 t1 t0 rutile
xsar clkl rst_n comp trim_force code5 code4 code3 code2 code1 code0 hold hold_sample
+ hold_cal sample cal latch_en up8 up7 up6 up5 up4 up3 up2 up1 up0
+ dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 t5 t4 t3 t2 t1 t0
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 dvalid done vdd 0 sar_cosim

* LOGIC PIN LOADS
* The kit cells' clock pins (36 of them, 62 fF from the Liberty) and the COMP pin,
* which the d_cosim bridges do not present
cclkl_pins clkl 0 62f
ccomp_pins comp 0 5f

* OUTPUT PIN LOADS
.param cpin=5f
cd9 d9 0 {cpin}
cd8 d8 0 {cpin}
cd7 d7 0 {cpin}
cd6 d6 0 {cpin}
cd5 d5 0 {cpin}
cd4 d4 0 {cpin}
cd3 d3 0 {cpin}
cd2 d2 0 {cpin}
cd1 d1 0 {cpin}
cd0 d0 0 {cpin}
cdvalid dvalid 0 {cpin}
cdone done 0 {cpin}
