* short and long symbol discriminator
.subckt discrim RAMP CLK DATA TRIM0 TRIM1 TRIM2 IB HOLD VDD VSS

* bias line termination, 5 nA a unit
XMND1 IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched unit, long for mirror accuracy
XMND2 IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched unit
XMNO1 SOURCE IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched unit, 10 nA into the PMOS diode
XMNO2 SOURCE IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched unit

* PMOS diode, 5 nA a unit
XMPD1 SOURCE SOURCE VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched unit
XMPD2 SOURCE SOURCE VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched unit

* threshold current I_t, eight units
XMPT1 THRESHOLD SOURCE VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched unit
XMPT2 THRESHOLD SOURCE VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched unit
XMPT3 THRESHOLD SOURCE VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched unit
XMPT4 THRESHOLD SOURCE VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched unit
XMPT5 THRESHOLD SOURCE VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched unit
XMPT6 THRESHOLD SOURCE VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched unit
XMPT7 THRESHOLD SOURCE VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched unit
XMPT8 THRESHOLD SOURCE VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched unit

* R_th, base and binary trim segments
* a high bit opens its switch and adds its segment
XRB1 THRESHOLD RB1 VSS sky130_fd_pr__res_high_po w=0.35 l=150 ; narrowest width for the most ohms per area
XRB2 RB1 RB2 VSS sky130_fd_pr__res_high_po w=0.35 l=150 ; base segment
XRB3 RB2 RB3 VSS sky130_fd_pr__res_high_po w=0.35 l=150 ; base segment
XRB4 RB3 RB4 VSS sky130_fd_pr__res_high_po w=0.35 l=150 ; base segment
XRB5 RB4 RB5 VSS sky130_fd_pr__res_high_po w=0.35 l=150 ; base segment
XRB6 RB5 RB6 VSS sky130_fd_pr__res_high_po w=0.35 l=150 ; base segment
XRB7 RB6 RB7 VSS sky130_fd_pr__res_high_po w=0.35 l=150 ; base segment
XRB8 RB7 RB8 VSS sky130_fd_pr__res_high_po w=0.35 l=150 ; base segment
XRB9 RB8 RB9 VSS sky130_fd_pr__res_high_po w=0.35 l=150 ; base segment
XRB10 RB9 T2 VSS sky130_fd_pr__res_high_po w=0.35 l=150 ; base segment
XRT2 T2 T1 VSS sky130_fd_pr__res_high_po w=0.35 l=260 ; four trim steps
XRT1 T1 T0 VSS sky130_fd_pr__res_high_po w=0.35 l=130 ; two trim steps
XRT0 T0 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=65 ; one trim step
XMS2 T2 TRIMB2 T1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; on-resistance well under one step
XMS1 T1 TRIMB1 T0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; on-resistance well under one step
XMS0 T0 TRIMB0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; on-resistance well under one step
XMI2P TRIMB2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.55 L=0.5 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 ; logic length
XMI2N TRIMB2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic length
XMI1P TRIMB1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.55 L=0.5 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 ; logic length
XMI1N TRIMB1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic length
XMI0P TRIMB0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.55 L=0.5 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 ; logic length
XMI0N TRIMB0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic length

* comparator input pair, 20 nA tail
XMTA TAIL SOURCE VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched unit
XMTB TAIL SOURCE VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched unit
XMTC TAIL SOURCE VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched unit
XMTD TAIL SOURCE VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched unit
XM1 LEFT THRESHOLD TAIL VDD sky130_fd_pr__pfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; offset against gate load, which adds to C_i
XM2 RIGHT RAMP TAIL VDD sky130_fd_pr__pfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; offset against gate load, which adds to C_i

* diode loads
* no cross-coupling here, because a latched load sits deep in one state and its delay then depends on history
XM3 LEFT LEFT VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; diode load, area for offset
XM4 RIGHT RIGHT VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; diode load, area for offset

* second stage, each branch mirrored into one output node
XM5 FOLD LEFT VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copies the left diode
XM6 DECIDE RIGHT VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copies the right diode
XM7 FOLD FOLD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; PMOS diode of the fold
XM8 DECIDE FOLD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mirrors the left diode onto DECIDE

