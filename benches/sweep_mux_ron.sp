* mux on-resistance sweep
.include benches/fixture.inc

vsrc VDD 0 {vdd}
vb vb 0 {vdd}

* select the envelope leg through a kit buffer, test pattern held low
xsel 0 0 0 vb vb SEL sky130_fd_sc_hd__buf_2
xpat 0 0 0 vb vb TPAT sky130_fd_sc_hd__buf_2

* ramp A from 0 to VDD and hold Y 10 mV below it
* The ramp is slow enough that the capacitive current is under 0.1% of the signal current.
.param drop = 0.01
.param tsweep = 140u
va A 0 pwl(0 0 {tsweep} {vdd})
bforce yforce 0 v = v(A) - drop
vsense Y yforce 0
xmux A TPAT SEL Y VDD 0 tgmux

.save v(a) v(y) i(vsense)
.tran 50n {tsweep} 0 100n
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata sweep_mux_ron.dat v(a) v(y) i(vsense)
.endc
.end
