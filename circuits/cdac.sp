* UNIT GROUPS
* Terminal c0 of the MIM is its top plate (capm), c1 the metal3 bottom plate with the larger
* parasitic, so c1 always goes to the switched side.
.subckt cdac_u2 TOP BOT
xunit1 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=1.25 L=1.25
xunit2 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=1.25 L=1.25
.ends cdac_u2

.subckt cdac_u4 TOP BOT
xhalf1 TOP BOT cdac_u2
xhalf2 TOP BOT cdac_u2
.ends cdac_u4

.subckt cdac_u8 TOP BOT
xhalf1 TOP BOT cdac_u4
xhalf2 TOP BOT cdac_u4
.ends cdac_u8

.subckt cdac_u16 TOP BOT
xhalf1 TOP BOT cdac_u8
xhalf2 TOP BOT cdac_u8
.ends cdac_u16

.subckt cdac_u32 TOP BOT
xhalf1 TOP BOT cdac_u16
xhalf2 TOP BOT cdac_u16
.ends cdac_u32

.subckt cdac_u64 TOP BOT
xhalf1 TOP BOT cdac_u32
xhalf2 TOP BOT cdac_u32
.ends cdac_u64

.subckt cdac_u128 TOP BOT
xhalf1 TOP BOT cdac_u64
xhalf2 TOP BOT cdac_u64
.ends cdac_u128

.subckt cdac_u256 TOP BOT
xhalf1 TOP BOT cdac_u128
xhalf2 TOP BOT cdac_u128
.ends cdac_u256

* BOTTOM-PLATE SWITCH AND DRIVERS
* Widths are set per bit by the instance in cdac. Drivers scale with the switch they drive
* (wdp = wp/12, wdn = wn/6, wnor = wcp/32, wdc = wcp/16), with a floor at the minimum width.
.subckt cdac_switch BOT H L VREFP VCM VREFN VDD VSS wp=0.42 wn=0.42 wcp=0.42 wcn=0.42
+ wdp=0.42 wdn=0.42 wnor=0.42 wdc=0.42

* reference and VCM switches
xrefp BOT gate_p VREFP VDD sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xrefn BOT gate_n VREFN VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xcmn BOT cm_on VCM VSS sky130_fd_pr__nfet_01v8_lvt W={wcn} L=0.15 ad={wcn*0.29} as={wcn*0.29} pd={2*(wcn+0.29)} ps={2*(wcn+0.29)}
xcmp BOT cm_off VCM VDD sky130_fd_pr__pfet_01v8_lvt W={wcp} L=0.35 ad={wcp*0.29} as={wcp*0.29} pd={2*(wcp+0.29)} ps={2*(wcp+0.29)}

* VREFP gate, one stage from H
* fanout about 8
xdpn gate_p H VSS VSS sky130_fd_pr__nfet_01v8 W={wdp} L=0.15 ad={wdp*0.29} as={wdp*0.29} pd={2*(wdp+0.29)} ps={2*(wdp+0.29)}
xdpp gate_p H VDD VDD sky130_fd_pr__pfet_01v8 W={2*wdp} L=0.15 ad={2*wdp*0.29} as={2*wdp*0.29} pd={2*(2*wdp+0.29)} ps={2*(2*wdp+0.29)}

* VREFN gate, two stages from L
* minimum, light load on L
xlbn l_bar L VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlbp l_bar L VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* fanout about 4
xdnn gate_n l_bar VSS VSS sky130_fd_pr__nfet_01v8 W={wdn} L=0.15 ad={wdn*0.29} as={wdn*0.29} pd={2*(wdn+0.29)} ps={2*(wdn+0.29)}
xdnp gate_n l_bar VDD VDD sky130_fd_pr__pfet_01v8 W={2*wdn} L=0.15 ad={2*wdn*0.29} as={2*wdn*0.29} pd={2*(2*wdn+0.29)} ps={2*(2*wdn+0.29)}

* VCM gates, NOR of H and L then one inverter
* The VCM switch opens as soon as either input rises, and the logic never raises both.
* fanout about 5
xnorn1 cm_on H VSS VSS sky130_fd_pr__nfet_01v8 W={wnor} L=0.15 ad={wnor*0.29} as={wnor*0.29} pd={2*(wnor+0.29)} ps={2*(wnor+0.29)}
xnorn2 cm_on L VSS VSS sky130_fd_pr__nfet_01v8 W={wnor} L=0.15 ad={wnor*0.29} as={wnor*0.29} pd={2*(wnor+0.29)} ps={2*(wnor+0.29)}
* series pair, twice the inverter ratio
xnorp1 nor_mid H VDD VDD sky130_fd_pr__pfet_01v8 W={4*wnor} L=0.15 ad={4*wnor*0.29} as={4*wnor*0.29} pd={2*(4*wnor+0.29)} ps={2*(4*wnor+0.29)}
xnorp2 cm_on L nor_mid VDD sky130_fd_pr__pfet_01v8 W={4*wnor} L=0.15 ad={4*wnor*0.29} as={4*wnor*0.29} pd={2*(4*wnor+0.29)} ps={2*(4*wnor+0.29)}
* fanout about 10 into the lvt PMOS
xdcn cm_off cm_on VSS VSS sky130_fd_pr__nfet_01v8 W={wdc} L=0.15 ad={wdc*0.29} as={wdc*0.29} pd={2*(wdc+0.29)} ps={2*(wdc+0.29)}
xdcp cm_off cm_on VDD VDD sky130_fd_pr__pfet_01v8 W={2*wdc} L=0.15 ad={2*wdc*0.29} as={2*wdc*0.29} pd={2*(2*wdc+0.29)} ps={2*(2*wdc+0.29)}
.ends cdac_switch

