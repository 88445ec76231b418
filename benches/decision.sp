* Rutile decision bench: comparator on the DAC top plates, 1 mV after a small and a full-scale decision

.include ../circuits/cdac.sp
.include ../circuits/preamp.sp
.include ../circuits/trimdac.sp
.include ../circuits/strongarm.sp
.include ../circuits/srlatch.sp
.include ../circuits/comparator.sp
.include ../circuits/bias.sp
.include ../circuits/clkbuf.sp

.param vdd=1.8 vrefp=1.4 vrefn=0.4 vcm=0.9 ibias=10u tclkq=0.35n
.param tedge=100p

* SUPPLY, REFERENCES AND BIAS
vsupply vdd 0 {vdd}
vrefp_source refp_source 0 {vrefp}
rrefp refp_source vrefp 50
vrefn_source refn_source 0 {vrefn}
rrefn refn_source vrefn 50
vcm_source cm_source 0 {vcm}
rcm cm_source vcm 50
ibias_source vdd ibias {ibias}

* CLOCK
* First rising edge at 10 ns, latch enabled throughout
vclock clock_source 0 pulse(0 {vdd} 10n {tedge} {tedge} {5n-tedge} 10n)
rclock clock_source clk 1k
vlatch_en latch_en_source 0 {vdd}
rlatch_en latch_en_source latch_en 1k

* TRIM, CAL AND SAMPLE
* Code 32 with CAL high puts the half-step unit in, which centres the nominal trip
* point within 0.1 mV of zero. With CAL low the trip point sits half a step away.
vtrim_high trim_high 0 {vdd}
vtrim_low trim_low 0 0
rt5 trim_high t5 1k
rt4 trim_low t4 1k
rt3 trim_low t3 1k
rt2 trim_low t2 1k
rt1 trim_low t1 1k
rt0 trim_low t0 1k
rcal trim_high cal 1k
rsample trim_low sample 1k

* DAC CONTROLS
* Edges come tclkq after the falling clock edge, as from the logic.
* 2 ns: every bit to full scale negative, decided at 10 ns
* 15 ns: back to VCM, +1 mV decided at 20 ns after the full-scale decision
* 25 ns: bit 0 down, about -0.9 mV decided at 30 ns
* 35 ns: back to VCM, +1 mV decided at 40 ns after a small decision
* 45 ns: every bit to full scale positive, decided at 50 ns
* 55 ns: bit 0 down alone, about -0.9 mV decided at 60 ns after the full-scale decision
vdn_all dn_all 0 pwl(0 0 2n 0 {2n+tedge} {vdd} {15n+tclkq} {vdd} {15n+tclkq+tedge} 0)
vup_all up_all 0 pwl(0 0 2n 0 {45n+tclkq} 0 {45n+tclkq+tedge} {vdd} {55n+tclkq} {vdd} {55n+tclkq+tedge} 0)
vdn_lsb dn_lsb 0 pwl(0 0 2n 0 {2n+tedge} {vdd} {15n+tclkq} {vdd} {15n+tclkq+tedge} 0 {25n+tclkq} 0 {25n+tclkq+tedge} {vdd} {35n+tclkq} {vdd} {35n+tclkq+tedge} 0 {55n+tclkq} 0 {55n+tclkq+tedge} {vdd})
rup8 up_all up8 1k
rdn8 dn_all dn8 1k
rup7 up_all up7 1k
rdn7 dn_all dn7 1k
rup6 up_all up6 1k
rdn6 dn_all dn6 1k
rup5 up_all up5 1k
rdn5 dn_all dn5 1k
rup4 up_all up4 1k
rdn4 dn_all dn4 1k
rup3 up_all up3 1k
rdn3 dn_all dn3 1k
rup2 up_all up2 1k
rdn2 dn_all dn2 1k
rup1 up_all up1 1k
rdn1 dn_all dn1 1k
rup0 up_all up0 1k
rdn0 dn_lsb dn0 1k

* TOP PLATES
* Both plates start as held charge at 0.9 V +- 0.5 mV with every bottom plate at VCM
xdacp topp up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 vrefp vcm vrefn vdd 0 cdac
xdacn topn dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 up8 up7 up6 up5 up4 up3 up2 up1 up0 vrefp vcm vrefn vdd 0 cdac
.ic v(topp)=0.9005 v(topn)=0.8995

* COMPARATOR, BIAS AND CLOCK BUFFER
xbias ibias nbias ntrim vdd 0 bias
xclock clk latch_en clkl lclk vdd 0 clkbuf
xcomp topp topn comp lclk sample cal t5 t4 t3 t2 t1 t0 nbias ntrim vdd 0 comparator

.tran 5p 63n
.save v(lclk) v(comp) v(topp) v(topn) v(vdd)

.control
set num_threads=1
run
meas tran supply find v(vdd) at=1n > /dev/null
let half = supply/2

* Top-plate difference 0.2 ns before each latch edge
let top_mv = (v(topp)-v(topn))*1000
meas tran vin1 find top_mv at=9.8n > /dev/null
meas tran vin2 find top_mv at=19.8n > /dev/null
meas tran vin3 find top_mv at=29.8n > /dev/null
meas tran vin4 find top_mv at=39.8n > /dev/null
meas tran vin5 find top_mv at=49.8n > /dev/null
meas tran vin6 find top_mv at=59.8n > /dev/null
echo "top-plate difference before each latch edge (mV): $&vin1 $&vin2 $&vin3 $&vin4 $&vin5 $&vin6"

* Latch edges and the COMP transitions they cause
let edge2 = 0
let edge4 = 0
let edge6 = 0
let rise2 = 0
let rise4 = 0
let fall6 = 0
meas tran edge2 when v(lclk)=$&half rise=2 > /dev/null
meas tran edge4 when v(lclk)=$&half rise=4 > /dev/null
meas tran edge6 when v(lclk)=$&half rise=6 > /dev/null
meas tran rise2 when v(comp)=$&half rise=1 td=19n > /dev/null
meas tran rise4 when v(comp)=$&half rise=1 td=39n > /dev/null
meas tran fall6 when v(comp)=$&half fall=1 td=59n > /dev/null
let after_rise = (rise2-edge2)*1e9
let plain_rise = (rise4-edge4)*1e9
let after_fall = (fall6-edge6)*1e9
let valid = (edge2 gt 19n) * (edge4 gt 39n) * (edge6 gt 59n) * (rise2 gt edge2) * (rise4 gt edge4) * (fall6 gt edge6) * (rise2 lt 25n) * (rise4 lt 45n) * (fall6 lt 65n)
if valid gt 0
 let after = max(after_rise, after_fall)
 let worst = max(after, plain_rise)
 echo "1 mV decision, ns: plain $&plain_rise, after negative full scale $&after_rise, -1 mV after positive full scale $&after_fall"
 echo "tdec_after_fs_ns = $&after"
 echo "tdec_ns = $&worst"
else
 echo "decision bench: a decision was missed or came too late, no figure printed"
end
.endc
.end
