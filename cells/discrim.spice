* short and long symbol discriminator
.subckt discrim RAMP CLK DATA TRIM0 TRIM1 TRIM2 ITH IB HOLD VDD VSS

* bias line termination, 5 nA a unit
XMND1 IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched unit, long for mirror accuracy
XMND2 IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched unit
XMNO1 FEED IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched unit, 10 nA with its twin
XMNO2 FEED IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched unit
XMNS SOURCE HOLDB FEED VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; opens the diode branch in hold

* tail and gain-stage sources from one diode
* Narrow long units run in moderate inversion, where the tail matches to about 2% on little
* gate area, so SOURCE still comes down from VDD within a few microseconds. The comparator
* delay goes with the square root of the tail current.
XMPD SOURCE SOURCE VDD VDD sky130_fd_pr__pfet_01v8 W=0.55 L=20 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 ; diode unit
XMTA TAIL SOURCE VDD VDD sky130_fd_pr__pfet_01v8 W=0.55 L=20 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 ; tail unit
XMTB TAIL SOURCE VDD VDD sky130_fd_pr__pfet_01v8 W=0.55 L=20 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 ; tail unit
XMGS FLIP SOURCE VDD VDD sky130_fd_pr__pfet_01v8 W=0.55 L=11 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 ; 18 nA load of the gain stage, since FLIP's slew is most of the delay; one short device, so little channel charge kicks SOURCE when FLIP swings

* R_th, base and binary trim segments
* I_t from the integrator's array sets V_th = I_t R_th near 0.15 V; a high bit opens its switch and adds its segment
XRB1 ITH RB1 VSS sky130_fd_pr__res_high_po w=0.35 l=160 ; narrowest width for the most ohms per area
XRB2 RB1 RB2 VSS sky130_fd_pr__res_high_po w=0.35 l=160 ; base segment
XRB3 RB2 RB3 VSS sky130_fd_pr__res_high_po w=0.35 l=160 ; base segment
XRB4 RB3 RB4 VSS sky130_fd_pr__res_high_po w=0.35 l=160 ; base segment
XRB5 RB4 RB5 VSS sky130_fd_pr__res_high_po w=0.35 l=160 ; base segment
XRB6 RB5 RB6 VSS sky130_fd_pr__res_high_po w=0.35 l=160 ; base segment
XRB7 RB6 RB7 VSS sky130_fd_pr__res_high_po w=0.35 l=160 ; base segment
XRB8 RB7 RB8 VSS sky130_fd_pr__res_high_po w=0.35 l=160 ; base segment
XRB9 RB8 RB9 VSS sky130_fd_pr__res_high_po w=0.35 l=160 ; base segment
XRB10 RB9 RB10 VSS sky130_fd_pr__res_high_po w=0.35 l=160 ; base segment
XRB11 RB10 RB11 VSS sky130_fd_pr__res_high_po w=0.35 l=160 ; base segment
XRB12 RB11 RB12 VSS sky130_fd_pr__res_high_po w=0.35 l=160 ; base segment
XRB13 RB12 RB13 VSS sky130_fd_pr__res_high_po w=0.35 l=160 ; base segment
XRB14 RB13 RB14 VSS sky130_fd_pr__res_high_po w=0.35 l=160 ; base segment
XRB15 RB14 RB15 VSS sky130_fd_pr__res_high_po w=0.35 l=160 ; base segment
XRB16 RB15 RB16 VSS sky130_fd_pr__res_high_po w=0.35 l=160 ; base segment
XRB17 RB16 T2 VSS sky130_fd_pr__res_high_po w=0.35 l=160 ; base segment
XRT2A T2 T2M VSS sky130_fd_pr__res_high_po w=0.35 l=72 ; four trim steps with its twin
XRT2B T2M T1 VSS sky130_fd_pr__res_high_po w=0.35 l=72 ; second half of the four steps
XRT1 T1 T0 VSS sky130_fd_pr__res_high_po w=0.35 l=72 ; two trim steps
XRT0 T0 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=36 ; one trim step, about 1.3% of the decision time
XMS2 T2 TRIMB2 T1 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; on-resistance under a tenth of a step
XMS1 T1 TRIMB1 T0 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; on-resistance under a tenth of a step
XMS0 T0 TRIMB0 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; on-resistance under a tenth of a step
XMI2P TRIMB2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.55 L=0.5 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 ; logic length
XMI2N TRIMB2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic length
XMI1P TRIMB1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.55 L=0.5 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 ; logic length
XMI1N TRIMB1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic length
XMI0P TRIMB0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.55 L=0.5 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 ; logic length
XMI0N TRIMB0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic length

* comparator input pair, 20 nA tail
* Low Vt, because a long standard PMOS needs 0.9 V of source-gate drop and V_th is only about
* 0.2 V. The RAMP gate adds about 90 fF of gate-body capacitance to C_i. Bodies tied to TAIL
* avoided that, but TAIL then coupled the reset step back into RAMP and into R_th.
XM1 LEFT ITH TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 64 um2 for 1.2 mV sigma each
XM2 DECIDE RAMP TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 64 um2 for 1.2 mV sigma each

