* Rutile offset bench: cold start and calibration from 1 V between the top plates, then the offset after and before trim

.include channel.sp

* Mismatch comes from the row's samples
.param mc_mm_switch=1
.param vdd=1.8 vrefp=1.4 vrefn=0.4 vcm=0.9 ibias=10u tclkq=0.35n

* SUPPLY RAMP
* VDD and the bias current rise together in 100 ns
vsupply vdd 0 pwl(0 0 100n {vdd})
ibias_source 0 ibias pwl(0 0 100n {ibias})

* CLOCK AND RESET
* Reset is released 1 us after the supply ramp, 2 ns after a rising CLK edge.
* The clock starts 100 ns before the release, which saves run time in the quiet start.
.param trelease=1.102u
vclock clock_source 0 pulse(0 {vdd} 1.0u 100p 100p 4.9n 10n)
rclock clock_source clk 1k
vreset rst_n 0 pwl(0 0 {trelease} 0 {trelease+0.1n} {vdd})

* A reset in the middle of a conversion can leave 1 V between the top plates
.ic v(xadc.topp)=1.4 v(xadc.topn)=0.4

* OFFSET TRACKING LOOPS
* After calibration the converter runs on, and each DVALID pulse moves the
* differential input vx towards the point where the sign decision flips, by a
* step that halves every conversion. Six conversions from 2 mV leave vx within
* 61 uV of the trimmed offset and reach 3.8 mV, so a trimmed offset of 3 mV reads
* as 3 mV and a trim that misses 2 mV reads as a miss. TRIM_FORCE then holds the
* trim at code 32, with the half-step unit off as in every conversion, and five
* conversions from 16 mV find the untrimmed offset within 1 mV over +-30 mV. The
* steps are about 3% short of 2 mV and 16 mV because the decay runs on during each
* DVALID pulse. The loops are bench equipment. The untrimmed loop runs only with
* untrimmed_loop=1, which make mc sets, since CI's samples judge the trimmed offset
* alone and the loop adds about a third to each run.
.param untrimmed_loop=0
.param tconv=120n cloop=1p
.param tfirst={trelease+54*10n+tconv} ttrimmed={tfirst+5*tconv+9n}
.param step_trimmed=2m step_untrimmed=16m
bloop_trimmed 0 vx i = 'cloop*step_trimmed/10n * exp(-max(time-tfirst+5n, 0)*0.693147/tconv)
+ * (time < ttrimmed) * v(dvalid)/vdd * (1 - 2*v(d9)/vdd)'
bloop_untrimmed 0 vx i = 'cloop*step_untrimmed/10n * exp(-max(time-ttrimmed-tconv+15n, 0)*0.693147/tconv)
+ * (time > ttrimmed) * v(dvalid)/vdd * (1 - 2*v(d9)/vdd)'
cloop vx 0 {cloop}
rloop vx 0 1e12
vtrim_force trim_force 0 pwl(0 0 {ttrimmed} 0 {ttrimmed+0.1n} {vdd})
vcode5 code5 0 {vdd}
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
vhold hold 0 0
vhold_sample hold_sample 0 0
vhold_cal hold_cal 0 0
vuntrimmed untrimmed_flag 0 {untrimmed_loop}
einp inp_source 0 vol = 'vcm + v(vx)/2'
einn inn_source 0 vol = 'vcm - v(vx)/2'
rinp inp_source inp 1k
rinn inn_source inn 1k

* A 1 ns step limit in place of 0.1 ns gave the same trim code, and offsets within 25 uV, at
* ss_cold in 60% of the time
.tran 0.1n {ttrimmed+untrimmed_loop*5*tconv+10n} 0 1n

.control
set num_threads=1
save vdd rst_n vx dvalid done d9 t5 t4 t3 t2 t1 t0 trim_force untrimmed_flag
run

meas tran supply find v(vdd) at=1.0u
let half = supply/2
meas tran trelease_meas when v(rst_n)=$&half rise=1
meas tran tdone when v(done)=$&half rise=1
let done_clocks = ceil((tdone - trelease_meas)/10n)
print done_clocks
let trim = 32*(v(t5) gt half) + 16*(v(t4) gt half) + 8*(v(t3) gt half) + 4*(v(t2) gt half) + 2*(v(t1) gt half) + (v(t0) gt half)
meas tran tforce when v(trim_force)=$&half rise=1
let tcode = tforce - 5n
meas tran trim_code find trim at=$&tcode

* AFTER TRIM
* Six loop updates after DONE, read 15 ns after the sixth
meas tran tupdate when v(dvalid)=$&half rise=6 td=$&tdone
let tread = tupdate + 15n
let early = tforce - tread
meas tran vx_trimmed find v(vx) at=$&tread
let vos_signed_mv = vx_trimmed*1000
let vos_mv = abs(vos_signed_mv)

* BEFORE TRIM
* Five more updates at code 32, read 15 ns after the last, when the loop ran
meas tran untrimmed_run find v(untrimmed_flag) at=1u
if untrimmed_run gt 0.5
  meas tran tuntrimmed when v(dvalid)=$&half rise=5 td=$&tforce
  let tread = tuntrimmed + 15n
  meas tran vx_untrimmed find v(vx) at=$&tread
  let vos_untrimmed_mv = vx_untrimmed*1000
else
  let vos_untrimmed_mv = 0
end

* The loops must have run in step with the conversions, and the untrimmed loop
* must not have ended at its reach, where every offset above 29.1 mV reads 30.03 mV
if (abs(early) lt 4n) & (abs(vos_untrimmed_mv) lt 30)
  print vos_signed_mv
  print vos_mv
  if untrimmed_run gt 0.5
    print vos_untrimmed_mv
  end
else
  echo "offset bench: a loop fell out of step with DVALID, or the untrimmed offset lies beyond 30 mV, no figure printed"
end
.endc

.end
