* bias start-up bench
.include benches/fixture.inc

* 5 us supply ramp, then power-down held 20 us
.param tramp = 1u
.param t14 = {tramp + 5u*1.4/vdd}
vsrc vsrc 0 pwl(0 0 {tramp} 0 {tramp + 5u} {vdd})
rsup vsrc vfield 100
csup vfield 0 100p
vsense vfield VDD 0
vb vb 0 pwl(0 0 {tramp} 0 {tramp + 5u} {vdd})
.param tpd = {t14 + 40u}
.param trel = {tpd + 20u}
vpdsrc pdsrc 0 pwl(0 0 {tpd} 0 {tpd + 2n} {vdd} {trel} {vdd} {trel + 2n} 0)
xpd pdsrc 0 0 vb vb PD sky130_fd_sc_hd__buf_2
rant RF 0 25
xtm 0 0 0 vb vb TM sky130_fd_sc_hd__buf_2

* bias with every block on its lines, each line through a sense source
xbias PD HOLD IBDET IBSLC IBINT IBDSC VDD 0 bias
vsense_det IBDET ibdet_pin 0
vsense_slc IBSLC ibslc_pin 0
vsense_int IBINT ibint_pin 0
vsense_dsc IBDSC ibdsc_pin 0
xenv RF ENV ibdet_pin PD VDD 0 envdet
xmux ENV 0 TM ENVM VDD 0 tgmux
xavg ENVM REF HOLD VDD 0 avg
xslc ENVM REF CLK ibslc_pin HOLD VDD 0 slicer
xint CLK RAMP ITH ibint_pin HOLD VDD 0 integ
xdsc RAMP CLK DATA 0 0 0 ITH ibdsc_pin HOLD VDD 0 discrim

.save v(vsrc) v(pdsrc) i(vsense_det) i(vsense_slc) i(vsense_int) i(vsense_dsc)
* gear integration, because trapezoidal steps ring on the sensed line currents
.options method=gear
.tran 5n {trel + 40u} 0 20n
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata bias.dat v(vsrc) v(pdsrc) i(vsense_det) i(vsense_slc) i(vsense_int) i(vsense_dsc)
.endc
.end
