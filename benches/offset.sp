* Rutile offset bench: calibration from 1 V between the top plates, then the residual offset

.include channel.sp

* Mismatch comes from the row's samples
.param mc_mm_switch=1
.param vdd=1.8 vrefp=1.4 vrefn=0.4 vcm=0.9 ibias=10u tclkq=0.35n

* SUPPLY
vsupply vdd 0 {vdd}

* CLOCK AND RESET
vclock clock_source 0 pulse(0 {vdd} 10n 100p 100p 4.9n 10n)
rclock clock_source clk 1k
vreset rst_n 0 pwl(0 0 52n 0 52.1n {vdd})

* A reset in the middle of a conversion can leave 1 V between the top plates
.ic v(xadc.topp)=1.4 v(xadc.topn)=0.4

* OFFSET TRACKING LOOP
* After calibration the converter runs on, and each DVALID pulse moves the
* differential input vx towards the point where the sign decision flips. The
* step halves every conversion (8 mV, 4 mV, ...), so after nine conversions vx
* sits within 32 uV of the input offset. The loop is bench equipment.
.param step0=8m tstart=705n tconv=120n cloop=1p
bloop 0 vx i = 'cloop*step0/10n * exp(-max(time-tstart, 0)*0.693147/tconv) * v(dvalid)/vdd * (1 - 2*v(d9)/vdd)'
cloop vx 0 {cloop}
rloop vx 0 1e12
einp inp_source 0 vol = 'vcm + v(vx)/2'
einn inn_source 0 vol = 'vcm - v(vx)/2'
rinp inp_source inp 1k
rinn inn_source inn 1k

.tran 0.1n 1.72u

.control
set num_threads=1
save vdd vx dvalid done d9 t5 t4 t3 t2 t1 t0
run

meas tran supply find v(vdd) at=1.71u
let half = supply/2
let trelease = 52n
meas tran tdone when v(done)=$&half rise=1
let done_clocks = ceil((tdone - trelease)/10n)
print done_clocks
let trim = 32*(v(t5) gt half) + 16*(v(t4) gt half) + 8*(v(t3) gt half) + 4*(v(t2) gt half) + 2*(v(t1) gt half) + (v(t0) gt half)
meas tran trim_code find trim at=1.71u

* RESIDUAL OFFSET
meas tran updates when v(dvalid)=$&half rise=9 td=$&tdone
let tfinal = updates + 15n
meas tran vx_final find v(vx) at=$&tfinal
let vos_signed_mv = vx_final*1000
let vos_mv = abs(vos_signed_mv)
print vos_signed_mv
print vos_mv

* UNTRIMMED OFFSET
* An estimate, not a measurement: the residual plus the correction of the code
* reached, (code - 31.5) steps, at the nominal tt step of 1.77 mV from a DC run
* of the preamplifier and trim DAC. The step is 1.49 mV at ss_cold and 2.03 mV at ff_hot.
let trim_step_mv = 1.77
let vos_untrimmed_est_mv = vos_signed_mv + (trim_code - 31.5)*trim_step_mv
print vos_untrimmed_est_mv
.endc

.end
