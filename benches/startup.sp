* start-up bench
.include cells/demod.spice
.include benches/fixture.inc

* KLU solves the same matrix as the default solver in about three quarters of the time
.option klu

* 5 us supply ramp, carrier present throughout
.param tramp = 1u
.param t14 = {tramp + 5u*1.4/vdd}
vsrc vsrc 0 pwl(0 0 {tramp} 0 {tramp + 5u} {vdd})
rsup vsrc vfield 100
csup vfield 0 100p
vsense vfield VDD 0
vb vb 0 pwl(0 0 {tramp} 0 {tramp + 5u} {vdd})

* window of each stimulus, 4 us past the start of its last gap
.param window = 70.15u

* power-down raised as the supply window closes, held 30 us
* A 10 us hold does not power the chip down at ff_hot, where the first long symbols after
* release then read short. Holds of 30, 50 and 100 us give the same first edge there.
.param tpd = {t14 + window}
.param trel = {tpd + 30u}
vpdsrc pdsrc 0 pwl(0 0 {tpd} 0 {tpd + 2n} {vdd} {trel} {vdd} {trel + 2n} 0)

* gaps after each stimulus: long symbols up to one that starts 0.1 us before 47.5 us,
* so a circuit that misses it shows its first correct edge after 60 us; then one long
* and one short symbol, so that DATA is checked at both levels
.func burst(x) {gap(x - 22.4u) + gap(x - 34.9u) + gap(x - 47.4u) + gap(x - 59.9u) + gap(x - 66.15u)}
benv envsrc 0 v = 1 - burst(time - t14) - burst(time - trel)
brf rfsrc 0 v = {vpk}*v(envsrc)*sin(2*pi*20e6*time)
rant rfsrc RF 25

xio CLK DATA PD TM TPAT TRIM0 TRIM1 TRIM2 pdsrc vb bench_io
xdut RF CLK DATA PD TM TPAT TRIM0 TRIM1 TRIM2 VDD 0 demod

* 5 ns maximum step, ten points a carrier period
* The 2 ns step gives the same start-up figures at tt, ss_cold and ff_hot, in 2.4 to 2.7
* times the CPU time. The supply peak is a spike under 10 ns and reads up to 1.4% lower here.
.save v(envsrc) v(clk) v(data) v(vb) v(vsrc) v(pdsrc) i(vsense)
.tran 5n {trel + window} 0 5n
.control
run

* report CPU time and iterations in run.log
rusage time traniter

* write the traces
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata startup.dat v(envsrc) v(clk) v(data) v(vb) v(vsrc) v(pdsrc) i(vsense)
.endc
.end
