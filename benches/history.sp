* decision history bench
.include benches/trim_code.inc

* reltol as in the decision bench, for the reset charge on RAMP
.options reltol=1e-5

* 5 us supply ramp from 0 V
vsrc VDD 0 pwl(0 0 1u 0 6u {vdd})
vb vb 0 pwl(0 0 1u 0 6u {vdd})
vpd PD 0 0

* twelve short periods from 20 us, then two long ones of 14 us
* The long periods run past 12.5 us, so that a decision too late for a long symbol still
* gives a figure.
.param tclk = 20u
.param tshort = 6.25u
.param tlong = 14u
.param tfirst = {tclk + 12*tshort}
.func pulse2u(x) {min(max(x/2n, 0), 1) - min(max((x - 2u)/2n, 0), 1)}
.func shorts(x) {pulse2u(x) + pulse2u(x - tshort) + pulse2u(x - 2*tshort) + pulse2u(x - 3*tshort)
+ + pulse2u(x - 4*tshort) + pulse2u(x - 5*tshort) + pulse2u(x - 6*tshort) + pulse2u(x - 7*tshort)
+ + pulse2u(x - 8*tshort) + pulse2u(x - 9*tshort) + pulse2u(x - 10*tshort) + pulse2u(x - 11*tshort)}
bclk clk_src 0 v = {vdd}*(shorts(time - tclk) + pulse2u(time - tfirst) + pulse2u(time - tfirst - tlong)
+ + pulse2u(time - tfirst - 2*tlong))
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

* end at the third long period's CLK rise
.save v(clk) v(xdsc.comparator_output) v(ramp) v(ith) v(vb)
.control
tran 10n 123.5u 0 200n
rusage time
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata history.dat v(clk) v(xdsc.comparator_output) v(ramp) v(ith) v(vb)
.endc
.end
