* CIRCUITS
.include ../circuits/sampler.sp
.include ../circuits/cdac.sp
.include ../circuits/calswitch.sp
.include ../circuits/preamp.sp
.include ../circuits/trimdac.sp
.include ../circuits/strongarm.sp
.include ../circuits/srlatch.sp
.include ../circuits/bias.sp
.include ../circuits/clkbuf.sp
.include ../circuits/comparator.sp
.include ../circuits/rutile.sp
.include sar_cosim.sp

* REFERENCES AND BIAS
vrefp_source refp_source 0 {vrefp}
rrefp refp_source vrefp 50
vrefn_source refn_source 0 {vrefn}
rrefn refn_source vrefn 50
vcm_source cm_source 0 {vcm}
rcm cm_source vcm 50
ibias_source 0 ibias {ibias}

* CHANNEL
xadc vdd 0 inp inn vrefp vrefn vcm ibias clk clkl comp sample cal latch_en
+ up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 t5 t4 t3 t2 t1 t0 rutile
xsar clkl rst_n comp sample cal latch_en up8 up7 up6 up5 up4 up3 up2 up1 up0
+ dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 t5 t4 t3 t2 t1 t0
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 dvalid done vdd 0 sar_cosim
