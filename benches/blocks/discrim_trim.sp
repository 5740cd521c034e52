* discriminator decision time over the eight trim codes

* one CLK rise at 15 us starts a single ramp
vsup VDD 0 {vdd}
vb vb 0 {vdd}
vpd PD 0 0
.csparam supply = {vdd}
vclk clk_src 0 pwl(0 0 15u 0 15.002u {vdd} 17u {vdd} 17.002u 0)
xclk clk_src 0 0 vb vb CLK sky130_fd_sc_hd__buf_2
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
xb0 t0 0 0 vb vb TRIM0 sky130_fd_sc_hd__buf_2
xb1 t1 0 0 vb vb TRIM1 sky130_fd_sc_hd__buf_2
xb2 t2 0 0 vb vb TRIM2 sky130_fd_sc_hd__buf_2

* bias, integrator and discriminator with four inverter loads on DATA
xbias PD HOLD nc_det nc_slc IBINT IBDSC VDD 0 bias
xint CLK RAMP IBINT HOLD VDD 0 integ
xdsc RAMP CLK DATA TRIM0 TRIM1 TRIM2 IBDSC HOLD VDD 0 discrim
xl1 DATA 0 0 vb vb y1 sky130_fd_sc_hd__inv_2
xl2 DATA 0 0 vb vb y2 sky130_fd_sc_hd__inv_2
xl3 DATA 0 0 vb vb y3 sky130_fd_sc_hd__inv_2
xl4 DATA 0 0 vb vb y4 sky130_fd_sc_hd__inv_2

.options method=gear
.save v(CLK) v(RAMP) v(xdsc.comparator_output) v(xdsc.threshold)
.control

* run every code, TRIM2 the most significant bit
foreach code 0 1 2 3 4 5 6 7
  let level0 = ($code - 2*floor($code/2))*supply
  let level1 = (floor($code/2) - 2*floor($code/4))*supply
  let level2 = floor($code/4)*supply
  alter vt0 dc = $&level0
  alter vt1 dc = $&level1
  alter vt2 dc = $&level2
  echo "running code $code"
  tran 10n 32u 0 20n
  meas tran tclk when v(CLK)=0.7 rise=1
  meas tran tcmp when v(xdsc.comparator_output)=0.7 rise=1 from=16u
  meas tran vth find v(xdsc.threshold) at=14u
  meas tran ramp1 find v(RAMP) at=20u
  meas tran ramp2 find v(RAMP) at=24u
  let decision = (tcmp - tclk)*1e6
  let slope = (ramp2 - ramp1)/4e-6/1e3
  let threshold = vth*1e3
  echo "decision_us_code$code = $&decision"
  echo "threshold_mv_code$code = $&threshold"
  echo "slope_mv_per_us_code$code = $&slope"
end
.endc
.end
