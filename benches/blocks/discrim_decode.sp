* integrator and discriminator decoding short and long symbols

* CLK high for 2 us at each gap start, symbols S L S L S from 20 us
vsup VDD 0 {vdd}
vb vb 0 {vdd}
vpd PD 0 0
vclk clk_src 0 pwl(0 0 20u 0 20.002u {vdd} 22u {vdd} 22.002u 0
+ 26.25u 0 26.252u {vdd} 28.25u {vdd} 28.252u 0
+ 38.75u 0 38.752u {vdd} 40.75u {vdd} 40.752u 0
+ 45u 0 45.002u {vdd} 47u {vdd} 47.002u 0
+ 57.5u 0 57.502u {vdd} 59.5u {vdd} 59.502u 0
+ 63.75u 0 63.752u {vdd} 65.75u {vdd} 65.752u 0)
xclk clk_src 0 0 vb vb CLK sky130_fd_sc_hd__buf_2

* committed trim code 3
vt0 t0 0 {vdd}
vt1 t1 0 {vdd}
vt2 t2 0 0
xb0 t0 0 0 vb vb TRIM0 sky130_fd_sc_hd__buf_2
xb1 t1 0 0 vb vb TRIM1 sky130_fd_sc_hd__buf_2
xb2 t2 0 0 vb vb TRIM2 sky130_fd_sc_hd__buf_2

* bias, integrator and discriminator, each block supply through a sense source
xbias PD HOLD nc_det nc_slc IBINT IBDSC VDD 0 bias
vsint VDD vdd_int 0
vsdsc VDD vdd_dsc 0
xint CLK RAMP IBINT HOLD vdd_int 0 integ
xdsc RAMP CLK DATA TRIM0 TRIM1 TRIM2 IBDSC HOLD vdd_dsc 0 discrim

* four inverter loads on DATA
xl1 DATA 0 0 vb vb y1 sky130_fd_sc_hd__inv_2
xl2 DATA 0 0 vb vb y2 sky130_fd_sc_hd__inv_2
xl3 DATA 0 0 vb vb y3 sky130_fd_sc_hd__inv_2
xl4 DATA 0 0 vb vb y4 sky130_fd_sc_hd__inv_2

.csparam vdd = {vdd}
.csparam low = {0.1*vdd}
.csparam high = {0.9*vdd}
.options method=gear
.save v(CLK) v(RAMP) v(DATA) v(xdsc.comparator_output) v(xdsc.threshold) v(xint.reset) i(vsint) i(vsdsc)
.tran 5n 70u 0 10n
.control
run

* read supply currents before the first CLK, with RAMP resting on its clamp
meas tran i_int avg i(vsint) from=15u to=20u
meas tran i_dsc avg i(vsdsc) from=15u to=20u
meas tran vth avg v(xdsc.threshold) from=15u to=20u

* sample DATA 0.5 us after each CLK rise, expected 0 1 0 1 0
meas tran d1 find v(DATA) at=26.75u
meas tran d2 find v(DATA) at=39.25u
meas tran d3 find v(DATA) at=45.5u
meas tran d4 find v(DATA) at=58u
meas tran d5 find v(DATA) at=64.25u
let errors = abs(d1/vdd - 0) + abs(d2/vdd - 1) + abs(d3/vdd - 0) + abs(d4/vdd - 1) + abs(d5/vdd - 0)
let errors = floor(errors + 0.5)

* measure the decision time in both long symbols, the comparator fall after reset, and the reset pulse
meas tran c1 when v(xdsc.comparator_output)=0.7 rise=1 from=27.25u
meas tran c2 when v(xdsc.comparator_output)=0.7 rise=1 from=46u
meas tran c3 when v(xdsc.comparator_output)=0.7 fall=1 from=38.75u
meas tran r1 when v(xint.reset)=0.7 rise=1 from=26u
meas tran r2 when v(xint.reset)=0.7 fall=1 from=26u
meas tran q1 when v(DATA)=$&low rise=1 from=38u
meas tran q2 when v(DATA)=$&high rise=1 from=38u
let decision_a = (c1 - 26.251e-6)*1e6
let decision_b = (c2 - 45.001e-6)*1e6
let comparator_fall = (c3 - 38.751e-6)*1e6
let reset_width = (r2 - r1)*1e9
let data_rise = (q2 - q1)*1e9
let integ_supply = i_int*1e9
let discrim_supply = i_dsc*1e9
let threshold = vth*1e3
echo "errors = $&errors"
echo "decision_a_us = $&decision_a"
echo "decision_b_us = $&decision_b"
echo "comparator_fall_us = $&comparator_fall"
echo "reset_width_ns = $&reset_width"
echo "data_rise_ns = $&data_rise"
echo "integ_supply_na = $&integ_supply"
echo "discrim_supply_na = $&discrim_supply"
echo "threshold_mv = $&threshold"
.endc
.end
