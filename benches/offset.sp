* slicer offset bench, three common modes and a step in one mismatch draw
.include benches/fixture.inc

vsrc VDD 0 {vdd}
vb vb 0 {vdd}
vpd PD 0 0
xbias PD HOLD nc_det IBSLC nc_int nc_dsc VDD 0 bias

* Sweep INP 80 mV below INN and back at 10 mV/us near 0.1 V, VDD/2 and VDD - 0.1 V
.param cmlow = 0.1
.param cmmid = {vdd/2}
.param cmhigh = {vdd - 0.1}
vinn inn_src 0 pwl(0 {cmlow} 24u {cmlow} 26u {cmmid} 50u {cmmid} 52u {cmhigh} 76u {cmhigh} 78u {cmlow})
vinp inp_src 0 pwl(0 {cmlow + 0.03} 2u {cmlow + 0.03} 13u {cmlow - 0.08} 24u {cmlow + 0.03}
+ 26u {cmmid + 0.03} 28u {cmmid + 0.03} 39u {cmmid - 0.08} 50u {cmmid + 0.03}
+ 52u {cmhigh + 0.03} 54u {cmhigh + 0.03} 65u {cmhigh - 0.08} 76u {cmhigh + 0.03}
+ 78u {cmlow + 0.03} 80u {cmlow} 86u {cmlow} 86.01u {cmlow - 0.1})
rinn inn_src INN 100k
rinp inp_src INP 100k

* Mark the step phase for the measurement
* The step starts from balance, 6 us after INP reaches INN.
vmark stepmark 0 pwl(0 0 85u 0 85.01u 1)

* slicer with its CLK load: four inverters and the integrator and discriminator gates
xslc INP INN OUT IBSLC HOLD VDD 0 slicer
cgates OUT 0 20f
xl1 OUT 0 0 vb vb y1 sky130_fd_sc_hd__inv_2
xl2 OUT 0 0 vb vb y2 sky130_fd_sc_hd__inv_2
xl3 OUT 0 0 vb vb y3 sky130_fd_sc_hd__inv_2
xl4 OUT 0 0 vb vb y4 sky130_fd_sc_hd__inv_2

.save v(inp) v(inn) v(out) v(vb) v(stepmark)
.options reltol=1e-5
.tran 5n 87.5u 0 100n
.control
run
rusage time
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata offset.dat v(inp) v(inn) v(out) v(vb) v(stepmark)
.endc
.end