* snap-action output, its own output coupled back onto DECIDE
XMO1P FLIP DECIDE VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.55 L=0.5 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 ; logic length
XMO1N FLIP DECIDE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic length
XMO2P comparator_output FLIP VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.55 L=0.5 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 ; logic length
XMO2N comparator_output FLIP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic length
XCFB comparator_output DECIDE sky130_fd_pr__cap_mim_m3_1 w=1 l=1 ; positive feedback, snaps DECIDE past the gate threshold

* hold state, outputs parked and nothing floating
XMHI1 HOLDB HOLD VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.55 L=0.5 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 ; logic length
XMHI2 HOLDB HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic length
XMHF FOLD HOLDB VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.55 L=0.5 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 ; turns the fold off
XMHD DECIDE HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; parks DECIDE low

* pull SOURCE to VDD for a moment when HOLD rises
* The pull-up ends once HOLDLATE is high, so it never fights the start-up sink below, and it
* stays off during a supply ramp, when the bias kick must pull the mirror gate down.
* In power-down IB sits at VSS, and SOURCE stays near VDD on its own.
XMHS PARK HOLDB VDD VDD sky130_fd_pr__pfet_01v8_hvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lifts about 1 pC of gate charge well inside the pulse
XMHX SOURCE HOLDLATE PARK VDD sky130_fd_pr__pfet_01v8_hvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series switch, same strength
XMLP HOLDLATE HOLDB VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.55 L=8 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 ; weak, about 0.3 us into XCL at tt
XMLN HOLDLATE HOLDB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic length
XCL HOLDLATE VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; sets the pull-up pulse, on VDD so HOLDLATE follows the supply ramp

* start-up sink while HOLD is high
* Seven more diode currents drag SOURCE below its operating point during the bias kick and
* ready delay. It then settles from above after HOLD falls, at about the pace of the
* integrator mirror, so I_t/I_r is close to its final value from the first ramps.
XMKN KICK IB VSS VSS sky130_fd_pr__nfet_01v8 W=7 L=5 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; W/L seven times the two diode units, matching not needed
XMKS SOURCE HOLD KICK VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic length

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

* wire load estimates
Cw_ib IB VSS 5f
Cw_source SOURCE VSS 3f
Cw_threshold THRESHOLD VSS 3f
Cw_tail TAIL VSS 2f
Cw_left LEFT VSS 2f
Cw_right RIGHT VSS 2f
Cw_fold FOLD VSS 1f
Cw_decide DECIDE VSS 1f
Cw_flip FLIP VSS 1f
Cw_comparator_output comparator_output VSS 2f
Cw_holdb HOLDB VSS 2f
Cw_park PARK VSS 1f
Cw_holdlate HOLDLATE VSS 1f
Cw_kick KICK VSS 1f
Cw_clkb CLKB VSS 2f
Cw_clki CLKI VSS 2f
Cw_master MASTER VSS 1f
Cw_masterb MASTERB VSS 1f
Cw_masterf MASTERF VSS 1f
Cw_slave SLAVE VSS 1f
Cw_stored STORED VSS 1f
Cw_slavef SLAVEF VSS 1f
Cw_datab DATAB VSS 1f
Cw_data DATA VSS 5f
Cw_trimb0 TRIMB0 VSS 1f
Cw_trimb1 TRIMB1 VSS 1f
Cw_trimb2 TRIMB2 VSS 1f
Cw_clk CLK VSS 1f
Cw_hold HOLD VSS 1f
Cw_ramp RAMP VSS 1f
Cw_rb1 RB1 VSS 1f
Cw_rb2 RB2 VSS 1f
Cw_rb3 RB3 VSS 1f
Cw_rb4 RB4 VSS 1f
Cw_rb5 RB5 VSS 1f
Cw_rb6 RB6 VSS 1f
Cw_rb7 RB7 VSS 1f
Cw_rb8 RB8 VSS 1f
Cw_rb9 RB9 VSS 1f
Cw_sn1 SN1 VSS 1f
Cw_t0 T0 VSS 1f
Cw_t1 T1 VSS 1f
Cw_t2 T2 VSS 1f
Cw_trim0 TRIM0 VSS 1f
Cw_trim1 TRIM1 VSS 1f
Cw_trim2 TRIM2 VSS 1f

.ends discrim
