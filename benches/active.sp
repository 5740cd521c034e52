* active current bench
.include cells/demod.spice
.include benches/fixture.inc

vsrc vsrc 0 {vdd}
rsup vsrc vfield 100
csup vfield 0 100p
vsense vfield VDD 0
vb vb 0 {vdd}

* 20 MHz carrier, unmodulated until tmod, then a gap every short symbol
* The gaps start at 60 us, about four time constants of R_avg C_avg at ss_cold, because REF
* starts near 0 V at the operating point, where the carrier is not rectified yet, and the
* averaged symbols must find it settled. The steady current is averaged from 20 to 40 us.
.param tmod = 60u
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

* 7 ns maximum step, which must not divide the carrier period (see the decode bench), and KLU
* Against a 5.5 ns step the currents at 0.8 V peak move by less than 0.4% at tt, ss_cold and ff_hot.
.param tstep = 7n
.options klu

* end 0.5 us after the thirteenth gap starts, which closes the averaged window
.save i(vsense) v(envsrc) v(clk) v(vb)
.tran {tstep} {tmod + 12*tshort + 0.5u} 0 {tstep}
.control
run
rusage time
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata active.dat v(envsrc) v(clk) v(vb) i(vsense)
.endc
.end
