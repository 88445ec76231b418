* Rutile decision bench: comparator on the DAC top plates, 1 mV after a small and a full-scale decision

.option klu

.include ../circuits/cdac.sp
.include ../circuits/comparator.sp
.include ../circuits/bias.sp
.include ../circuits/clkbuf.sp
.include ../build/cells/sar_drivers.sp

.param vdd=1.8 vrefp=1.4 vrefn=0.4 vcm=0.9 ibias=10u tclkq=0.35n
.include logic_delays.sp
.param tedge=100p tcontrol={tclkq*(clock_path_ratio+dac_gate_ratio)}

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
xlatch_en_drive latch_en_source 0 0 vdd vdd latch_en sky130_fd_sc_hd__buf_1

* TRIM, CAL AND SAMPLE
* Code 32 with CAL high puts the half-step unit in, which centres the nominal trip
* point within 0.1 mV of zero. With CAL low the trip point sits half a step away.
vtrim_high trim_high 0 {vdd}
vtrim_low trim_low 0 0
xt5_drive trim_high 0 0 vdd vdd t5 sky130_fd_sc_hd__buf_1
xt4_drive trim_low 0 0 vdd vdd t4 sky130_fd_sc_hd__buf_1
xt3_drive trim_low 0 0 vdd vdd t3 sky130_fd_sc_hd__buf_1
xt2_drive trim_low 0 0 vdd vdd t2 sky130_fd_sc_hd__buf_1
xt1_drive trim_low 0 0 vdd vdd t1 sky130_fd_sc_hd__buf_1
xt0_drive trim_low 0 0 vdd vdd t0 sky130_fd_sc_hd__buf_1
xcal_drive trim_high 0 0 vdd vdd cal sky130_fd_sc_hd__buf_1
xsample_drive trim_low 0 0 vdd vdd sample sky130_fd_sc_hd__buf_1

* DAC CONTROLS
* Edges come after the falling clock edge by the flip-flop and its clock gate, as in
* the logic, and the kit cells that drive the nets in the channel follow.
* 2 ns: every bit to full scale negative, decided at 10 ns
* 15 ns: back to VCM, +1 mV decided at 20 ns after the full-scale decision
* 25 ns: bit 0 down, about -0.9 mV decided at 30 ns
* 35 ns: back to VCM, +1 mV decided at 40 ns after a small decision
* 45 ns: every bit to full scale positive, decided at 50 ns
* 55 ns: bit 0 down alone, about -0.9 mV decided at 60 ns after the full-scale decision
vdn_all dn_all 0 pwl(0 0 2n 0 {2n+tedge} {vdd} {15n+tcontrol} {vdd} {15n+tcontrol+tedge} 0)
vup_all up_all 0 pwl(0 0 2n 0 {45n+tcontrol} 0 {45n+tcontrol+tedge} {vdd} {55n+tcontrol} {vdd} {55n+tcontrol+tedge} 0)
vdn_lsb dn_lsb 0 pwl(0 0 2n 0 {2n+tedge} {vdd} {15n+tcontrol} {vdd} {15n+tcontrol+tedge} 0 {25n+tcontrol} 0 {25n+tcontrol+tedge} {vdd} {35n+tcontrol} {vdd} {35n+tcontrol+tedge} 0 {55n+tcontrol} 0 {55n+tcontrol+tedge} {vdd})
xup8_drive up_all 0 0 vdd vdd up8 sky130_fd_sc_hd__buf_4
xdn8_drive dn_all 0 0 vdd vdd dn8 sky130_fd_sc_hd__buf_4
xup7_drive up_all 0 0 vdd vdd up7 sky130_fd_sc_hd__buf_2
xdn7_drive dn_all 0 0 vdd vdd dn7 sky130_fd_sc_hd__buf_2
xup6_drive up_all 0 0 vdd vdd up6 sky130_fd_sc_hd__buf_1
xdn6_drive dn_all 0 0 vdd vdd dn6 sky130_fd_sc_hd__buf_1
xup5_drive up_all 0 0 vdd vdd up5 sky130_fd_sc_hd__buf_1
xdn5_drive dn_all 0 0 vdd vdd dn5 sky130_fd_sc_hd__buf_1
xup4_drive up_all 0 0 vdd vdd up4 sky130_fd_sc_hd__buf_1
xdn4_drive dn_all 0 0 vdd vdd dn4 sky130_fd_sc_hd__buf_1
xup3_drive up_all 0 0 vdd vdd up3 sky130_fd_sc_hd__buf_1
xdn3_drive dn_all 0 0 vdd vdd dn3 sky130_fd_sc_hd__buf_1
xup2_drive up_all 0 0 vdd vdd up2 sky130_fd_sc_hd__buf_1
xdn2_drive dn_all 0 0 vdd vdd dn2 sky130_fd_sc_hd__buf_1
xup1_drive up_all 0 0 vdd vdd up1 sky130_fd_sc_hd__buf_1
xdn1_drive dn_all 0 0 vdd vdd dn1 sky130_fd_sc_hd__buf_1
xup0_drive up_all 0 0 vdd vdd up0 sky130_fd_sc_hd__buf_1
xdn0_drive dn_lsb 0 0 vdd vdd dn0 sky130_fd_sc_hd__buf_1

* TOP PLATES
* Both plates start as held charge at 0.9 V +- 0.5 mV with every bottom plate at VCM
xdacp topp up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 vrefp vcm vrefn vdd 0 cdac
xdacn topn dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 up8 up7 up6 up5 up4 up3 up2 up1 up0 vrefp vcm vrefn vdd 0 cdac
.ic v(topp)=0.9005 v(topn)=0.8995

* COMPARATOR, BIAS AND CLOCK BUFFER
xbias ibias nbias ntrim vcasc vdd 0 bias
xclock clk latch_en clkl lclk vdd 0 clkbuf
xcomp topp topn comp lclk sample cal t5 t4 t3 t2 t1 t0 nbias ntrim vcasc vdd 0 comparator

* LOGIC PIN LOADS
cclkl_pins clkl 0 62f
ccomp_pins comp 0 5f

* A 20 ps step limit moves the decision times by under 1% against 5 ps, in a fifth of the time
.tran 5p 65n 0 20p
.save v(clk) v(lclk) v(comp) v(topp) v(topn) v(vdd) v(xcomp.outp) v(xcomp.outn)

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
meas tran clock2 when v(clk)=$&half rise=2 > /dev/null
let latch_delay = (edge2-clock2)*1e9
echo "latch edge after the CLK pin, ns: $&latch_delay"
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

* MEMORY SAMPLES
* Preamplifier output and plates 0.1 ns before the edges of the paired decisions (20 and
* 40 ns at +1 mV, 30 and 60 ns at -0.9 mV), for scripts/decision_memory.py
let output_mv = (v(xcomp.outp)-v(xcomp.outn))*1000
let edge3 = 0
meas tran edge3 when v(lclk)=$&half rise=3 > /dev/null
let sampled = (edge2 gt 19n) * (edge3 gt 29n) * (edge4 gt 39n) * (edge6 gt 59n)
if sampled gt 0
 foreach edge 2 3 4 6
  let before = edge$edge - 0.1n
  meas tran output find output_mv at=$&before > /dev/null
  meas tran plates find top_mv at=$&before > /dev/null
  echo "memory sample: edge $edge output_mv $&output plates_mv $&plates"
 end
else
 echo "decision bench: a latch edge is missing, no memory samples"
end
.endc
.end
