* bias reference with start-up and hold
.subckt bias PD HOLD IBDET IBSLC IBINT IBDSC VDD VSS

* beta multiplier core, 5 nA and 20 nA branches
* weak inversion, so the resistor sees UT*ln(32/4)
XMN1 VN VN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; reference of the size ratio, weak inversion
XMN2A VP VN VR VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; four give 32 times MN1, small gate area keeps VN fast
XMN2B VP VN VR VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one of four
XMN2C VP VN VR VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one of four
XMN2D VP VN VR VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one of four

* 3.7 Mohm in ten segments
XR1 VR R1 VSS sky130_fd_pr__res_high_po w=0.35 l=365 ; narrowest width for the most ohms per area
XR2 R1 R2 VSS sky130_fd_pr__res_high_po w=0.35 l=365 ; segment of the core resistor
XR3 R2 R3 VSS sky130_fd_pr__res_high_po w=0.35 l=365 ; segment of the core resistor
XR4 R3 R4 VSS sky130_fd_pr__res_high_po w=0.35 l=365 ; segment of the core resistor
XR5 R4 R5 VSS sky130_fd_pr__res_high_po w=0.35 l=365 ; segment of the core resistor
XR6 R5 R6 VSS sky130_fd_pr__res_high_po w=0.35 l=365 ; segment of the core resistor
XR7 R6 R7 VSS sky130_fd_pr__res_high_po w=0.35 l=365 ; segment of the core resistor
XR8 R7 R8 VSS sky130_fd_pr__res_high_po w=0.35 l=365 ; segment of the core resistor
XR9 R8 R9 VSS sky130_fd_pr__res_high_po w=0.35 l=365 ; segment of the core resistor
XR10 R9 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=365 ; segment of the core resistor

* PMOS mirror, every device the same W=1 L=20 unit
* the diode is two units, so VP settles twice as fast
XMP1 VN VP VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; half unit, 5 nA feeds the diode side
XMP2 VP VP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit of the diode
XMP3 VP VP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit of the diode

* one output a block
XMODET IBDET VP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit, one segment keeps VP fast enough to start in 10 us
XMOSLC IBSLC VP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit, one segment keeps VP fast enough to start in 10 us
XMOINT IBINT VP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit, one segment keeps VP fast enough to start in 10 us
XMODSC IBDSC VP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit, one segment keeps VP fast enough to start in 10 us

* start-up kick pulls VP down until the core runs
* KICKGATE is precharged in power-down and rises with VDD at power-up, then VN empties it
XMKP KICKGATE PDB VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.55 L=0.5 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 ; precharge switch
XCK KICKGATE VDD sky130_fd_pr__cap_mim_m3_1 w=8 l=8 ; holds KICKGATE at VDD through the supply ramp
XMKD KICKGATE VN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; sets the kick to a few microseconds, so the mirror gates in the blocks charge too
XMKN KICKX KICKGATE VP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pulls VP low to open every output
XMKE KICKX PDB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; no kick path in power-down

* ready delay on SETTLE with a snap-action trigger
XMRS RS2 VP VDD VDD sky130_fd_pr__pfet_01v8 W=0.55 L=20 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 ; small copy charges SETTLE, the 0.42 um bin is broken at ss
XMRSG SETTLE KICKGATE RS2 VDD sky130_fd_pr__pfet_01v8_hvt W=0.55 L=0.5 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 ; starts the delay when the kick ends
XCR SETTLE VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8 ; sets the ready delay
XMRR SETTLE PD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; empties SETTLE, stronger than the feedback
XMSP WAIT SETTLE VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, so the trigger point sits low
XMSN WAIT SETTLE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic length
XMFB SETTLE WAIT VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; positive feedback snaps SETTLE high

* second ready delay, started when WAIT falls
* The first delay trips while VP is still recovering from the kick. This one keeps HOLD high
* until the lines are near their final current and the blocks' start-up sinks have pulled
* their mirror gates down.
XMRT RT VP VDD VDD sky130_fd_pr__pfet_01v8 W=0.55 L=20 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 ; same copy as the first delay
XMRTG READY WAIT RT VDD sky130_fd_pr__pfet_01v8_hvt W=0.55 L=0.5 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 ; logic length
XCT READY VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8 ; about 2.5 us after WAIT at tt
XMRE READY PD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; empties READY, stronger than the feedback
XMTP LATE READY VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, so the trigger point sits low
XMTN LATE READY VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic length
XMTF READY LATE VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; positive feedback snaps READY high

* power-down pulls
XMPDI PDB PD VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.55 L=0.5 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 ; logic length
XMPDN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic length
XMOFFN VN PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds the core off
XMOFFP VP PDB VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.55 L=0.5 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 ; turns every PMOS output off
XMLDET IBDET PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; line to VSS
XMLSLC IBSLC PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; line to VSS
XMLINT IBINT PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; line to VSS
XMLDSC IBDSC PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; line to VSS

* HOLD is PD or LATE
XMH1 H1 PD VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; series pair of the NOR
XMH2 HOLDB LATE H1 VDD sky130_fd_pr__pfet_01v8_hvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; series pair of the NOR
XMH3 HOLDB PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic length
XMH4 HOLDB LATE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic length
XMH5 HOLD HOLDB VDD VDD sky130_fd_pr__pfet_01v8_hvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the HOLD net across the chip
XMH6 HOLD HOLDB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the HOLD net across the chip

* wire load estimates
Cw_vn VN VSS 2f
Cw_vp VP VSS 3f
Cw_vr VR VSS 2f
Cw_kickgate KICKGATE VSS 1f
Cw_kickx KICKX VSS 1f
Cw_settle SETTLE VSS 1f
Cw_wait WAIT VSS 1f
Cw_pdb PDB VSS 2f
Cw_holdb HOLDB VSS 1f
Cw_hold HOLD VSS 5f
Cw_ibdet IBDET VSS 5f
Cw_ibslc IBSLC VSS 5f
Cw_ibint IBINT VSS 5f
Cw_ibdsc IBDSC VSS 5f
Cw_h1 H1 VSS 1f
Cw_pd PD VSS 1f
Cw_r1 R1 VSS 1f
Cw_r2 R2 VSS 1f
Cw_r3 R3 VSS 1f
Cw_r4 R4 VSS 1f
Cw_r5 R5 VSS 1f
Cw_r6 R6 VSS 1f
Cw_r7 R7 VSS 1f
Cw_r8 R8 VSS 1f
Cw_r9 R9 VSS 1f
Cw_rs2 RS2 VSS 1f
Cw_rt RT VSS 1f
Cw_ready READY VSS 1f
Cw_late LATE VSS 1f

.ends bias
