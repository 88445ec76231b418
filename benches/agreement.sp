* Rutile agreement bench: start-up trim with the logic, then the trip points of the same comparator

.include channel.sp

.param vdd=1.8 vrefp=1.4 vrefn=0.4 vcm=0.9 ibias=10u tclkq=0.35n

* SUPPLY AND BIAS
* The run starts from a settled operating point, so the trim reference needs no
* start-up time and reset is released 22 ns into the run. The SR latch and the top
* plates are set there, because a symmetric operating point would leave them balanced.
vsupply vdd 0 {vdd}
ibias_source 0 ibias {ibias}
* Mismatch comes from the row's samples, one draw for the trim and the trip points alike
.ic v(xadc.xcomp.q)=0 v(xadc.xcomp.q_b)={vdd} v(xadc.topp)={vcm} v(xadc.topn)={vcm}

* CLOCK AND RESET
* Reset is released 2 ns after a rising CLK edge, and DONE follows 54 clocks later
.param tclock=10n trelease=22n
vclock clock_source 0 pulse(0 {vdd} 10n 100p 100p 4.9n {tclock})
rclock clock_source clk 1k
vreset rst_n 0 pwl(0 0 {trelease} 0 {trelease+0.1n} {vdd})

* TRIP POINT SEARCH
* After DONE the bench holds the logic's outputs (HOLD): the DAC stays idle, the latch
* decides at every rising CLK edge, and SAMPLE tracks the input from 1.5 to 6 ns after
* each decision. A decision a clock costs a tenth of the sign decision of a conversion.
* Each phase holds one trim state and bisects a bracket of the plate voltage. 4.2 ns after
* a decision the plate voltage held from before the edge becomes the bracket's upper end
* if the StrongARM decided high (latch_n low, which sets COMP), or its lower end if it
* decided low. A decision slower than that, near the trip point at ss_cold, leaves the
* bracket as it is. vx then moves by the distance from the held plate voltage to the
* bracket's middle, which cancels the sampler's pedestal. The script takes each trip
* point between the plate voltages of the decisions of either sign.
*   phase   decisions   trim                            bracket middle            half width
*   own     0 to 5      the logic's code, CAL low       0                         2 mV
*   cal     6 to 8      the logic's code, CAL high      (SAMPLE stays low)
*   32      9 to 17     forced 32                       0                         16 mV
*   0       18 to 28    forced 0                        end of 32 less 70 mV      24 mV
*   16      29 to 34    forced 16                       between 0 and 32          2 mV
*   8       35 to 40    forced 8                        between 0 and 16          1.5 mV
*   4       41 to 45    forced 4                        between 0 and 8           1 mV
*   2       46 to 50    forced 2                        between 0 and 4           1 mV
*   1       51 to 55    forced 1                        between 0 and 2           1 mV
* The first decision after a change of code or CAL sees the trim lines still moving, so
* it leaves the bracket alone and the script drops it. The trim transfer bends towards
* code 0, so the middles of phases 16 and 8 lean towards code 32. The search and its
* sources are bench equipment.
.param tfirst=580n tend={tfirst+56*tclock}
.param step_nominal=2.2m tsettle=0.03n
.func at(k, n) = 'abs(k - n) < 0.5 ? 1 : 0'

* decision index, and the same index 2 ns after each decision
bindex index 0 v = 'floor((time - tfirst)/tclock)'
bindex_late index_late 0 v = 'floor((time - tfirst - 2n)/tclock)'
vbracket_window bracket_window 0 pulse(0 1 {tfirst-tclock+4.2n} 50p 50p 0.25n {tclock})
vmove_window move_window 0 pulse(0 1 {tfirst-tclock+4.6n} 50p 50p 0.25n {tclock})

* plate voltage before each decision, held while SAMPLE or CAL is high
bplates 0 plates i = '1p/tsettle * (v(sample) < 0.5*vdd ? 1 : 0) * (v(cal) < 0.5*vdd ? 1 : 0)
+ * (v(xadc.topp) - v(xadc.topn) - v(plates))'
cplates plates 0 1p
rplates plates 0 1e12

* phase starts, and the decisions that narrow the bracket
bstart start 0 v = 'at(v(index), -1) + at(v(index), 8) + at(v(index), 17) + at(v(index), 28)
+ + at(v(index), 34) + at(v(index), 40) + at(v(index), 45) + at(v(index), 50)'
bcount counts 0 v = '(v(index) > -0.5 ? 1 : 0)*(1 - v(start) - at(v(index), 0) - at(v(index), 6) - at(v(index), 7)
+ - at(v(index), 9) - at(v(index), 18) - at(v(index), 29) - at(v(index), 35) - at(v(index), 41)
+ - at(v(index), 46) - at(v(index), 51))'
bmiddle middle 0 v = 'at(v(index), 17)*(v(end32) - 32*step_nominal)
+ + at(v(index), 28)*(0.5*(v(end0) + v(end32)) + 0.035*(v(end32) - v(end0)))
+ + at(v(index), 34)*(0.5*(v(end0) + v(end_last)) + 0.02*(v(end_last) - v(end0)))
+ + (at(v(index), 40) + at(v(index), 45) + at(v(index), 50))*0.5*(v(end0) + v(end_last))'
breach reach 0 v = '2m*at(v(index), -1) + 16m*at(v(index), 8) + 24m*at(v(index), 17) + 2m*at(v(index), 28)
+ + 1.5m*at(v(index), 34) + 1m*(at(v(index), 40) + at(v(index), 45) + at(v(index), 50))'

