* envelope detector at 869 MHz against 20 MHz, one gap
.param vpk = 0.3
.param ib = {vdd < 1.45 ? 7.5n : (vdd > 1.9 ? 13.5n : 10n)}
.param cdet = 15f
vsrc VDD 0 {vdd}
vb VB 0 {vdd}
vhold HOLD 0 pwl(0 {vdd} 0.2u {vdd} 0.202u 0)

* one gap after the envelope has settled
.func ramp(x) {min(max(x/125n, 0), 1)}
.func gap(x) {0.9*(ramp(x) - ramp(x - 2u))}
benv envsrc 0 v = 1 - gap(time - 8u)

* 20 MHz reference through the source resistance
iib20 VB ib20 {ib}
brf20 src20 0 v = {vpk}*v(envsrc)*sin(2*pi*20e6*time)
rant20 src20 pad20 25
cpad20 pad20 0 0.8p
xenv20 pad20 env20 ib20 HOLD VDD 0 envdet

* 869 MHz through the antenna, tuned to the pad and this detector
.param cpad = {0.8p + cdet}
.param lant = {1/((2*3.14159265*869e6)**2*cpad)}
.param qant = {1/(2*3.14159265*869e6*25*cpad)}
.param a869 = {vpk/qant}
iib869 VB ib869 {ib}
brf869 src869 0 v = {a869}*v(envsrc)*sin(2*pi*869e6*time)
rant869 src869 ant869 25
lant ant869 pad869 {lant}
cpad869 pad869 0 0.8p
xenv869 pad869 env869 ib869 HOLD VDD 0 envdet

* the floating D2 gate needs a tight tolerance at 869 MHz, see the report
.option reltol=1e-4
.save v(env20) v(env869) v(pad20) v(pad869)
.tran 20p 11u 0 40p
.control
run
echo "comparing 20 MHz period averages from 7 us to 10 us"
meas tran env_high avg v(env20) from=7.95u to=8u
meas tran env869_high avg v(env869) from=7.95u to=8u
meas tran pad20_pk max v(pad20) from=7.5u to=8u
meas tran pad869_pk max v(pad869) from=7.5u to=8u
let worst = 0
let tm = 7u
while tm < 9.951u
  let tend = tm + 50n
  meas tran a20 avg v(env20) from=$&tm to=$&tend
  meas tran a869 avg v(env869) from=$&tm to=$&tend
  let diff = abs(a869 - a20)
  if diff > worst
    let worst = diff
  end
  let tm = tm + 10n
end
let error_pct = 100*worst/env_high
print env_high env869_high pad20_pk pad869_pk error_pct
.endc
.end
