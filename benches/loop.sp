* Rutile stability bench: loop gain of the trim reference's follower loop, by double injection

.option klu

.include ../circuits/comparator.sp
.include ../circuits/bias.sp

.param vdd=1.8 vrefp=1.4 vrefn=0.4 vcm=0.9 ibias=10u tclkq=0.35n

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
ibias_source vdd ibias {ibias}
xbias ibias nbias ntrim vcasc vdd 0 bias

* COMPARATOR
* The extracted trim array loads NTRIM. Code 32 with CAL low, inputs at VCM, latch in reset.
vinp inp 0 {vcm}
vinn inn 0 {vcm}
vlow low 0 0
vhigh high 0 {vdd}
xcomp inp inn comp low low low high low low low low low nbias ntrim vcasc vdd 0 comparator

.control
set num_threads=1
save xbias.reference xbias.follower_gate v.xbias.vloop_probe#branch

* VOLTAGE INJECTION
* The probe in the bias block is a 0 V source from the reference node to the follower's
* gate, and a 0 A source into the reference node. Both keep the operating point.
alter @v.xbias.vloop_probe[acmag]=1
ac dec 40 1 1g

* CURRENT INJECTION
alter @v.xbias.vloop_probe[acmag]=0
alter @i.xbias.iloop_probe[acmag]=1
ac dec 40 1 1g

* PROBE TABLE
let return_real = real(ac1.xbias.reference)
let return_imag = imag(ac1.xbias.reference)
let gate_real = real(ac1.xbias.follower_gate)
let gate_imag = imag(ac1.xbias.follower_gate)
let probe_real = real(v.xbias.vloop_probe#branch)
let probe_imag = imag(v.xbias.vloop_probe#branch)
set wr_singlescale
set wr_vecnames
wrdata loop_probe.txt return_real return_imag gate_real gate_imag probe_real probe_imag
.endc

.end
