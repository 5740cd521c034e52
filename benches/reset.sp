* integrator reset pulse bench

vsrc VDD 0 {vdd}
vb vb 0 {vdd}

* 10 nA bias line from its own supply, HOLD low, one CLK rise at 5 us
iib vb IB 10n
xhold 0 0 0 vb vb HOLD sky130_fd_sc_hd__buf_2
vclk clk_src 0 pulse(0 {vdd} 5u 2n 2n 2u 100u)
xclk clk_src 0 0 vb vb CLK sky130_fd_sc_hd__buf_2

* integrator with stand-ins for the discriminator: R_th on ITH, the comparator gate on RAMP
xdut CLK RAMP ITH IB HOLD VDD 0 integ
xrth ITH 0 0 sky130_fd_pr__res_high_po w=0.35 l=3000
cgate RAMP 0 90f

* reset pulse width, and RAMP just after it
.save v(clk) v(xdut.reset) v(ramp)
.tran 1n 8u 0 5n
.meas tran reset_s TRIG v(xdut.reset) VAL={vdd/2} RISE=1 TD=4u TARG v(xdut.reset) VAL={vdd/2} FALL=1 TD=4u
.meas tran reset_us PARAM='reset_s*1e6'
.meas tran ramp_start_v FIND v(ramp) WHEN v(xdut.reset)={vdd/2} FALL=1 TD=4u
.meas tran ramp_mv PARAM='ramp_start_v*1e3'
.end
