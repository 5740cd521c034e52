* active current bench
.include cells/demod.spice
.include benches/fixture.inc

vsrc vsrc 0 {vdd}
rsup vsrc vfield 100
csup vfield 0 100p
vsense vfield VDD 0
vb vb 0 {vdd}

* 20 MHz carrier, unmodulated until tmod, then a gap every short symbol
* The first run keeps tmod past its end. The second starts the gaps at 60 us, about four
* time constants of R_avg C_avg at ss_cold, because REF starts near 0 V at the operating
* point, where the carrier is not rectified yet, and the averaged symbols must find it settled.
.param tmod = 1
.param tshort = 6.25u
.func train(x) {gap(x) + gap(x - tshort) + gap(x - 2*tshort) + gap(x - 3*tshort) + gap(x - 4*tshort)
+ + gap(x - 5*tshort) + gap(x - 6*tshort) + gap(x - 7*tshort) + gap(x - 8*tshort) + gap(x - 9*tshort)
+ + gap(x - 10*tshort) + gap(x - 11*tshort) + gap(x - 12*tshort)}
benv envsrc 0 v = 1 - train(time - tmod)
brf rfsrc 0 v = {vpk}*v(envsrc)*sin(2*pi*20e6*time)
rant rfsrc RF 25

vpdsrc pdsrc 0 0
xio CLK DATA PD TM TPAT TRIM0 TRIM1 TRIM2 pdsrc vb bench_io
xdut RF CLK DATA PD TM TPAT TRIM0 TRIM1 TRIM2 VDD 0 demod

.save i(vsense) v(envsrc) v(clk) v(vb)
.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* average the second half of a steady run
tran 2n 40u 0 2n
wrdata active.dat i(vsense)

* run thirteen gaps, of which the last eight symbols are averaged
alterparam tmod = 60u
reset
tran 2n 135.5u 0 2n
wrdata active_modulated.dat v(envsrc) v(clk) v(vb) i(vsense)
.endc
.end
