* decode bench
.include cells/demod.spice
.include benches/fixture.inc

* supply through 100 ohm onto 100 pF
vsrc vsrc 0 {vdd}
rsup vsrc vfield 100
csup vfield 0 100p
vsense vfield VDD 0
vb vb 0 {vdd}

* 50 us of steady carrier, eight short symbols, then short long long short
.param t0 = 50u
.param tshort = 6.25u
.param tlong = 12.5u
benv envsrc 0 v = 1 - gap(time - t0) - gap(time - t0 - tshort) - gap(time - t0 - 2*tshort)
+ - gap(time - t0 - 3*tshort) - gap(time - t0 - 4*tshort) - gap(time - t0 - 5*tshort)
+ - gap(time - t0 - 6*tshort) - gap(time - t0 - 7*tshort) - gap(time - t0 - 8*tshort)
+ - gap(time - t0 - 9*tshort) - gap(time - t0 - 9*tshort - tlong)
+ - gap(time - t0 - 9*tshort - 2*tlong) - gap(time - t0 - 10*tshort - 2*tlong)

* 20 MHz carrier through the antenna source resistance
brf rfsrc 0 v = {vpk}*v(envsrc)*sin(2*pi*20e6*time)
rant rfsrc RF 25

vpdsrc pdsrc 0 0
xio CLK DATA PD TM TPAT TRIM0 TRIM1 TRIM2 pdsrc vb bench_io
xdut RF CLK DATA PD TM TPAT TRIM0 TRIM1 TRIM2 VDD 0 demod

* 7 ns maximum step and the KLU solver
* The step must not divide the 50 ns carrier period. At 5 ns every period is sampled at the
* same phases, the carrier's peaks can fall between points, and the delay moved by 11 ns at
* ff_hot. At 7 ns the delay at 0.3 V peak is within 4.3 ns of a 2 ns run at tt, ss_cold
* and ff_hot, in about 0.8 of the CPU time of a 5.5 ns step. KLU can settle the
* discriminator's output latch with DATA high at the operating point, and the first gap's
* DATA is not judged.
.param tstep = 7n
.options klu

* end 2 us after the last gap starts, when its edge window closes
.save v(envsrc) v(clk) v(data) v(vb)
.tran {tstep} {t0 + 10*tshort + 2*tlong + 2u} 0 {tstep}
.control
run
rusage time
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata decode.dat v(envsrc) v(clk) v(data) v(vb)
.endc
.end
