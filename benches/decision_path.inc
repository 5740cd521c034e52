* decision path fixture

* bias, integrator and discriminator with the top level's wire loads
xbias PD HOLD nc_det nc_slc IBINT IBDSC VDD 0 bias
xint CLK RAMP ITH IBINT HOLD VDD 0 integ
xdsc RAMP CLK DATA TRIM0 TRIM1 TRIM2 ITH IBDSC HOLD VDD 0 discrim
cw_ramp RAMP 0 10f
cw_ith ITH 0 10f

* four inverter loads on DATA
xl1 DATA 0 0 vb vb y1 sky130_fd_sc_hd__inv_2
xl2 DATA 0 0 vb vb y2 sky130_fd_sc_hd__inv_2
xl3 DATA 0 0 vb vb y3 sky130_fd_sc_hd__inv_2
xl4 DATA 0 0 vb vb y4 sky130_fd_sc_hd__inv_2
