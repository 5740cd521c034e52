* sukra-demod top level
.subckt demod RF CLK DATA PD TM TPAT TRIM0 TRIM1 TRIM2 VDD VSS

* bias and hold
xbias PD HOLD IBDET IBSLC IBINT IBDSC VDD VSS bias

* envelope path
xenv RF ENV IBDET HOLD VDD VSS envdet
xmux ENV TPAT TM ENVM VDD VSS tgmux
xavg ENVM REF HOLD VDD VSS avg

* bit clock
xslc ENVM REF CLK IBSLC HOLD VDD VSS slicer

* pulse width and decision
xint CLK RAMP ITH IBINT HOLD VDD VSS integ
xdsc RAMP CLK DATA TRIM0 TRIM1 TRIM2 ITH IBDSC HOLD VDD VSS discrim

* wire load estimates between the integrator and the discriminator
Cw_ramp RAMP VSS 10f
Cw_ith ITH VSS 10f

.ends demod
