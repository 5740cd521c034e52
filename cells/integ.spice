* pulse-width ramp integrator
.subckt integ CLK RAMP IB HOLD VDD VSS

* bias line termination, 2.5 nA a unit
XMND1 IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched unit, long for mirror accuracy
XMND2 IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched unit
XMND3 IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched unit
XMND4 IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched unit
XMNO MIRROR IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one unit, a quarter of the line

* ramp source, twice the mirror branch
XMPD MIRROR MIRROR VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched unit, long for mirror accuracy
XMPO1 OUTER MIRROR VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched unit
XMPO2 OUTER MIRROR VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched unit

* cascode with its gate on VSS
* keeps the reset step on RAMP off the mirror gate
XMPC RAMP VSS OUTER VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; wide and short, so OUTER sits about 0.9 V down

* ramp capacitor, one plate
XCI RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15 ; one plate, so its edge is a small share of the area

* clamp near 1 V
* an idle RAMP would otherwise reach VDD, and the mirror would start the next ramp from a different state
XMCL1 RAMP RAMP CLAMP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; two diodes leak picoamps at the threshold level
XMCL2 CLAMP CLAMP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; second diode of the clamp

* reset on each CLK rise, and while HOLD is high
XMRS RAMP RESET VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; empties C_i well inside the pulse
XMRH RAMP HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; parks RAMP low
XMHI1 HOLDB HOLD VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.55 L=0.5 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 ; logic length
XMHI2 HOLDB HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic length

* pull MIRROR to VDD for a moment when HOLD rises
* The pull-up ends once HOLDLATE is high, so it never fights the start-up sink below, and it
* stays off during a supply ramp, when the bias kick must pull the mirror gate down.
* In power-down IB sits at VSS, and MIRROR stays near VDD on its own.
XMHP PARK HOLDB VDD VDD sky130_fd_pr__pfet_01v8_hvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same pull-up as in the discriminator
XMHX MIRROR HOLDLATE PARK VDD sky130_fd_pr__pfet_01v8_hvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series switch, same strength
XMLP HOLDLATE HOLDB VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.55 L=8 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 ; weak, about 0.3 us into XCL at tt
XMLN HOLDLATE HOLDB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic length
XCL HOLDLATE VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; sets the pull-up pulse, on VDD so HOLDLATE follows the supply ramp

* start-up sink while HOLD is high
* Seven more branch currents drag MIRROR below its operating point, in step with the
* discriminator's SOURCE, so both settle from above after HOLD falls.
XMKN KICK IB VSS VSS sky130_fd_pr__nfet_01v8 W=3.5 L=5 ad=1.015 as=1.015 pd=7.58 ps=7.58 ; W/L seven times the output unit, matching not needed
XMKS MIRROR HOLD KICK VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic length

* one-shot from CLK
* the pulse starts three gates after CLK, so the discriminator has sampled first
XMA1P CLKB1 CLK VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.55 L=0.5 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 ; logic length
XMA1N CLKB1 CLK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic length
XMA2P CLK2 CLKB1 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.55 L=0.5 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 ; logic length
XMA2N CLK2 CLKB1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic length
XMA3P CLKB3 CLK2 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.55 L=0.5 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 ; logic length
XMA3N CLKB3 CLK2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic length

* delay stage, a weak inverter into a MIM load
XMD1P DELAYB CLK2 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, sets the pulse width
XMD1N DELAYB CLK2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, sets the pulse width
XCD DELAYB VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; delay load
XMD2P DELAYED DELAYB VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.55 L=0.5 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 ; logic length
XMD2N DELAYED DELAYB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic length

* RESET is NOR of CLKB3 and DELAYED
XMR1 R1 CLKB3 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; series pair of the NOR
XMR2 RESET DELAYED R1 VDD sky130_fd_pr__pfet_01v8_hvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; series pair of the NOR
XMR3 RESET CLKB3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic length
XMR4 RESET DELAYED VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic length

* wire load estimates
Cw_ib IB VSS 5f
Cw_mirror MIRROR VSS 2f
Cw_ramp RAMP VSS 3f
Cw_outer OUTER VSS 1f
Cw_clamp CLAMP VSS 1f
Cw_reset RESET VSS 2f
Cw_holdb HOLDB VSS 1f
Cw_park PARK VSS 1f
Cw_holdlate HOLDLATE VSS 1f
Cw_kick KICK VSS 1f
Cw_clkb1 CLKB1 VSS 1f
Cw_clk2 CLK2 VSS 1f
Cw_clkb3 CLKB3 VSS 1f
Cw_delayb DELAYB VSS 1f
Cw_delayed DELAYED VSS 1f
Cw_r1 R1 VSS 1f
Cw_clk CLK VSS 1f
Cw_hold HOLD VSS 1f

.ends integ