blow 0 low i = '1p/tsettle * v(bracket_window) * (v(start)*(v(middle) - v(reach) - v(low))
+ + v(counts)*(v(xadc.xcomp.latch_n) - v(xadc.xcomp.latch_p) > 0.5*vdd ? 1 : 0)*(v(plates) > v(low) ? 1 : 0)*(v(plates) - v(low)))'
clow low 0 1p
rlow low 0 1e12
bhigh 0 high i = '1p/tsettle * v(bracket_window) * (v(start)*(v(middle) + v(reach) - v(high))
+ + v(counts)*(v(xadc.xcomp.latch_p) - v(xadc.xcomp.latch_n) > 0.5*vdd ? 1 : 0)*(v(plates) < v(high) ? 1 : 0)*(v(plates) - v(high)))'
chigh high 0 1p
rhigh high 0 1e12

* the move window's area is 0.3 ns
bmove 0 vx i = '1p/0.3n * v(move_window) * (v(index) > -1.5 ? 1 : 0) * (1 - at(v(index), 6) - at(v(index), 7))
+ * (0.5*(v(low) + v(high)) - v(plates))'
cvx vx 0 1p
rvx vx 0 1e12

* bracket middles at the ends of phases 32 and 0, and of the last phase
.func holding(n) = 'at(v(index), n) * at(v(index_late), n - 1)'
bend32 0 end32 i = '1p/0.1n * holding(17) * (0.5*(v(low) + v(high)) - v(end32))'
cend32 end32 0 1p
rend32 end32 0 1e12
bend0 0 end0 i = '1p/0.1n * holding(28) * (0.5*(v(low) + v(high)) - v(end0))'
cend0 end0 0 1p
rend0 end0 0 1e12
bend_last 0 end_last i = '1p/0.1n * (holding(34) + holding(40) + holding(45) + holding(50))
+ * (0.5*(v(low) + v(high)) - v(end_last))'
cend_last end_last 0 1p
rend_last end_last 0 1e12

* The input is driven through 50 Ohm, so that the top plates (2.7 pF each) settle within
* the 5 ns of tracking. The trip point is read at the plates, not at vx.
einp inp_source 0 vol = 'vcm + v(vx)/2'
einn inn_source 0 vol = 'vcm - v(vx)/2'
rinp inp_source inp 50
rinn inn_source inn 50

* BENCH CONTROLS OF THE LOGIC
* HOLD rises while CLK is low, since LATCH_EN would otherwise start a decision at once.
* The logic's outputs lag its inputs by the clock path (logic_delays.sp), so the SAMPLE
* train leads by that much less one tclkq and reaches the samplers 1.5 ns after the edge
* plus one tclkq at every corner.
.param tstep={tfirst+2n} tedge=0.1n tlead={(clock_path_ratio-1)*tclkq}
vhold hold 0 pwl(0 0 {tfirst-4n} 0 {tfirst-4n+tedge} {vdd})
vsample_train sample_train 0 pulse(0 {vdd} {tfirst-8.5n-tlead} {tedge} {tedge} 4.4n {tclock})
vhold_cal hold_cal 0 pwl(0 0 {tfirst+5*tclock+1n} 0 {tfirst+5*tclock+1n+tedge} {vdd}
+ {tfirst+8*tclock+1n} {vdd} {tfirst+8*tclock+1n+tedge} 0)
bhold_sample hold_sample 0 v = 'v(sample_train)*(1 - v(hold_cal)/vdd)'
vtrim_force trim_force 0 pwl(0 0 {tstep+8*tclock} 0 {tstep+8*tclock+tedge} {vdd})
vcode5 code5 0 pwl(0 0 {tstep+8*tclock} 0 {tstep+8*tclock+tedge} {vdd}
+ {tstep+17*tclock} {vdd} {tstep+17*tclock+tedge} 0)
vcode4 code4 0 pwl(0 0 {tstep+28*tclock} 0 {tstep+28*tclock+tedge} {vdd}
+ {tstep+34*tclock} {vdd} {tstep+34*tclock+tedge} 0)
vcode3 code3 0 pwl(0 0 {tstep+34*tclock} 0 {tstep+34*tclock+tedge} {vdd}
+ {tstep+40*tclock} {vdd} {tstep+40*tclock+tedge} 0)
vcode2 code2 0 pwl(0 0 {tstep+40*tclock} 0 {tstep+40*tclock+tedge} {vdd}
+ {tstep+45*tclock} {vdd} {tstep+45*tclock+tedge} 0)
vcode1 code1 0 pwl(0 0 {tstep+45*tclock} 0 {tstep+45*tclock+tedge} {vdd}
+ {tstep+50*tclock} {vdd} {tstep+50*tclock+tedge} 0)
vcode0 code0 0 pwl(0 0 {tstep+50*tclock} 0 {tstep+50*tclock+tedge} {vdd})

.tran 0.1n {tend} 0 1n

.control
set num_threads=1
save rst_n done hold cal xadc.lclk comp xadc.topp xadc.topn xadc.xcomp.outp xadc.xcomp.outn
save t5 t4 t3 t2 t1 t0
run
wrdata agreement_waves.txt v(rst_n) v(done) v(hold) v(cal) v(xadc.lclk) v(comp) v(xadc.topp) v(xadc.topn)
+ v(xadc.xcomp.outp) v(xadc.xcomp.outn) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
.endc

.end
