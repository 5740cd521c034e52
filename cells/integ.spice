* pulse-width ramp integrator
.subckt integ CLK RAMP ITH IB HOLD VDD VSS

* bias line termination, 2 nA a unit
* Units of 8 um2 keep IB near 0.7 pF with 28 of them, so the line settles while HOLD is high.
XMNB1 IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; five units take the 10 nA line
XMNB2 IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matched unit
XMNB3 IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matched unit
XMNB4 IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matched unit
XMNB5 IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matched unit
XMND FEED IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one unit into the array diode
XMNF1 BOOSTSINK IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one unit per threshold unit, so the boost keeps the current density
XMNF2 BOOSTSINK IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; boost sink unit
XMNF3 BOOSTSINK IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; boost sink unit
XMNF4 BOOSTSINK IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; boost sink unit
XMNF5 BOOSTSINK IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; boost sink unit
XMNF6 BOOSTSINK IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; boost sink unit
XMNF7 BOOSTSINK IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; boost sink unit
XMNF8 BOOSTSINK IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; boost sink unit
XMNF9 BOOSTSINK IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; boost sink unit
XMNF10 BOOSTSINK IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; boost sink unit
XMNF11 BOOSTSINK IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; boost sink unit
XMNF12 BOOSTSINK IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; boost sink unit
XMNF13 BOOSTSINK IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; boost sink unit
XMNF14 BOOSTSINK IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; boost sink unit
XMNF15 BOOSTSINK IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; boost sink unit
XMNF16 BOOSTSINK IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; boost sink unit
XMNF17 BOOSTSINK IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; boost sink unit
XMNF18 BOOSTSINK IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; boost sink unit
XMNF19 BOOSTSINK IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; boost sink unit
XMNF20 BOOSTSINK IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; boost sink unit
XMNF21 BOOSTSINK IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; boost sink unit
XMNT TIMER IB VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; long, so the timer current does not grow with its drain voltage at ff_hot; wide for the wiring on TIMER_NODE

* diode of the mirror array, off while HOLD is high
XMDS GATE HOLDB FEED VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; opens the diode branch in hold
XMD GATE GATE VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=20 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; one array unit, so the unit current is exactly the copy's 2 nA

* ramp current I_r, three units of 2 nA
* Every unit is W = 2.5 um, L = 20 um: 50 um2 gives 1.2% sigma a unit, so I_t/I_r has 0.8%.
XMR1 OUTER GATE VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=20 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; array unit
XMR2 OUTER GATE VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=20 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; array unit
XMR3 OUTER GATE VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=20 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; array unit

* threshold current I_t, twenty-one units
XMT1 TDRAIN GATE VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=20 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; array unit
XMT2 TDRAIN GATE VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=20 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; array unit
XMT3 TDRAIN GATE VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=20 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; array unit
XMT4 TDRAIN GATE VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=20 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; array unit
XMT5 TDRAIN GATE VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=20 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; array unit
XMT6 TDRAIN GATE VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=20 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; array unit
XMT7 TDRAIN GATE VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=20 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; array unit
XMT8 TDRAIN GATE VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=20 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; array unit
XMT9 TDRAIN GATE VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=20 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; array unit
XMT10 TDRAIN GATE VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=20 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; array unit
XMT11 TDRAIN GATE VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=20 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; array unit
XMT12 TDRAIN GATE VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=20 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; array unit
XMT13 TDRAIN GATE VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=20 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; array unit
XMT14 TDRAIN GATE VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=20 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; array unit
XMT15 TDRAIN GATE VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=20 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; array unit
XMT16 TDRAIN GATE VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=20 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; array unit
XMT17 TDRAIN GATE VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=20 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; array unit
XMT18 TDRAIN GATE VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=20 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; array unit
XMT19 TDRAIN GATE VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=20 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; array unit
XMT20 TDRAIN GATE VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=20 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; array unit
XMT21 TDRAIN GATE VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=20 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; array unit

* I_t out to the discriminator, or back onto GATE during the boost
XMTO ITH BOOSTB TDRAIN VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; series switch, the drain stays under 0.4 V
XMTB GATE BOOSTB TDRAIN VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; standard Vt, since a low-Vt switch leaks 37 nA from GATE into R_th in power-down at ff_hot
XMTN GATE BOOST TDRAIN VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; GATE sits only 0.4 V above VSS at ss_cold, where the PMOS is off
XMBS BOOSTSINK BOOST GATE VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; boost sink switch

* cascode with its gate on VSS
* keeps the reset step on RAMP off the array gate
XMPC RAMP VSS OUTER VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; wide and short, so OUTER sits about 0.9 V down

* ramp capacitor, one plate
XCI RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; smallest plate allowed, for the steepest ramp and the highest V_th

* clamp near 0.5 V
* An idle RAMP would otherwise reach VDD. A low clamp also keeps the reset step small, since
* the step reaches R_th through the comparator pair.
XMCL RAMP RAMP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; leaks picoamps at the threshold level

* reset on each CLK rise, and while HOLD is high
XMRS RAMP RESET VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; empties C_i well inside the pulse
XMRH RAMP HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; parks RAMP low
XMHI1 HOLDB HOLD VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.55 L=0.5 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 ; logic length
XMHI2 HOLDB HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic length

* array off while HOLD is high
XMHP GATE HOLDB VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; no contention, the diode branch is open

* kick GATE to VSS for a moment after HOLD falls
* The array gate holds about 4 pF, which the 2 nA diode would take milliseconds to bring
* down from VDD. After the kick the boosted diodes pull it back up, so the currents settle from above.
XMKDP HOLDSLOW HOLDB VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.55 L=0.5 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 ; logic length
XMKDN HOLDSLOW HOLDB VSS VSS sky130_fd_pr__nfet_01v8 W=0.55 L=16 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 ; long, sets the kick width, the 0.42 um bin fails to converge at ss
XCKD HOLDSLOW VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; kick width load
XMKIP HOLDSLOWB HOLDSLOW VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.55 L=0.5 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 ; logic length
XMKIN HOLDSLOWB HOLDSLOW VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic length
XMKN1 K1 HOLD VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; series pair of the NOR
XMKN2 KICK HOLDSLOWB K1 VDD sky130_fd_pr__pfet_01v8_hvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; series pair of the NOR
XMKN3 KICK HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic length
XMKN4 KICK HOLDSLOWB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic length
XMKS GATE KICK VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; empties GATE within the kick, against the boosted diodes

* boost timer, about 5 us after HOLD falls
* No positive feedback here: the BOOST edge coupled into TIMEDOUT and tripped it at once.
* While BOOST is high the threshold units are diodes on their own 42 nA, so GATE settles
* about twenty times faster at the same current density.
XMTP TIMER_NODE HOLDB VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.55 L=0.5 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 ; precharge in hold
XMTS TIMER_NODE HOLDB TIMER VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; the copy stops by itself once TIMER_NODE is empty
XCT TIMER_NODE VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; sets the boost time with the 2 nA copy
XMTIP TIMEDOUT TIMER_NODE VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.55 L=0.5 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 ; logic length
XMTIN TIMEDOUT TIMER_NODE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic length
XMBO1 B1 HOLD VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; series pair of the NOR
XMBO2 BOOST TIMEDOUT B1 VDD sky130_fd_pr__pfet_01v8_hvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; series pair of the NOR
XMBO3 BOOST HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic length
XMBO4 BOOST TIMEDOUT VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic length
XMBIP BOOSTB BOOST VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.55 L=0.5 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 ; logic length
XMBIN BOOSTB BOOST VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic length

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

.ends integ
