* envelope detector bench, 869 MHz against 20 MHz
.include benches/fixture.inc

vsrc VDD 0 {vdd}
vpd PD 0 0

* one gap after the envelope has settled
.param tgap = 8u
benv envsrc 0 v = 1 - gap(time - tgap)

* 20 MHz reference through the source resistance
xbias20 PD hold20 ib20 nc20a nc20b nc20c VDD 0 bias
brf20 src20 0 v = {vpk}*v(envsrc)*sin(2*pi*20e6*time)
rant20 src20 pad20 25
cpad20 pad20 0 0.8p
xenv20 pad20 env20 ib20 hold20 VDD 0 envdet

* 869 MHz through the lumped antenna, tuned to the pad capacitance
.param cdet = 0.25p
.param cpad = {0.8p + cdet}
.param lant = {1/((2*pi*869e6)**2*cpad)}
.param qant = {1/(2*pi*869e6*25*cpad)}
.param a869 = {vpk/qant}
xbias869 PD hold869 ib869 nc869a nc869b nc869c VDD 0 bias
brf869 src869 0 v = {a869}*v(envsrc)*sin(2*pi*869e6*time)
rant869 src869 ant869 25
lant ant869 pad869 {lant}
cpad869 pad869 0 0.8p
xenv869 pad869 env869 ib869 hold869 VDD 0 envdet

.save v(envsrc) v(env20) v(env869) v(pad20) v(pad869)
.tran 20p 11u 0 40p
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata detector.dat v(envsrc) v(env20) v(env869) v(pad20) v(pad869)
.endc
.end
