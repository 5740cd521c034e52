* bias start-up and power-down with the timing blocks on their lines

* supply ramp of 5 us through the field node, then PD held 20 us
.param tramp = 1u
.param t14 = {tramp + 5u*1.4/vdd}
.param tpd = {t14 + 40u}
.param trel = {tpd + 20u}
.csparam t14c = {t14}
.csparam trelc = {trel}
.csparam tpd5 = {tpd - 5u}
.csparam tpdc = {tpd}
.csparam trel5 = {trel - 5u}
vsrc vsrc 0 pwl(0 0 {tramp} 0 {tramp + 5u} {vdd})
rsup vsrc vfield 100
csup vfield 0 100p
vsense vfield VDD 0
vb vb 0 pwl(0 0 {tramp} 0 {tramp + 5u} {vdd})
vpdsrc pdsrc 0 pwl(0 0 {tpd} 0 {tpd + 2n} {vdd} {trel} {vdd} {trel + 2n} 0)
xpd pdsrc 0 0 vb vb PD sky130_fd_sc_hd__buf_2

* bias with a sense source on every line
xbias PD HOLD IBDET IBSLC IBINT IBDSC VDD 0 bias
vs1 IBDET det_pin 0
vs2 IBSLC slc_pin 0
vs3 IBINT int_pin 0
vs4 IBDSC dsc_pin 0

* stand-in loads for the detector and slicer lines, a diode and 0.5 pF of mirror gates
xl1 det_pin det_pin 0 0 sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl2 slc_pin slc_pin 0 0 sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
cl1 det_pin 0 0.5p
cl2 slc_pin 0 0.5p

* integrator and discriminator on their own lines, each through its own supply sense
vsi VDD vdd_int 0
vsd VDD vdd_dsc 0
xint 0 RAMP int_pin HOLD vdd_int 0 integ
xdsc RAMP 0 DATA 0 0 0 dsc_pin HOLD vdd_dsc 0 discrim

.options method=gear
.save v(HOLD) i(vsense) i(vs1) i(vs2) i(vs3) i(vs4) i(vsi) i(vsd) v(xdsc.source) v(xint.mirror)
.tran 10n {trel + 40u} 0 20n
.control
run

* take final values from the settled run before PD
meas tran f1 avg i(vs1) from=$&tpd5 to=$&tpdc
meas tran f2 avg i(vs2) from=$&tpd5 to=$&tpdc
meas tran f3 avg i(vs3) from=$&tpd5 to=$&tpdc
meas tran f4 avg i(vs4) from=$&tpd5 to=$&tpdc
meas tran idd avg i(vsense) from=$&tpd5 to=$&tpdc
meas tran ipd avg i(vsense) from=$&trel5 to=$&trelc
meas tran iact_int avg i(vsi) from=$&tpd5 to=$&tpdc
meas tran iact_dsc avg i(vsd) from=$&tpd5 to=$&tpdc
meas tran ipd_int avg i(vsi) from=$&trel5 to=$&trelc
meas tran ipd_dsc avg i(vsd) from=$&trel5 to=$&trelc

* find the last time each line leaves the 10 % band, after the ramp and after PD release
let e1 = abs(i(vs1)/f1 - 1)
let e2 = abs(i(vs2)/f2 - 1)
let e3 = abs(i(vs3)/f3 - 1)
let e4 = abs(i(vs4)/f4 - 1)
meas tran s1a when e1=0.1 cross=last from=$&t14c to=$&tpd5
meas tran s2a when e2=0.1 cross=last from=$&t14c to=$&tpd5
meas tran s3a when e3=0.1 cross=last from=$&t14c to=$&tpd5
meas tran s4a when e4=0.1 cross=last from=$&t14c to=$&tpd5
meas tran s1b when e1=0.1 cross=last from=$&trelc
meas tran s2b when e2=0.1 cross=last from=$&trelc
meas tran s3b when e3=0.1 cross=last from=$&trelc
meas tran s4b when e4=0.1 cross=last from=$&trelc
let settle_supply = (max(max(s1a, s2a), max(s3a, s4a)) - t14c)*1e6
let settle_pd = (max(max(s1b, s2b), max(s3b, s4b)) - trelc)*1e6

* find the HOLD fall after the ramp and after PD release
meas tran thold when v(HOLD)=0.7 fall=1 from=$&t14c
meas tran thold2 when v(HOLD)=0.7 fall=1 from=$&trelc
let hold_supply = (thold - t14c)*1e6
let hold_pd = (thold2 - trelc)*1e6

let ibdet = f1*1e9
let ibslc = f2*1e9
let ibint = f3*1e9
let ibdsc = f4*1e9
let supply = idd*1e9
let bias_supply = (idd - iact_int - iact_dsc)*1e9
let powerdown = ipd*1e9
let powerdown_int = ipd_int*1e9
let powerdown_dsc = ipd_dsc*1e9
echo "settle_supply_us = $&settle_supply"
echo "settle_pd_us = $&settle_pd"
echo "hold_supply_us = $&hold_supply"
echo "hold_pd_us = $&hold_pd"
echo "ibdet_na = $&ibdet"
echo "ibslc_na = $&ibslc"
echo "ibint_na = $&ibint"
echo "ibdsc_na = $&ibdsc"
echo "supply_na = $&supply"
echo "bias_supply_na = $&bias_supply"
echo "powerdown_na = $&powerdown"
echo "powerdown_integ_na = $&powerdown_int"
echo "powerdown_discrim_na = $&powerdown_dsc"
.endc
.end
