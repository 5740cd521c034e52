* Envelope averager
.subckt avg IN OUT HOLD VDD VSS

* Average through ten resistor segments
* Splitting R_avg keeps most of its substrate capacitance away from IN.
XR1 IN R1 VSS sky130_fd_pr__res_high_po w=0.35 l=642 ; 640 kohm segment
XR2 R1 R2 VSS sky130_fd_pr__res_high_po w=0.35 l=642 ; 640 kohm segment
XR3 R2 R3 VSS sky130_fd_pr__res_high_po w=0.35 l=642 ; 640 kohm segment
XR4 R3 R4 VSS sky130_fd_pr__res_high_po w=0.35 l=642 ; 640 kohm segment
XR5 R4 R5 VSS sky130_fd_pr__res_high_po w=0.35 l=642 ; 640 kohm segment
XR6 R5 R6 VSS sky130_fd_pr__res_high_po w=0.35 l=642 ; 640 kohm segment
XR7 R6 R7 VSS sky130_fd_pr__res_high_po w=0.35 l=642 ; 640 kohm segment
XR8 R7 R8 VSS sky130_fd_pr__res_high_po w=0.35 l=642 ; 640 kohm segment
XR9 R8 R9 VSS sky130_fd_pr__res_high_po w=0.35 l=642 ; 640 kohm segment
XR10 R9 OUT VSS sky130_fd_pr__res_high_po w=0.35 l=642 ; 640 kohm segment

* Hold the average
XCA OUT VSS sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8 ; 1.56 pF, 10 us with 6.4 Mohm

* Track the envelope in hold
* REF then starts from the envelope when HOLD falls instead of from 0 V, which saves about
* two time constants of R_avg C_avg at the slow corner. The detector runs from PD's release,
* so through the rest of hold ENV is the carrier's envelope on its final load, and REF starts
* there. In power-down D2 is a plain diode and REF follows its lower envelope.
XMI1 holdb HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum gate, low leakage
XMI2 holdb HOLD VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum gate, low leakage, L=0.6 because the L=0.5 bin fails its checks at ss
XMT1 IN HOLD OUT VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; low VT, conducts at the 0.18 V envelope of 0.3 V peak
XMT2 IN holdb OUT VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; low VT, conducts from mid-rail up

* Wire loads
CWIN IN VSS 2f
CWR1 R1 VSS 1f
CWR2 R2 VSS 1f
CWR3 R3 VSS 1f
CWR4 R4 VSS 1f
CWR5 R5 VSS 1f
CWR6 R6 VSS 1f
CWR7 R7 VSS 1f
CWR8 R8 VSS 1f
CWR9 R9 VSS 1f
CWOUT OUT VSS 2f
CWHOLDB holdb VSS 1f
.ends avg
