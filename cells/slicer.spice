* Rail-to-rail envelope slicer
.subckt slicer INP INN OUT IB HOLD VDD VSS

* Invert HOLD for the pull-up switches
XMH1 holdb HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum gate, low leakage
XMH2 holdb HOLD VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum gate, low leakage, L=0.6 because the L=0.5 bin fails its checks at ss

* Terminate IB and copy it
* Mirror units are short to charge the IB and PB lines quickly after HOLD falls.
* Their matching only sets bias currents.
XMB0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long reference diode, the sinks copy it
XMB1 tailn IB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; N tail unit, 10 nA, three give 30 nA, short for a quick IB line
XMB2 tailn IB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; N tail unit, 10 nA
XMB18 tailn IB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; N tail unit, 10 nA
XMB3 pb IB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; feeds 10 nA to the PMOS reference
XMB4 vgp IB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; sinks 10 nA from the VGP stack
XMB5 vcp IB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; sinks 8 nA from the VCP diode
XMB6 pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; PMOS reference diode, same unit as its copies
XMB7 tailp pb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; P tail unit, 10 nA, three give 30 nA for the delay
XMB8 tailp pb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; P tail unit, 10 nA
XMB19 tailp pb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; P tail unit, 10 nA
XMB9 vgn pb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; feeds 10 nA to the VGN stack
XMB10 vcn pb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; feeds 10 nA to the VCN diode

* Bias the cascodes
XMB11 vcn vcn vcnm VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; upper half of a narrow diode, so the sinks keep 0.1 V
XMB17 vcnm vcn VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; lower half, the kit has no low-VT bin beyond L=20
XMB12 vcp vcp VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; narrow and long, so the top mirror keeps 0.15 V

* Bias the floating class-AB control
XMB13 gpm gpm VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; copy of the output PMOS
XMB14 vgp vgp gpm VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; copy of the floating PMOS
XMB15 gnm gnm VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; copy of the output NMOS
XMB16 vgn vgn gnm VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; copy of the floating NMOS

* Build the NMOS pair, INP side stronger by 5:1
* The W/L ratio sets DeltaV = n VT ln(K) in weak inversion, with INP
* stronger, so OUT stays low with INP equal to INN. The ratio is taken in
* length on the INN side, which sits on REF: INP units load ENV, and at the
* envelope's low common mode they add capacitance and little gm.
XMN1 tlf INP tailn VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; offset unit
XMN2 tlf INP tailn VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; offset unit
XMN7 trf INN tailn VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long offset unit, L=10 since the lower threshold of L=8 cost 10 mV of built-in offset at high common mode
XMN8 trf INN tailn VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long offset unit

* Build the PMOS pair, INN side about 2.5 times stronger
* The INN units are twice as long, which halves their share of the offset.
* Their gate area sits on REF, which is a large capacitance anyway.
* The wells go to VDD, not to the tail. The body effect then lifts the tail
* about 0.3 V at 0.1 V common mode, which keeps the pair out of triode at ff_hot.
XMP1 blf INP tailp VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; offset unit, sized for 11 mV um and the INP load
XMP2 blf INP tailp VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; offset unit
XMP3 brf INN tailp VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; long offset unit
XMP4 brf INN tailp VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; long offset unit
XMP5 brf INN tailp VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; long offset unit
XMP6 brf INN tailp VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; long offset unit
XMP7 brf INN tailp VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; long offset unit
XMP8 brf INN tailp VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; long offset unit
XMP9 brf INN tailp VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; long offset unit
XMP10 brf INN tailp VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; long offset unit
XMP11 brf INN tailp VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; long offset unit
XMP12 brf INN tailp VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; long offset unit
XMP13 brf INN tailp VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; long offset unit

* Fold into the top mirror
* The mirror carries the sink current too, so a millivolt of its mismatch
* moves the trip point by more than a millivolt. Standard VT in moderate
* inversion keeps that share small. A longer mirror matches better but
* slows ML and costs delay.
XMS1 tlf ml VDD VDD sky130_fd_pr__pfet_01v8 W=0.55 L=14 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 ; narrow and long for low gm per current, the 0.42 um bin fails at ss
XMS2 trf ml VDD VDD sky130_fd_pr__pfet_01v8 W=0.55 L=14 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 ; same as XMS1
XMS3 ml vcp tlf VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; cascode, small drain load
XMS4 a vcp trf VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; cascode, small drain load on A

* Copy the floating control into the mirror branch
XMS5 bl vgp ml VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; copy of the floating PMOS
XMS6 ml vgn bl VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; copy of the floating NMOS

