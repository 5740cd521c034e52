* discriminator comparator delay bench

vsrc VDD 0 {vdd}
vb vb 0 {vdd}

* 10 nA bias line and 45 nA of I_t from the bench supply, HOLD and CLK low
iib vb IB 10n
iith vb ITH 45n
xhold 0 0 0 vb vb HOLD sky130_fd_sc_hd__buf_2
xclk 0 0 0 vb vb CLK sky130_fd_sc_hd__buf_2

* committed trim code
.include benches/trim_code.inc
vtrim0 trim0_src 0 {vdd*trim_bit0}
vtrim1 trim1_src 0 {vdd*trim_bit1}
vtrim2 trim2_src 0 {vdd*trim_bit2}
xtrim0 trim0_src 0 0 vb vb TRIM0 sky130_fd_sc_hd__buf_2
xtrim1 trim1_src 0 0 vb vb TRIM1 sky130_fd_sc_hd__buf_2
xtrim2 trim2_src 0 0 vb vb TRIM2 sky130_fd_sc_hd__buf_2

* the same ramp at every corner, 25 mV/us from 5 us, through the integrator's C_i
.param slope = 25e3
vramp ramp_src 0 pwl(0 0 5u 0 25u {20u*slope})
rramp ramp_src RAMP 10k
cramp RAMP 0 0.3p

* discriminator with DATA loaded by four inverters
xdut RAMP CLK DATA TRIM0 TRIM1 TRIM2 ITH IB HOLD VDD 0 discrim
xl1 DATA 0 0 vb vb y1 sky130_fd_sc_hd__inv_2
xl2 DATA 0 0 vb vb y2 sky130_fd_sc_hd__inv_2
xl3 DATA 0 0 vb vb y3 sky130_fd_sc_hd__inv_2
xl4 DATA 0 0 vb vb y4 sky130_fd_sc_hd__inv_2

* from RAMP passing ITH to the comparator's rise
.save v(ramp) v(ith) v(xdut.comparator_output)
.tran 10n 25u 0 10n
.meas tran cross_s WHEN v(ramp)=v(ith) CROSS=1
.meas tran output_s WHEN v(xdut.comparator_output)={vdd/2} RISE=1
.meas tran delay_us PARAM='(output_s - cross_s)*1e6'
.meas tran threshold_v FIND v(ith) AT=5u
.end
