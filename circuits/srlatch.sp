.subckt srlatch SB RB Q QB VDD VSS

* INPUT BUFFERS
* The NAND inputs load their drivers differently in each held state, which gave the
* StrongARM tens of mV of offset toward its last decision. Two small inverters a side
* give the StrongARM a load that does not depend on the held state.
xset_in set_b1 SB VDD VSS srlatch_inv
xset_buf set_b2 set_b1 VDD VSS srlatch_inv
xreset_in reset_b1 RB VDD VSS srlatch_inv
xreset_buf reset_b2 reset_b1 VDD VSS srlatch_inv

* CROSS-COUPLED NAND PAIR
xset Q set_b2 QB VDD VSS srlatch_nand
xreset QB reset_b2 Q VDD VSS srlatch_nand
.ends srlatch

.subckt srlatch_inv Y A VDD VSS
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends srlatch_inv

.subckt srlatch_nand Y A B VDD VSS
xna Y A mid VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb mid B VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpa Y A VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb Y B VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends srlatch_nand
