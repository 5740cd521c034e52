* Envelope detector
.subckt envdet RF ENV IB PD VDD VSS

* Couple the pad into the doubler
XCC RF A sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; about 1 pF, so the 20 MHz pump droop stays a few mV

* Clamp the low side of A
* D1 has its gate on the IB replica instead of its drain, which cancels most of its drop.
* The price is a reverse current while A is high, about half of the sink, set by its width.
XD1 VSS BIASD A VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; four replica units
XRB IB BIASD VSS sky130_fd_pr__res_high_po w=0.35 l=500 ; with CB keeps D1's RF coupling off the IB line
XCB BIASD VSS sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 ; 100 fF, settles in 50 ns through RB

* Rectify the high side of A into ENV
* The gate of D2 rides on A through CG, which 40 nA through the replica MG charges to about
* one threshold. D2 then conducts at the peaks of A with a small drain-source drop.
XD2 A G2 ENV VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice MG, more adds reverse current and ripple
XMG G2 G2 ENV VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; gate replica of D2
XCG A G2 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 ; 150 fF, ten times the gate load on G2

* Short CG in power-down
* Otherwise MG pins G2 near ENV while A swings, CG charges the wrong way, and ENV
* takes about 20 us to recover after power-down at strong fields. The detector runs on PD,
* not on HOLD, so ENV reaches the carrier's envelope while the bias lines settle and REF,
* which tracks ENVM in hold, starts from it.
XMGS A PD G2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum switch

* Terminate IB
XMR IB IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; replica of D1 and sink unit

* Sink eight units from ENV
XMS1 ENV IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sink unit
XMS2 ENV IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sink unit
XMS3 ENV IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sink unit
XMS4 ENV IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sink unit
XMS5 ENV IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sink unit
XMS6 ENV IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sink unit
XMS7 ENV IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sink unit
XMS8 ENV IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sink unit

* Feed the D2 gate from VDD
* PB also conducts back into VDD once G2 rises above it. This clamps ENV about a threshold
* under VDD at strong fields, at every corner, and draws nothing at weak fields.
XPH CTOP PD VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; opens the PMOS side in power-down, L=0.5 lands on a model bin that fails its checks at ss
XPR PG PG CTOP VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; reference unit
XMR2 PG IB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; 5.5 nA, about half the IB unit, to save supply current
XMPG PG PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds PG low in power-down
XPB1 G2 PG CTOP VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 5.5 nA into the D2 gate
XPB2 G2 PG CTOP VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 5.5 nA into the D2 gate
XPB3 G2 PG CTOP VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 5.5 nA into the D2 gate
XPB4 G2 PG CTOP VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 5.5 nA into the D2 gate
XPB5 G2 PG CTOP VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 5.5 nA into the D2 gate
XPB6 G2 PG CTOP VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 5.5 nA into the D2 gate
XPB7 G2 PG CTOP VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 5.5 nA into the D2 gate

* Hold the envelope
* After a run of short symbols REF sits tens of millivolts under the carrier-on envelope, so
* a gap must pull ENV that far and the slicer's built-in offset further before CLK can rise,
* and the capacitance on ENV sets how fast it gets there. XCH is the smallest that keeps the
* 20 MHz envelope of the benches close to the 869 MHz one. The ripple that 20 MHz leaves on
* ENV is averaged out by the slicer and R_avg C_avg, and at 869 MHz it is about 1 mV.
XCH ENV VSS sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4 ; 40 fF, 30 fF put the detector bench 10.5% off at ff_hot

* Wire loads
CWA A VSS 2f
CWG2 G2 VSS 1f
CWENV ENV VSS 3f
CWIB IB VSS 2f
CWBIASD BIASD VSS 2f
CWCTOP CTOP VSS 1f
CWPG PG VSS 1f
.ends envdet
