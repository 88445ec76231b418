* Rutile sampler bench: on-resistance of one side while tracking

.include ../circuits/sampler.sp

.param vdd=1.8
.param tperiod=160n thold=100n ttrack=60n itest=50u

* SUPPLY
vsupply vdd 0 {vdd}

* SAMPLE
* Three track windows, each after a 100 ns hold that recharges the bootstrap capacitor
vsample sample_source 0 pulse(0 {vdd} {thold} 100p 100p {ttrack} {tperiod})
rsample sample_source sample 1k

* INPUT
* The level steps during each hold, to 0.4, 0.9 and 1.4 V in turn
vinput input_source 0 pwl(0 0.4 {tperiod+10n} 0.4 {tperiod+12n} 0.9 {2*tperiod+10n} 0.9 {2*tperiod+12n} 1.4)
rinput input_source vin 1k

* TEST CURRENT
* +itest and then -itest through the switch in the middle of each track window, so the
* resistance is the change of the drop over the change of current
.param ton={thold+5n} tflip={thold+32n} toff={thold+57n}
itest vtop 0 pwl(0 0
+ {ton} 0 {ton+1n} {itest} {tflip} {itest} {tflip+1n} {-itest} {toff} {-itest} {toff+1n} 0
+ {tperiod+ton} 0 {tperiod+ton+1n} {itest} {tperiod+tflip} {itest} {tperiod+tflip+1n} {-itest}
+ {tperiod+toff} {-itest} {tperiod+toff+1n} 0
+ {2*tperiod+ton} 0 {2*tperiod+ton+1n} {itest} {2*tperiod+tflip} {itest} {2*tperiod+tflip+1n} {-itest}
+ {2*tperiod+toff} {-itest} {2*tperiod+toff+1n} 0)

* SAMPLER AND ITS LOAD
xsampler vin vtop sample vdd 0 sampler
cdac vtop 0 2p

.option reltol=1e-5
.tran 20p 480n

.control
set num_threads=1
save vin vtop
run

* DROP ACROSS THE SWITCH
* Averages over 10 ns windows of a uniform copy of the run (20 ps a point)
linearize vin vtop
let drop = v(vin) - v(vtop)
let ron = vector(3)
let k = 0
while k < 3
  let plus_start = (k*160 + 120)*50
  let minus_start = (k*160 + 145)*50
  let drop_plus = mean(drop[plus_start,plus_start+500])
  let drop_minus = mean(drop[minus_start,minus_start+500])
  let ron[k] = (drop_plus - drop_minus)/(2*50e-6)
  let k = k + 1
end

let ron_low = ron[0]
let ron_mid = ron[1]
let ron_high = ron[2]
let ron_max = vecmax(ron)
let ron_spread = vecmax(ron) - vecmin(ron)
echo "ron_low_ohm = $&ron_low"
echo "ron_mid_ohm = $&ron_mid"
echo "ron_high_ohm = $&ron_high"
echo "ron_max_ohm = $&ron_max"
echo "ron_spread_ohm = $&ron_spread"
.endc
.end
