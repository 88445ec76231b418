.subckt clkbuf CLK LATCH_EN CLKL LCLK VDD VSS

* INPUT BUFFER
* Minimum input gate, so the 1 kOhm source adds only a few ps
xinput clk_b CLK VDD VSS clkbuf_inv_small
xclock clk_i clk_b VDD VSS clkbuf_inv_small

* LOGIC CLOCK
xlogic CLKL clk_i VDD VSS clkbuf_inv_drive

* LATCH CLOCK
* Two long-channel inverters hold the latch edge back (1.3 ns at ss_cold), so the
* preamplifier has settled from a full-scale decision before the next one. The DAC
* steps 2.9 tclkq after the falling edge, which left it only 2.4 ns at ss_cold.
xgate lclk_b clk_i LATCH_EN VDD VSS clkbuf_nand
xdelay1 lclk_late_b lclk_b VDD VSS clkbuf_inv_slow
xdelay2 lclk_late lclk_late_b VDD VSS clkbuf_inv_slow
xlatch LCLK lclk_late VDD VSS clkbuf_inv_drive
.ends clkbuf

.subckt clkbuf_inv_slow Y A VDD VSS
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends clkbuf_inv_slow

.subckt clkbuf_inv_small Y A VDD VSS
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends clkbuf_inv_small

* Drives the StrongARM tail and reset gates, or the logic clock tree
.subckt clkbuf_inv_drive Y A VDD VSS
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends clkbuf_inv_drive

.subckt clkbuf_nand Y A B VDD VSS
xna Y A mid VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb mid B VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpa Y A VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb Y B VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends clkbuf_nand
