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

* Discharge REF in hold
XMD OUT HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; empties C_avg within 0.1 us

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
.ends avg
