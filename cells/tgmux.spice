* Envelope and test pattern mux
.subckt tgmux A B SEL Y VDD VSS

* Invert the select
XMI1 SELB SEL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum gate, low leakage
XMI2 SELB SEL VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum gate, low leakage, L=0.5 lands on a model bin that fails its checks at ss

* Pass the envelope while SEL is low
* Both devices are low-Vt so that one of them conducts near mid-rail at the slow, cold corner.
* The PMOS well stays on VDD because in test mode A and Y can sit on opposite rails.
XNA A SELB Y VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; Ron well under 100 kohm up to mid-rail
XPA A SEL Y VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; Ron well under 100 kohm from mid-rail up

* Pass the test pattern while SEL is high
XNB B SEL Y VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; rail levels only, kept small for Y
XPB B SELB Y VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; rail levels only, kept small for Y, L=0.5 lands on a model bin that fails its checks at ss

* Wire loads
CWSELB SELB VSS 1f
CWY Y VSS 2f
.ends tgmux
