* Rutile supply bench, second run: the SAR logic as kit cells on the first run's clock and decisions

.option klu

.include ../build/gates/sar_gates.sp

.param vdd=1.8

vsupply vdd 0 {vdd}
vreset rst_n 0 pwl(0 0 22n 0 22.1n {vdd})

* OUTPUT LOADS
* Each control output drives an inverter in an analog block, and the data
* outputs a pad buffer; 5 fF each with the wiring
.param cout=5f
csample sample 0 {cout}
ccal cal 0 {cout}
clatch latch_en 0 {cout}
cup8 up8 0 {cout}
cup7 up7 0 {cout}
cup6 up6 0 {cout}
cup5 up5 0 {cout}
cup4 up4 0 {cout}
cup3 up3 0 {cout}
cup2 up2 0 {cout}
cup1 up1 0 {cout}
cup0 up0 0 {cout}
cdn8 dn8 0 {cout}
cdn7 dn7 0 {cout}
cdn6 dn6 0 {cout}
cdn5 dn5 0 {cout}
cdn4 dn4 0 {cout}
cdn3 dn3 0 {cout}
cdn2 dn2 0 {cout}
cdn1 dn1 0 {cout}
cdn0 dn0 0 {cout}
ct5 t5 0 {cout}
ct4 t4 0 {cout}
ct3 t3 0 {cout}
ct2 t2 0 {cout}
ct1 t1 0 {cout}
ct0 t0 0 {cout}
cd9 d9 0 {cout}
cd8 d8 0 {cout}
cd7 d7 0 {cout}
cd6 d6 0 {cout}
cd5 d5 0 {cout}
cd4 d4 0 {cout}
cd3 d3 0 {cout}
cd2 d2 0 {cout}
cd1 d1 0 {cout}
cd0 d0 0 {cout}
cdvalid dvalid 0 {cout}
cdone done 0 {cout}

* LOGIC
* vclkl and vcomp come from the first run, written in as PWL sources
xsar clkl rst_n comp sample cal latch_en up8 up7 up6 up5 up4 up3 up2 up1 up0
+ dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 t5 t4 t3 t2 t1 t0
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 dvalid done vdd 0 sar_gates

* KLU and a 1 ns step limit moved the mean current by 0.1% against 0.2 ns on the sparse solver, at tt
.tran 0.2n 0.93u 0 1n

.control
set num_threads=1
save vdd done dvalid i(vsupply)
run

meas tran supply find v(vdd) at=0.92u
let half = supply/2
meas tran tdone when v(done)=$&half rise=1
meas tran tfrom when v(dvalid)=$&half rise=1 td=$&tdone
meas tran tto when v(dvalid)=$&half rise=3 td=$&tdone
meas tran iavg avg i(vsupply) from=$&tfrom to=$&tto
let idd_logic_ua = -iavg*1e6
print idd_logic_ua
.endc

.end
