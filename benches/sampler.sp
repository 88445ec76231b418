* Rutile sampler bench: on-resistance of one side while tracking

.include ../circuits/sampler.sp
.include ../build/cells/sar_drivers.sp

.param vdd=1.8 vcm=0.9
.param tperiod=160n thold=100n ttrack=60n itest=50u

* SUPPLY
* VSS gets a node of its own so that the stress check can read it
vsupply vdd 0 {vdd}
vground vss 0 0

* SAMPLE
* Three track windows, each after a 100 ns hold that recharges the bootstrap capacitor,
* and a fourth that starts at 1.4 V after a whole hold
vsample sample_source 0 pulse(0 {vdd} {thold} 100p 100p {ttrack} {tperiod})
xsample_drive sample_source vss vss vdd vdd sample sky130_fd_sc_hd__buf_1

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
xsampler vin vtop sample vdd vss sampler
cdac vtop 0 2p

* OTHER LOADS ON SAMPLE
* The other side's sampler, the preamplifier's short inverter and the wiring, so that
* SAMPLE has the edges it has in the channel
xother other_in other_top sample vdd vss sampler
vother other_in 0 {vcm}
cother other_top 0 2p
csample_rest sample 0 7f

.option reltol=1e-5
.tran 20p 600n

.control
set num_threads=1
save all
run
set tran_plot = $curplot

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

* DEVICE STRESS
* Largest voltage across any two terminals of every MOSFET over whole cycles at 0.4 V
* (0 to 170 ns) and 1.4 V (330 to 600 ns), hold and track starts included.
* While the channel is on the gate faces the channel and not the body, so gate-body
* counts as the smaller of |Vgb| and the larger of |Vgs| and |Vgd|. A bootstrapped NMOS
* has its gate near VIN + VDD above a grounded body, yet only VDD across its oxide.
set devices = ( xbuf1n xbuf1p xbuf2n xbuf2p xbuf3n xbuf3p xbuf4n xbuf4p xbuf5n xbuf5p
+ xmainn xmainp xchargen xchargep xtop xinput xfollow xkick xrelease xcascode xdischarge )
set drains = ( xsampler.track_bar xsampler.track_bar xsampler.track xsampler.track xsampler.delay1 xsampler.delay1 xsampler.delay2 xsampler.delay2 xsampler.hold_late xsampler.hold_late
+ vin vin xsampler.boost_bottom xsampler.boost_top xsampler.boost_top xsampler.boost_bottom xsampler.top_gate xsampler.top_gate xsampler.top_gate xsampler.gate xsampler.discharge )
set gates = ( sample sample xsampler.track_bar xsampler.track_bar xsampler.track xsampler.track xsampler.delay1 xsampler.delay1 xsampler.delay2 xsampler.delay2
+ xsampler.gate xsampler.track_bar xsampler.hold_late xsampler.gate xsampler.top_gate xsampler.gate xsampler.gate xsampler.track xsampler.track vdd xsampler.track_bar )
set sources = ( vss vdd vss vdd vss vdd vss vdd vss vdd
+ vtop vtop vss vdd xsampler.gate vin xsampler.boost_bottom xsampler.boost_bottom vdd xsampler.discharge vss )
set bodies = ( vss vdd vss vdd vss vdd vss vdd vss vdd
+ vss vdd vss xsampler.boost_top xsampler.boost_top vss vss vss vdd xsampler.discharge vss )
set pairs = ( drain-gate gate-source drain-source drain-body source-body gate-body )

setplot $tran_plot
let in_cycle = (time le 170n) | (time ge 330n)
let vstress = 0
let worst_device = 0
let worst_pair = 0
let k = 1
while k le 21
  set index = "$&k"
  set terminals = ( $drains[$index] $gates[$index] $sources[$index] $bodies[$index] )
  let vd = v($terminals[1])
  let vg = v($terminals[2])
  let vs = v($terminals[3])
  let vb = v($terminals[4])
  let stress = vector(6)
  let stress[0] = vecmax(in_cycle*abs(vd - vg))
  let stress[1] = vecmax(in_cycle*abs(vg - vs))
  let stress[2] = vecmax(in_cycle*abs(vd - vs))
  let stress[3] = vecmax(in_cycle*abs(vd - vb))
  let stress[4] = vecmax(in_cycle*abs(vs - vb))
  let channel = abs(vg - vs)*(abs(vg - vs) ge abs(vg - vd)) + abs(vg - vd)*(abs(vg - vs) lt abs(vg - vd))
  let stress[5] = vecmax(in_cycle*(abs(vg - vb)*(abs(vg - vb) le channel) + channel*(abs(vg - vb) gt channel)))
  let j = 0
  while j lt 6
    if stress[j] gt vstress
      let vstress = stress[j]
      let worst_device = k
      let worst_pair = j + 1
    end
    let j = j + 1
  end
  let k = k + 1
end
set index = "$&worst_device"
set pair = "$&worst_pair"
echo "vstress_v = $&vstress"
echo "largest stress on $devices[$index], $pairs[$pair]"
.endc
.end
