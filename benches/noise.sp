* Rutile noise bench: comparator input noise, an estimate from .noise

.include ../circuits/comparator.sp
.include ../circuits/bias.sp

.param vdd=1.8 vrefp=1.4 vrefn=0.4 vcm=0.9 ibias=10u tclkq=0.35n

* ESTIMATE
* ngspice has no periodic noise analysis, so this is an estimate from two .noise runs.
* The preamplifier output noise, with the StrongARM in reset as its load, is integrated
* over all frequencies and divided by the gain. The StrongARM is held at the
* start of its evaluation and its input-referred density is integrated up to 1/(2 x 0.2 ns),
* 0.2 ns being about the integration time before it regenerates at tt; that part is divided
* by the preamplifier gain.

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
ibias_source vdd ibias {ibias}
xbias ibias nbias ntrim vcasc vdd 0 bias

* COMPARATOR
* Code 32 with CAL high balances the outputs; the differential input is one AC source on INP
vinp inp 0 dc {vcm} ac 1
vinn inn 0 {vcm}
vlclk lclk 0 0
vsample sample 0 0
vhigh high 0 {vdd}
vlow low 0 0
xcomp inp inn comp lclk sample high high low low low low low nbias ntrim vcasc vdd 0 comparator

* LATCH ALONE
* Evaluation starts with the drains of the input pair near VDD and the pair in saturation.
* Held at DC, the cross-coupled NMOS would pull those drains into triode, so the outputs
* are held 0.5 V above VDD to keep the pair at its evaluation bias. Their currents are read
* through noiseless transresistances, so the bench adds no noise of its own.
elatch_cm latch_cm 0 vol='v(xcomp.outp)/2+v(xcomp.outn)/2'
vlatch_in latch_inp latch_cm dc 0 ac 1
vhold_p latch_p 0 {vdd+0.5}
vhold_n latch_n 0 {vdd+0.5}
hsense_p sense_p 0 vhold_p 1k
hsense_n sense_n 0 vhold_n 1k
xlatch latch_inp latch_cm latch_p latch_n vdd vdd 0 strongarm

.control
set num_threads=1

* PREAMPLIFIER
noise v(xcomp.outp, xcomp.outn) vinp dec 20 1e3 1e11
setplot noise1
let gain = abs(onoise_spectrum[0]/inoise_spectrum[0])
set gain_value = "$&gain"
setplot noise2
let vn_pre = onoise_total/$gain_value*1000
set pre_value = "$&vn_pre"

* LATCH
noise v(sense_p, sense_n) vlatch_in dec 20 1e3 2.5e9
setplot noise4
let vn_latch = inoise_total/$gain_value*1000
let vn = sqrt($pre_value^2 + vn_latch^2)
echo "preamplifier gain $gain_value"
echo "vn_preamp_mv = $pre_value"
echo "vn_latch_mv = $&vn_latch"
echo "vn_mv = $&vn"
.endc
.end