* DAC ONE SIDE
.subckt cdac VTOP H8 H7 H6 H5 H4 H3 H2 H1 H0 L8 L7 L6 L5 L4 L3 L2 L1 L0 VREFP VCM VREFN VDD VSS

* CAPACITOR ARRAY
xbit8 VTOP bottom8 cdac_u256
xbit7 VTOP bottom7 cdac_u128
xbit6 VTOP bottom6 cdac_u64
xbit5 VTOP bottom5 cdac_u32
xbit4 VTOP bottom4 cdac_u16
xbit3 VTOP bottom3 cdac_u8
xbit2 VTOP bottom2 cdac_u4
xbit1 VTOP bottom1 cdac_u2
xbit0 VTOP bottom0 sky130_fd_pr__cap_mim_m3_1 W=1.25 L=1.25
xdummy VTOP VCM sky130_fd_pr__cap_mim_m3_1 W=1.25 L=1.25

* SWITCHES
* Each switch is sized for (R + 50 Ohm) x C of its bit below 0.37 ns at ss_cold, where the
* unit is 4.98 fF (cap high) plus the 5% bottom-plate load: the VREFP PMOS at 6.4 kOhm um,
* the VREFN NMOS at 1.4 kOhm um and the VCM lvt pair at 24 kOhm um of PMOS width.
* 1.33 pF, 228 Ohm
xswitch8 bottom8 H8 L8 VREFP VCM VREFN VDD VSS cdac_switch wp=28 wn=6 wcp=106 wcn=26 wdp=2.33 wdn=1 wnor=3.31 wdc=6.62
* 0.66 pF, 505 Ohm
xswitch7 bottom7 H7 L7 VREFP VCM VREFN VDD VSS cdac_switch wp=13 wn=2.8 wcp=48 wcn=12 wdp=1.08 wdn=0.47 wnor=1.5 wdc=3
* 0.33 pF, 1.06 kOhm
xswitch6 bottom6 H6 L6 VREFP VCM VREFN VDD VSS cdac_switch wp=6 wn=1.3 wcp=23 wcn=6 wdp=0.5 wdn=0.42 wnor=0.72 wdc=1.44
* 166 fF, 2.2 kOhm
xswitch5 bottom5 H5 L5 VREFP VCM VREFN VDD VSS cdac_switch wp=3 wn=0.65 wcp=11 wcn=2.8 wdp=0.42 wdn=0.42 wnor=0.42 wdc=0.69
* 83 fF, 4.4 kOhm
xswitch4 bottom4 H4 L4 VREFP VCM VREFN VDD VSS cdac_switch wp=1.5 wn=0.42 wcp=5.5 wcn=1.4 wdp=0.42 wdn=0.42 wnor=0.42 wdc=0.42
* 41 fF, 8.8 kOhm
xswitch3 bottom3 H3 L3 VREFP VCM VREFN VDD VSS cdac_switch wp=0.75 wn=0.42 wcp=2.7 wcn=0.7 wdp=0.42 wdn=0.42 wnor=0.42 wdc=0.42
* 21 fF, minimum except VCM
xswitch2 bottom2 H2 L2 VREFP VCM VREFN VDD VSS cdac_switch wp=0.42 wn=0.42 wcp=1.4 wcn=0.42 wdp=0.42 wdn=0.42 wnor=0.42 wdc=0.42
* 10 fF, minimum except VCM
xswitch1 bottom1 H1 L1 VREFP VCM VREFN VDD VSS cdac_switch wp=0.42 wn=0.42 wcp=0.7 wcn=0.42 wdp=0.42 wdn=0.42 wnor=0.42 wdc=0.42
* 5 fF, minimum
xswitch0 bottom0 H0 L0 VREFP VCM VREFN VDD VSS cdac_switch wp=0.42 wn=0.42 wcp=0.42 wcn=0.42 wdp=0.42 wdn=0.42 wnor=0.42 wdc=0.42

* WIRE LOADS
cwire VTOP VSS 30f
cbottom8 bottom8 VSS 50.2f
cbottom7 bottom7 VSS 25.1f
cbottom6 bottom6 VSS 12.5f
cbottom5 bottom5 VSS 6.27f
cbottom4 bottom4 VSS 3.14f
cbottom3 bottom3 VSS 1.57f
cbottom2 bottom2 VSS 0.78f
cbottom1 bottom1 VSS 0.39f
cbottom0 bottom0 VSS 0.2f
.ends cdac
