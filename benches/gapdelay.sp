* gap delay bench
.include cells/demod.spice
.include benches/fixture.inc

* supply through 100 ohm onto 100 pF
vsrc vsrc 0 {vdd}
rsup vsrc vfield 100
csup vfield 0 100p
vsense vfield VDD 0
vb vb 0 {vdd}

* 20 short symbols from 10 us
* REF starts near 0 V at the operating point and settles while the first sixteen symbols run,
* so the last four gaps see it as a long run of short symbols leaves it.
.param t0 = 10u
.param tshort = 6.25u
.func train(x) {gap(x) + gap(x - tshort) + gap(x - 2*tshort) + gap(x - 3*tshort) + gap(x - 4*tshort)
+ + gap(x - 5*tshort) + gap(x - 6*tshort) + gap(x - 7*tshort) + gap(x - 8*tshort) + gap(x - 9*tshort)
+ + gap(x - 10*tshort) + gap(x - 11*tshort) + gap(x - 12*tshort) + gap(x - 13*tshort)
+ + gap(x - 14*tshort) + gap(x - 15*tshort) + gap(x - 16*tshort) + gap(x - 17*tshort)
+ + gap(x - 18*tshort) + gap(x - 19*tshort)}
benv envsrc 0 v = 1 - train(time - t0)

* 20 MHz carrier through the antenna source resistance
brf rfsrc 0 v = {vpk}*v(envsrc)*sin(2*pi*20e6*time)
rant rfsrc RF 25

vpdsrc pdsrc 0 0
xio CLK DATA PD TM TPAT TRIM0 TRIM1 TRIM2 pdsrc vb bench_io
xdut RF CLK DATA PD TM TPAT TRIM0 TRIM1 TRIM2 VDD 0 demod

* 7 ns maximum step and KLU, as in the decode bench
.param tstep = 7n
.options klu

* end 2 us after the last gap starts, when its edge window closes
.save v(envsrc) v(clk) v(vb)
.tran {tstep} {t0 + 19*tshort + 2u} 0 {tstep}
.control
run
rusage time
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata gapdelay.dat v(envsrc) v(clk) v(vb)
.endc
.end