* Fold into the bottom sinks
XMS7 bl vcn blf VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cascode, wide for a low VGS so the sinks keep their VDS
XMS8 b vcn brf VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same as XMS7
XMS9 blf IB VSS VSS sky130_fd_pr__nfet_01v8 W=3.75 L=8 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 ; 37.5 nA, above the P tail so the mirror never starves
XMS10 brf IB VSS VSS sky130_fd_pr__nfet_01v8 W=3.75 L=8 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 ; 37.5 nA, above the P tail so the mirror never starves

* Set the output current by the floating pair
XMA1 b vgp a VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum width, light load on A
XMA2 a vgn b VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum width, light load on B

* Clamp A and B near their quiescent levels
* Both gates would otherwise reach a rail between gaps, and the swing back
* costs about 1 us.
XMC1 cm cm VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; output PMOS copy, two VSG below VDD track the PMOS corner
XMC3 a a cm VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; output PMOS copy, light gate load on A
XMC2 b b VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; standard VT, conducts once B is 0.15 V above the low-VT output, wide to park B near the trip

* Drive OAB
XMO1 oab a VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum width, L=1 keeps the VT off the ff_hot floor
XMO2 oab b VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum width, light load on B

* Square OAB in a current-starved Schmitt stage
* OAB moves in 30 to 110 ns. While it does, the stage draws at most its
* starved current, and Y snaps X across once the weak side lets go.
XMT1 x oab sn VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic length
XMT2 sn IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; starves the pull-down to about 0.3 uA
XMT3 sn y VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; full pull-down once Y is high
XMT4 x oab sp VDD sky130_fd_pr__pfet_01v8_hvt W=0.55 L=0.5 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 ; logic length
XMT5 sp pb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; starves the pull-up to about 0.3 uA
XMT6 sp y VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.55 L=0.5 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 ; full pull-up once Y is low
XMT7 y x VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic length
XMT8 y x VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; standard VT puts the threshold near mid-rail at ss_cold

* Buffer the clock
XMD1 z y VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; small load on Y
XMD2 z y VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; small load on Y
XMD3 OUT z VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives 60 fF within 1.5 ns
XMD4 OUT z pu VDD sky130_fd_pr__pfet_01v8_hvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; drives 60 fF within 1.5 ns
XMD5 pu HOLD VDD VDD sky130_fd_pr__pfet_01v8_hvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; opens the pull-up while HOLD is high

* Park every gate net while HOLD is high
* The switches on the nA nodes are high or standard VT, because low-VT
* switches leak enough at ff_hot for their mismatch to move the trip point.
XMK1 OUT HOLD VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, the pull-up is already open
XMK12 x holdb VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.55 L=0.5 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 ; sets the Schmitt stage while HOLD is high
XMK2 oab HOLD VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, nothing to fight
XMK3 b HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; standard VT against leakage
XMK4 vgn HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; standard VT against leakage
XMK5 vcn HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; standard VT against leakage
XMK6 a holdb VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; high VT, a low-VT switch leaks nA at ff_hot, L=0.6 because the L=0.5 bin fails its checks at ss
XMK7 ml holdb VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; high VT, a low-VT switch leaks nA at ff_hot, L=0.6 because the L=0.5 bin fails its checks at ss
XMK8 pb holdb VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; high VT against leakage, L=0.6 because the L=0.5 bin fails its checks at ss
XMK9 vcp holdb VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; high VT against leakage, L=0.6 because the L=0.5 bin fails its checks at ss
XMK10 vgp holdb VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; high VT against leakage, L=0.6 because the L=0.5 bin fails its checks at ss

* Delay the release until the slicer bias is up
* The PB copies start only once PB has come down from its parked level, and
* the cascode and class-AB lines follow within about 2 us. Until RDY trips,
* A is held high and OAB low, so no false clock leaves the cell.
XMY1 rdy pb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; PB unit, 10 nA into the ready capacitor
XCY rdy VSS sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5 ; about 90 fF, a few microseconds at 10 nA
XMY2 rdy HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; empties RDY while HOLD is high
XMY3 wait rdy VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, so the trip point sits low
XMY4 wait rdy VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic length
XMY5 rdy wait VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; positive feedback snaps RDY high
XMY6 waitb wait VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic length, L=0.6 because the L=0.5 bin fails its checks at ss
XMY7 waitb wait VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic length
XMW1 oab wait VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; standard VT against leakage
XMW2 a waitb VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; high VT against leakage, L=0.6 because the L=0.5 bin fails its checks at ss
.ends slicer
