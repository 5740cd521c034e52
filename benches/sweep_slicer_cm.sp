* slicer common-mode sweep
.include benches/fixture.inc

vsrc VDD 0 {vdd}
vb vb 0 {vdd}
vpd PD 0 0
xbias PD HOLD nc_det IBSLC nc_int nc_dsc VDD 0 bias

* step INN from 0 to VDD in 15 points, 8 us a point after a 20 us settle
* INP rests 60 mV above INN, steps 60 mV below it for 3 us with 100 ns edges, then returns.
.param above = 0.06
.param below = 0.06
.param tsettle = 20u
.param tpoint = 8u
.param tedge = 100n
.func level(k) {k*vdd/14}
.func point(t) {min(max(floor((t - tsettle)/tpoint), 0), 14)}
.func local(t) {t - tsettle - point(t)*tpoint}
.func slope(x) {min(max(x/tedge, 0), 1)}
.func common(t) {t < tsettle ? 0 : level(max(point(t) - 1, 0)) + (level(point(t)) - level(max(point(t) - 1, 0)))*slope(local(t))}
.func shift(t) {t < tsettle ? above : above - (above + below)*(slope(local(t) - 2u) - slope(local(t) - 5u))}
binn inn_src 0 v = common(time)
binp inp_src 0 v = common(time) + shift(time)
rinn inn_src INN 100k
rinp inp_src INP 100k

* slicer with its CLK load: four inverters and the integrator and discriminator gates
xslc INP INN OUT IBSLC HOLD VDD 0 slicer
cgates OUT 0 20f
xl1 OUT 0 0 vb vb y1 sky130_fd_sc_hd__inv_2
xl2 OUT 0 0 vb vb y2 sky130_fd_sc_hd__inv_2
xl3 OUT 0 0 vb vb y3 sky130_fd_sc_hd__inv_2
xl4 OUT 0 0 vb vb y4 sky130_fd_sc_hd__inv_2

.save v(inp_src) v(inn_src) v(out) v(vb)
.tran 5n {tsettle + 15*tpoint} 0 20n
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata sweep_slicer_cm.dat v(inp_src) v(inn_src) v(out) v(vb)
.endc
.end
