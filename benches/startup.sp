* start-up bench: a supply ramp, then a release of power-down, one transient each
.include cells/demod.spice
.include benches/fixture.inc

* KLU solves the same matrix as the default solver in about three quarters of the time
.option klu

* phase 0: 5 us supply ramp from 0 V, power-down low, carrier present throughout
* phase 1: supply up and power-down high at the operating point, which is the state that
* a long hold leaves, then 5 us of carrier in power-down before the release
* A hold of 30 us after the supply window, in one run with the ramp, gave the same release
* figures within 0.07 us at tt, ss_cold and ff_hot and both amplitudes. A 10 us hold there
* did not power the chip down at ff_hot, so the operating point stands in for the long hold.
.param phase = 0
.param tramp = 1u
.param t14 = {tramp + 5u*1.4/vdd}
.param trel = 5u
vsrc vsrc 0 pwl(0 {vdd*phase} {tramp} {vdd*phase} {tramp + 5u} {vdd})
rsup vsrc vfield 100
csup vfield 0 100p
vsense vfield VDD 0
vb vb 0 pwl(0 {vdd*phase} {tramp} {vdd*phase} {tramp + 5u} {vdd})
vpdsrc pdsrc 0 pwl(0 {vdd*phase} {trel} {vdd*phase} {trel + 2n} 0)

* window of each stimulus, 4 us past the start of its last gap
.param window = 70.15u
.csparam tsupply = {t14 + window}
.csparam tpd = {trel + window}

* gaps after each stimulus: long symbols up to one that starts 0.1 us before 47.5 us,
* so a circuit that misses it shows its first correct edge after 60 us; then one long
* and one short symbol, so that DATA is checked at both levels
.func burst(x) {gap(x - 22.4u) + gap(x - 34.9u) + gap(x - 47.4u) + gap(x - 59.9u) + gap(x - 66.15u)}
.param tstim = {phase < 0.5 ? t14 : trel}
benv envsrc 0 v = 1 - burst(time - tstim)
brf rfsrc 0 v = {vpk}*v(envsrc)*sin(2*pi*20e6*time)
rant rfsrc RF 25

xio CLK DATA PD TM TPAT TRIM0 TRIM1 TRIM2 pdsrc vb bench_io
xdut RF CLK DATA PD TM TPAT TRIM0 TRIM1 TRIM2 VDD 0 demod

.save v(envsrc) v(clk) v(data) v(vb) v(vsrc) v(pdsrc) i(vsense)
.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* 7 ns maximum step, as in the decode bench
* Against a 5 ns step the start-up figures move by less than 0.07 us and the charge by
* less than 0.5% at tt, ss_cold and ff_hot. The supply peak, a spike under 10 ns at the
* HOLD edges, is sampled by the time grid and moves by up to 9%.

* supply ramp
tran 7n $&tsupply 0 7n
rusage time traniter
wrdata startup_supply.dat v(envsrc) v(clk) v(data) v(vb) v(vsrc) v(pdsrc) i(vsense)

* power-down release
alterparam phase = 1
reset
tran 7n $&tpd 0 7n
rusage time traniter
wrdata startup_pd.dat v(envsrc) v(clk) v(data) v(vb) v(vsrc) v(pdsrc) i(vsense)
.endc
.end
