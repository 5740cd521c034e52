* mirror ratio and comparator flip point under mismatch

* RAMP is held at 60 mV until 30 us to read I_r, then one ramp starts at 35 us
vsup VDD 0 {vdd}
vb vb 0 {vdd}
vpd PD 0 0
vclk clk_src 0 pwl(0 0 35u 0 35.002u {vdd} 37u {vdd} 37.002u 0)
xclk clk_src 0 0 vb vb CLK sky130_fd_sc_hd__buf_2
vforce force 0 0.06
vcontrol control 0 pwl(0 1 30u 1 30.01u 0)
sforce RAMP force control 0 force_switch
.model force_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15

* committed trim code 3
vt0 t0 0 {vdd}
vt1 t1 0 {vdd}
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
.save v(CLK) v(RAMP) v(xdsc.comparator_output) v(xdsc.threshold) i(vforce)
.tran 10n 52u 0 20n
.control
run

* read I_r into the held RAMP, and V_th
meas tran ir avg i(vforce) from=25u to=30u
meas tran vth avg v(xdsc.threshold) from=25u to=30u

* find the decision time and the RAMP level at the comparator flip
meas tran tcmp when v(xdsc.comparator_output)=0.7 rise=1 from=36u
meas tran vflip find v(RAMP) when v(xdsc.comparator_output)=0.7 rise=1 from=36u
let ramp_current = ir*1e9
let threshold = vth*1e3
let threshold_per_current = vth/ir/1e6
let decision = (tcmp - 35.001e-6)*1e6
let flip = (vflip - vth)*1e3
echo "ramp_current_na = $&ramp_current"
echo "threshold_mv = $&threshold"
echo "threshold_per_current_mohm = $&threshold_per_current"
echo "decision_us = $&decision"
echo "flip_above_threshold_mv = $&flip"
.endc
.end
