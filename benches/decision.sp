* decision time bench
.include benches/trim_code.inc

* The integrator's 45 ns reset leaves RAMP's start, and so the decision time, about 0.1 us
* out at the default tolerance. At 1e-5 the figures agree with a 2 ns step run within 10 ns.
* The tolerance sets the step at every edge, so the maximum step only paces the idle spans.
.options reltol=1e-5

* 5 us supply ramp, since no operating point converges at every corner
vsrc VDD 0 pwl(0 0 1u 0 6u {vdd})
vb vb 0 pwl(0 0 1u 0 6u {vdd})
vpd PD 0 0

* one ramp, reset by a CLK rise after HOLD and the array boost are over at every corner
.param tclk = 60u
vclk clk_src 0 pulse(0 {vdd} {tclk} 2n 2n 2u 100u)
xclk clk_src 0 0 vb vb CLK sky130_fd_sc_hd__buf_2

* committed trim code
vtrim0 trim0_src 0 {vdd*trim_bit0}
vtrim1 trim1_src 0 {vdd*trim_bit1}
vtrim2 trim2_src 0 {vdd*trim_bit2}
xtrim0 trim0_src 0 0 vb vb TRIM0 sky130_fd_sc_hd__buf_2
xtrim1 trim1_src 0 0 vb vb TRIM1 sky130_fd_sc_hd__buf_2
xtrim2 trim2_src 0 0 vb vb TRIM2 sky130_fd_sc_hd__buf_2

* bias, integrator and discriminator with their loads
.include benches/decision_path.inc

* from the CLK rise to the comparator's first rise after the reset
* The run ends 0.75 us past the 12.25 us end of the decision window. A later decision gives
* no figure, which fails the row.
.save v(clk) v(xdsc.comparator_output) v(ramp) v(ith) v(hold)
.tran 10n {tclk + 13u} 0 200n
.meas tran decision_s TRIG v(clk) VAL={vdd/2} RISE=1 TARG v(xdsc.comparator_output) VAL={vdd/2} RISE=1 TD={tclk + 0.5u}
.meas tran decision_us PARAM='decision_s*1e6'
.meas tran threshold_v FIND v(ith) AT={tclk}
.meas tran hold_s WHEN v(hold)={vdd/2} FALL=1
.meas tran hold_us PARAM='hold_s*1e6'
.end
