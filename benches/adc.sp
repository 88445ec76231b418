* Rutile adc bench: cold start, calibration and eight conversions

.include channel.sp

.param vdd=1.8 vrefp=1.4 vrefn=0.4 vcm=0.9 ibias=10u tclkq=0.35n

* SUPPLY RAMP
* VDD and the bias current rise together in 100 ns
vsupply vdd 0 pwl(0 0 100n {vdd})
ibias_source 0 ibias pwl(0 0 100n {ibias})

.include overrides_idle.sp

* CLOCK AND RESET
* Reset is released 1 us after the supply ramp ends, 2 ns after a rising CLK edge
vclock clock_source 0 pulse(0 {vdd} 1.05u 100p 100p 4.9n 10n)
rclock clock_source clk 1k
vreset rst_n 0 pwl(0 0 1.102u 0 1.1021u {vdd})

* INPUTS
* Each level is applied 10 ns after the previous sampling instant, so it has
* about 110 ns to settle through 1 kOhm before it is sampled
.param tchange=1.665u tconv=120n tedge=2n
.param vin1=0.0371 vin2=-0.0529 vin3=0.912 vin4=-0.893
.param vin5=0.4517 vin6=-0.2873 vin7=0.6631 vin8=-0.6122
vdiff diff 0 pwl(0 {vin1}
+ {tchange+0*tconv} {vin1} {tchange+0*tconv+tedge} {vin2}
+ {tchange+1*tconv} {vin2} {tchange+1*tconv+tedge} {vin3}
+ {tchange+2*tconv} {vin3} {tchange+2*tconv+tedge} {vin4}
+ {tchange+3*tconv} {vin4} {tchange+3*tconv+tedge} {vin5}
+ {tchange+4*tconv} {vin5} {tchange+4*tconv+tedge} {vin6}
+ {tchange+5*tconv} {vin6} {tchange+5*tconv+tedge} {vin7}
+ {tchange+6*tconv} {vin7} {tchange+6*tconv+tedge} {vin8})
einp inp_source 0 vol = 'vcm + v(diff)/2'
einn inn_source 0 vol = 'vcm - v(diff)/2'
rinp inp_source inp 1k
rinn inn_source inn 1k

* A 1 ns step limit in place of 0.1 ns changed no code of the adc run at tt, in half the time
.tran 0.1n 2.65u 0 1n

.control
set num_threads=1
save vdd diff dvalid done sample d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 t5 t4 t3 t2 t1 t0
save xadc.xcomp.outp xadc.xcomp.outn

* The sign-off header turns mismatch off for a row without samples, so it is turned
* back on here. The draw follows the run's seed, one draw a corner.
alterparam mc_mm_switch=1
reset
run

* CALIBRATION
meas tran supply find v(vdd) at=2.64u
let half = supply/2
let trelease = 1.102u
meas tran tdone when v(done)=$&half rise=1
let done_clocks = ceil((tdone - trelease)/10n)
print done_clocks
let trim = 32*(v(t5) gt half) + 16*(v(t4) gt half) + 8*(v(t3) gt half) + 4*(v(t2) gt half) + 2*(v(t1) gt half) + (v(t0) gt half)
meas tran trim_code find trim at=2.64u

* CONVERSIONS
let code = 512*(v(d9) gt half) + 256*(v(d8) gt half) + 128*(v(d7) gt half) + 64*(v(d6) gt half) + 32*(v(d5) gt half)
let code = code + 16*(v(d4) gt half) + 8*(v(d3) gt half) + 4*(v(d2) gt half) + 2*(v(d1) gt half) + (v(d0) gt half)
meas tran tsample1 when v(sample)=$&half fall=1 td=$&tdone
meas tran tvalid1 when v(dvalid)=$&half rise=1 td=$&tdone
let tread = tvalid1 + 3n
meas tran vin_1 find v(diff) at=$&tsample1
meas tran code_1 find code at=$&tread

meas tran tsample2 when v(sample)=$&half fall=2 td=$&tdone
meas tran tvalid2 when v(dvalid)=$&half rise=2 td=$&tdone
let tread = tvalid2 + 3n
meas tran vin_2 find v(diff) at=$&tsample2
meas tran code_2 find code at=$&tread

meas tran tsample3 when v(sample)=$&half fall=3 td=$&tdone
meas tran tvalid3 when v(dvalid)=$&half rise=3 td=$&tdone
let tread = tvalid3 + 3n
meas tran vin_3 find v(diff) at=$&tsample3
meas tran code_3 find code at=$&tread

meas tran tsample4 when v(sample)=$&half fall=4 td=$&tdone
meas tran tvalid4 when v(dvalid)=$&half rise=4 td=$&tdone
let tread = tvalid4 + 3n
meas tran vin_4 find v(diff) at=$&tsample4
meas tran code_4 find code at=$&tread

meas tran tsample5 when v(sample)=$&half fall=5 td=$&tdone
meas tran tvalid5 when v(dvalid)=$&half rise=5 td=$&tdone
let tread = tvalid5 + 3n
meas tran vin_5 find v(diff) at=$&tsample5
meas tran code_5 find code at=$&tread

meas tran tsample6 when v(sample)=$&half fall=6 td=$&tdone
meas tran tvalid6 when v(dvalid)=$&half rise=6 td=$&tdone
let tread = tvalid6 + 3n
meas tran vin_6 find v(diff) at=$&tsample6
meas tran code_6 find code at=$&tread

meas tran tsample7 when v(sample)=$&half fall=7 td=$&tdone
meas tran tvalid7 when v(dvalid)=$&half rise=7 td=$&tdone
let tread = tvalid7 + 3n
meas tran vin_7 find v(diff) at=$&tsample7
meas tran code_7 find code at=$&tread

meas tran tsample8 when v(sample)=$&half fall=8 td=$&tdone
meas tran tvalid8 when v(dvalid)=$&half rise=8 td=$&tdone
let tread = tvalid8 + 3n
meas tran vin_8 find v(diff) at=$&tsample8
meas tran code_8 find code at=$&tread

* PREAMPLIFIER AT THE HOLD INSTANT
* The output short must leave the preamplifier balanced when the sampler opens on the
* two near-full-scale inputs, or its gate-drain charge follows the input onto the plates.
let preamp_mv = (v(xadc.xcomp.outp) - v(xadc.xcomp.outn))*1000
meas tran preamp_hold3 find preamp_mv at=$&tsample3
meas tran preamp_hold4 find preamp_mv at=$&tsample4
let preamp_hold_mv = max(abs(preamp_hold3), abs(preamp_hold4))
print preamp_hold_mv
.endc

.end