* mirror load, one high-impedance node
* No cross-coupling and no second mirror, because a latched load depends on history and a
* slow PMOS fold added microseconds of delay. LEFT carries nanoamperes until RAMP nears ITH
* and holds its level for tens of microseconds, so XMEQ joins it to DECIDE while CLK is high
* and every ramp starts from one state, whatever the symbols before it.
XM3 LEFT LEFT VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; diode, long and narrow, so 64 um2 of gate on LEFT gives 0.6 mV sigma
XM4 DECIDE LEFT VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror output
XM6 DECIDE DECIDE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; takes the excess, so DECIDE stays near 0.45 V and XM2 never enters triode
XMEQ LEFT CLKI DECIDE VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; equalizer, on as the master latch closes; 0.6 um, so its gate and drain columns clear each other in the comparator rows

* gain stage and output
* DECIDE only swings up to TAIL, so an NMOS stage with a current-source load restores the level
XM5 FLIP DECIDE VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 19 times XM6, so it trips once XM6 carries under 0.3 nA
XMO1P FLIPB FLIP VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.55 L=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 ; 1 um, to limit the crossbar current while FLIP rises slowly at the end of a short symbol at ff_hot
XMO1N FLIPB FLIP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 1 um, to limit the crossbar current
XMO2P comparator_output FLIPB VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.55 L=0.6 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 ; 0.6 um, so its gate and drain columns clear each other in the comparator rows
XMO2N comparator_output FLIPB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 0.6 um, so its gate and drain columns clear each other in the comparator rows

* hold state, outputs parked and nothing floating
XMHI1 HOLDB HOLD VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.55 L=0.5 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 ; logic length
XMHI2 HOLDB HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic length
XMHS SOURCE HOLDB VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.55 L=0.5 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 ; tail off, no contention with the open diode branch
XMHF FLIP HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; parks FLIP low, its load is off
XMHD DECIDE HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; parks DECIDE low

* kick SOURCE to VSS for a moment after HOLD falls
* On its own 10 nA diode branch SOURCE took about 20 us to come down from VDD at ss_cold, and
* the comparator missed the first decisions. After the kick the diode pulls it back up in a
* few microseconds, so the tail and load currents settle from above.
XMKDP HOLDSLOW HOLDB VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.55 L=0.5 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 ; logic length
XMKDN HOLDSLOW HOLDB VSS VSS sky130_fd_pr__nfet_01v8 W=0.55 L=16 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 ; long, sets the kick width, the 0.42 um bin fails to converge at ss
XCKD HOLDSLOW VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; kick width load
XMKIP HOLDSLOWB HOLDSLOW VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.55 L=0.5 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 ; logic length
XMKIN HOLDSLOWB HOLDSLOW VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic length
XMKN1 K1 HOLD VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; series pair of the NOR
XMKN2 KICK HOLDSLOWB K1 VDD sky130_fd_pr__pfet_01v8_hvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; series pair of the NOR
XMKN3 KICK HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic length
XMKN4 KICK HOLDSLOWB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic length
XMKS SOURCE KICK VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; empties SOURCE well inside the kick at every corner

* clock phases
XMC1P CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.55 L=0.5 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 ; logic length
XMC1N CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic length
XMC2P CLKI CLKB VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.55 L=0.5 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 ; logic length
XMC2N CLKI CLKB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic length

* master latch, open while CLK is low
XMG1N comparator_output CLKB MASTER VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; transmission gate
XMG1P comparator_output CLKI MASTER VDD sky130_fd_pr__pfet_01v8_hvt W=0.55 L=0.5 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 ; transmission gate
XMM1P MASTERB MASTER VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.55 L=0.5 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 ; logic length
XMM1N MASTERB MASTER VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic length
XMM2P MASTERF MASTERB VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.55 L=0.5 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 ; logic length
XMM2N MASTERF MASTERB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic length
XMG2N MASTERF CLKI MASTER VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; transmission gate
XMG2P MASTERF CLKB MASTER VDD sky130_fd_pr__pfet_01v8_hvt W=0.55 L=0.5 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 ; transmission gate

* slave latch, open while CLK is high, cleared by HOLD
XMG3N MASTERB CLKI SLAVE VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; transmission gate
XMG3P MASTERB CLKB SLAVE VDD sky130_fd_pr__pfet_01v8_hvt W=0.55 L=0.5 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 ; transmission gate
XMS1P SN1 SLAVE VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; series pair of the NOR
XMS2P STORED HOLD SN1 VDD sky130_fd_pr__pfet_01v8_hvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; series pair of the NOR
XMS1N STORED SLAVE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic length
XMS2N STORED HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic length
XMS3P SLAVEF STORED VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.55 L=0.5 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 ; logic length
XMS3N SLAVEF STORED VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic length
XMG4N SLAVEF CLKB SLAVE VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; transmission gate
XMG4P SLAVEF CLKI SLAVE VDD sky130_fd_pr__pfet_01v8_hvt W=0.55 L=0.5 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 ; transmission gate

* DATA buffer, short channels for edges under 1.5 ns into four inv_2
* high-Vt PMOS, because a standard one this wide leaks 70 nA at ff_hot with DATA low
XMB1P DATAB STORED VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; first stage, light load on STORED
XMB1N DATAB STORED VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; first stage
XMB2P DATA DATAB VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; drives about 25 fF well inside 1.5 ns
XMB2N DATA DATAB VSS VSS sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 ; drives about 25 fF well inside 1.5 ns

.ends discrim
