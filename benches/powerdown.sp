* power-down current bench
.include cells/demod.spice
.include benches/fixture.inc

vsrc vsrc 0 {vdd}
rsup vsrc vfield 100
csup vfield 0 100p
vsense vfield VDD 0
vb vb 0 {vdd}

* no carrier, PD held high
rant RF 0 25
vpdsrc pdsrc 0 {vdd}
xio CLK DATA PD TM TPAT TRIM0 TRIM1 TRIM2 pdsrc vb bench_io
xdut RF CLK DATA PD TM TPAT TRIM0 TRIM1 TRIM2 VDD 0 demod

* the second half of the run is averaged
.save i(vsense)
.tran 10n 20u 0 10n
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata powerdown.dat i(vsense)
.endc
.end
