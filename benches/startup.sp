* Rutile start-up bench: trim current after a fast power-up, from reset release through a whole trim search

.option klu

.include ../circuits/comparator.sp
.include ../circuits/bias.sp
.include ../build/cells/sar_drivers.sp

.param vdd=1.8 vrefp=1.4 vrefn=0.4 vcm=0.9 ibias=10u tclkq=0.35n

* SUPPLY AND BIAS
* VDD and the bias current rise together in 100 ns, the fastest power-up allowed at the
* ports. The DC values are the settled state.
vsupply vdd 0 dc {vdd} pwl(0 0 100n {vdd})
ibias_source 0 ibias dc {ibias} pwl(0 0 100n {ibias})
vcm_source cm_source 0 {vcm}
rcm cm_source vcm 50
xbias ibias nbias ntrim vcasc vdd 0 bias

* COMPARATOR
* Code 0 with CAL high steers every trim unit and the half-step unit onto OUTN, so the
* preamplifier's output imbalance carries the whole trim current. The latch stays in
* reset and the preamplifier's output short open, as before the first vote.
vcontrol_low control_low 0 0
xt5_drive control_low 0 0 vdd vdd t5 sky130_fd_sc_hd__buf_1
xt4_drive control_low 0 0 vdd vdd t4 sky130_fd_sc_hd__buf_1
xt3_drive control_low 0 0 vdd vdd t3 sky130_fd_sc_hd__buf_1
xt2_drive control_low 0 0 vdd vdd t2 sky130_fd_sc_hd__buf_1
xt1_drive control_low 0 0 vdd vdd t1 sky130_fd_sc_hd__buf_1
xt0_drive control_low 0 0 vdd vdd t0 sky130_fd_sc_hd__buf_1
xcal_drive vdd 0 0 vdd vdd cal sky130_fd_sc_hd__buf_1
xsample_drive control_low 0 0 vdd vdd sample sky130_fd_sc_hd__buf_1
xlclk_drive control_low 0 0 vdd vdd lclk sky130_fd_sc_hd__buf_1
xcomp vcm vcm comp lclk sample cal t5 t4 t3 t2 t1 t0 nbias ntrim vcasc vdd 0 comparator

.control
set num_threads=1
save xcomp.outp xcomp.outn ntrim

* SETTLED STATE
op
let settled_mv = (v(xcomp.outp) - v(xcomp.outn))*1000
let ntrim_settled = v(ntrim)
print settled_mv

* POWER-UP
* The trim search votes from the release to DONE, at most 64 clocks later
tran 1n 1.74u 0 5n
let tstart = 1.1u
let tend = tstart + 640n
let imbalance_mv = (v(xcomp.outp) - v(xcomp.outn))*1000
let error_pct = 100*(imbalance_mv/op1.settled_mv - 1)
let ntrim_error = (v(ntrim) - op1.ntrim_settled)*1000
meas tran trim_error_release_pct find error_pct at=$&tstart
meas tran ntrim_error_release_mv find ntrim_error at=$&tstart
meas tran trim_error_high max error_pct from=$&tstart to=$&tend
meas tran trim_error_low min error_pct from=$&tstart to=$&tend
let trim_error_pct = max(abs(trim_error_high), abs(trim_error_low))
print trim_error_pct

* SETTLING TIME
* From the end of the ramp to the last time the error leaves 0.5%
let error_size = abs(error_pct)
meas tran tsettle when error_size=0.5 cross=last
let settle_us = (tsettle - 100n)*1e6
print settle_us
.endc

.end
