* active current bench
.include cells/demod.spice
.include benches/fixture.inc

vsrc vsrc 0 {vdd}
rsup vsrc vfield 100
csup vfield 0 100p
vsense vfield VDD 0
vb vb 0 {vdd}

* unmodulated 20 MHz carrier
brf rfsrc 0 v = {vpk}*sin(2*pi*20e6*time)
rant rfsrc RF 25

vpdsrc pdsrc 0 0
xio CLK DATA PD TM TPAT TRIM0 TRIM1 TRIM2 pdsrc vb bench_io
xdut RF CLK DATA PD TM TPAT TRIM0 TRIM1 TRIM2 VDD 0 demod

* the second half of the run is averaged
.save i(vsense)
.tran 2n 40u 0 2n
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata active.dat i(vsense)
.endc
.end
