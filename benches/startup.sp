* start-up bench
.include cells/demod.spice
.include benches/fixture.inc

* 5 us supply ramp, carrier present throughout
.param tramp = 1u
.param t14 = {tramp + 5u*1.4/vdd}
vsrc vsrc 0 pwl(0 0 {tramp} 0 {tramp + 5u} {vdd})
rsup vsrc vfield 100
csup vfield 0 100p
vsense vfield VDD 0
vb vb 0 pwl(0 0 {tramp} 0 {tramp + 5u} {vdd})

* power-down held 50 us, raised 95 us after the ramp passes 1.4 V
.param tpd = {t14 + 95u}
.param trel = {tpd + 50u}
vpdsrc pdsrc 0 pwl(0 0 {tpd} 0 {tpd + 2n} {vdd} {trel} {vdd} {trel + 2n} 0)

* gaps after each stimulus: long symbols up to one that starts 0.1 us before 47.5 us,
* so a circuit that misses it shows its first correct edge after 60 us; then mixed symbols
.func burst(x) {gap(x - 22.4u) + gap(x - 34.9u) + gap(x - 47.4u) + gap(x - 59.9u)
+ + gap(x - 66.15u) + gap(x - 78.65u) + gap(x - 84.9u) + gap(x - 91.15u)}
benv envsrc 0 v = 1 - burst(time - t14) - burst(time - trel)
brf rfsrc 0 v = {vpk}*v(envsrc)*sin(2*pi*20e6*time)
rant rfsrc RF 25

xio CLK DATA PD TM TPAT TRIM0 TRIM1 TRIM2 pdsrc vb bench_io
xdut RF CLK DATA PD TM TPAT TRIM0 TRIM1 TRIM2 VDD 0 demod

.save v(envsrc) v(clk) v(data) v(vb) v(vsrc) v(pdsrc) i(vsense)
.tran 2n {trel + 96u} 0 2n
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata startup.dat v(envsrc) v(clk) v(data) v(vb) v(vsrc) v(pdsrc) i(vsense)
.endc
.end
