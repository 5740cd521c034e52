* slicer offset bench, both common modes in one mismatch draw
.include benches/fixture.inc

vsrc VDD 0 {vdd}
vb vb 0 {vdd}
vpd PD 0 0
xbias PD HOLD nc_det IBSLC nc_int nc_dsc VDD 0 bias

* INP swept 90 mV below INN and back at 10 mV/us, first near 0.1 V, then near VDD - 0.1 V
.param cmlow = 0.1
.param cmhigh = {vdd - 0.1}
vinn inn_src 0 pwl(0 {cmlow} 28u {cmlow} 30u {cmhigh})
vinp inp_src 0 pwl(0 {cmlow + 0.03} 4u {cmlow + 0.03} 16u {cmlow - 0.09} 28u {cmlow + 0.03}
+ 30u {cmhigh + 0.03} 34u {cmhigh + 0.03} 46u {cmhigh - 0.09} 58u {cmhigh + 0.03})
rinn inn_src INN 100k
rinp inp_src INP 100k

* slicer with its CLK load: four inverters and the integrator and discriminator gates
xslc INP INN OUT IBSLC HOLD VDD 0 slicer
cgates OUT 0 20f
xl1 OUT 0 0 vb vb y1 sky130_fd_sc_hd__inv_2
xl2 OUT 0 0 vb vb y2 sky130_fd_sc_hd__inv_2
xl3 OUT 0 0 vb vb y3 sky130_fd_sc_hd__inv_2
xl4 OUT 0 0 vb vb y4 sky130_fd_sc_hd__inv_2

.save v(inp) v(inn) v(out) v(vb)
.tran 5n 58u 0 20n
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata offset.dat v(inp) v(inn) v(out) v(vb)
.endc
.end
