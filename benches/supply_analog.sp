* Rutile supply bench, first run: the channel with the SAR logic in d_cosim

.include channel.sp

.param vdd=1.8 vrefp=1.4 vrefn=0.4 vcm=0.9 ibias=10u tclkq=0.35n

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
ibias_source 0 ibias {ibias}

.include overrides_idle.sp

* CLOCK AND RESET
vclock clock_source 0 pulse(0 {vdd} 10n 100p 100p 4.9n 10n)
rclock clock_source clk 1k
vreset rst_n 0 pwl(0 0 22n 0 22.1n {vdd})

* INPUT
* A -1 dBFS sine at 4.1 MHz, so the DAC switches as in use
vdiff diff 0 sin(0 0.891 4.1e6)
einp inp_source 0 vol = 'vcm + v(diff)/2'
einn inn_source 0 vol = 'vcm - v(diff)/2'
rinp inp_source inp 1k
rinn inn_source inn 1k

* The adc bench's 1 ns step limit, which changed none of its codes at tt
.tran 0.1n 0.93u 0 1n

.control
set num_threads=1
save vdd clkl comp done dvalid i(vsupply)
run

* Two whole conversions, from one DVALID rising edge to the third
meas tran supply find v(vdd) at=0.92u
let half = supply/2
meas tran tdone when v(done)=$&half rise=1
meas tran tfrom when v(dvalid)=$&half rise=1 td=$&tdone
meas tran tto when v(dvalid)=$&half rise=3 td=$&tdone
meas tran iavg avg i(vsupply) from=$&tfrom to=$&tto
let idd_analog_ua = -iavg*1e6
print idd_analog_ua

* Clock and decisions for the logic run
wrdata replay.txt v(clkl) v(comp)
.endc

.end
