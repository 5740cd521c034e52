* discriminator trim bench
.include benches/trim_code.inc

* The integrator's 45 ns reset leaves RAMP's start, and so the decision time, about 0.1 us
* out at the default tolerance. At 1e-5 the figures agree with a 2 ns step run within 10 ns.
.options reltol=1e-5

vsrc VDD 0 {vdd}
vb vb 0 {vdd}
vpd PD 0 0
.csparam supply = {vdd}

* one ramp reset by a CLK rise at 15 us, after the bias and R_th have settled
vclk clk_src 0 pulse(0 {vdd} 15u 2n 2n 2u 100u)
xclk clk_src 0 0 vb vb CLK sky130_fd_sc_hd__buf_2
vtrim0 trim0_src 0 0
vtrim1 trim1_src 0 0
vtrim2 trim2_src 0 0
xtrim0 trim0_src 0 0 vb vb TRIM0 sky130_fd_sc_hd__buf_2
xtrim1 trim1_src 0 0 vb vb TRIM1 sky130_fd_sc_hd__buf_2
xtrim2 trim2_src 0 0 vb vb TRIM2 sky130_fd_sc_hd__buf_2

* bias, integrator and discriminator with their loads
.include benches/decision_path.inc

.save v(clk) v(vb) v(xdsc.comparator_output)
.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* run every code, TRIM2 the most significant bit
foreach code 0 1 2 3 4 5 6 7
  let level0 = ($code - 2*floor($code/2))*supply
  let level1 = (floor($code/2) - 2*floor($code/4))*supply
  let level2 = floor($code/4)*supply
  alter vtrim0 dc = $&level0
  alter vtrim1 dc = $&level1
  alter vtrim2 dc = $&level2
  tran 10n 30u 0 20n
  let decision = v(xdsc.comparator_output)
  wrdata trim_{$code}.dat v(clk) decision v(vb)
end
.endc
.end
