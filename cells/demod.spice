* sukra-demod top level
.subckt demod RF CLK DATA PD TM TPAT TRIM0 TRIM1 TRIM2 VDD VSS

* bias and hold
xbias PD HOLD IBDET IBSLC IBINT IBDSC VDD VSS bias

* envelope path
xenv RF ENV IBDET PD VDD VSS envdet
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

* wire load estimates on the slicer's ports
* Each is the run from the port's label in the drawn slicer to the cell's left edge, plus
* 40 um to the next cell (80 um for CLK, which reaches two cells, and 150 um for HOLD,
* which reaches every block), at 0.1 fF/um.
Cw_envm ENVM VSS 6f
Cw_ref REF VSS 5.6f
Cw_clk CLK VSS 8.3f
Cw_ibslc IBSLC VSS 4.7f
Cw_hold HOLD VSS 15.5f

.ends demod
