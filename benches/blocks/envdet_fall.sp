* envelope detector, mux and averager after a run of short symbols
.param vpk = 0.3
.param ib = {vdd < 1.45 ? 7.5n : (vdd > 1.9 ? 13.5n : 10n)}

* supply through the field node, with a sense source at the pin
vsup SUP 0 {vdd}
rsup SUP VFIELD 100
csup VFIELD 0 100p
vsense VFIELD VDD 0
vbench VB 0 {vdd}

* bias line and hold release
iib VB IB {ib}
vhold HOLD 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
vtm TM 0 0
vtpat TPAT 0 0

* carrier on at 1 us, eight short symbols from 40 us, the measured gap at 90 us
.func ramp(x) {min(max(x/125n, 0), 1)}
.func gap(x) {0.9*(ramp(x) - ramp(x - 2u))}
.param tgap = 90u
benv ENVSRC 0 v = ramp(time - 1u) - gap(time - 40u) - gap(time - 46.25u) - gap(time - 52.5u)
+ - gap(time - 58.75u) - gap(time - 65u) - gap(time - 71.25u) - gap(time - 77.5u) - gap(time - 83.75u)
+ - gap(time - 90u)
brf SRC 0 v = {vpk}*v(ENVSRC)*sin(2*pi*20e6*time)
rant SRC RF 25

* front end with the slicer inputs as load
xenv RF ENV IB HOLD VDD 0 envdet
xmux ENV TPAT TM ENVM VDD 0 tgmux
xavg ENVM REF HOLD VDD 0 avg
cslp ENVM 0 30f
csln REF 0 30f

.save v(ENV) v(ENVM) v(REF) v(ENVSRC) i(vsense)
.tran 2n 93u 0 2n
.control
run
meas tran env_high avg v(ENV) from=89u to=90u
meas tran env_max max v(ENV) from=89.5u to=90u
meas tran env_min min v(ENV) from=89.5u to=90u
let ripple_mv = 1000*(env_max - env_min)
print ripple_mv
meas tran ref_gap find v(REF) at=90u
meas tran env_gap min v(ENV) from=91u to=92u
let tgap60 = ref_gap - 0.06
meas tran t_cross when v(ENVM)=tgap60 fall=1 from=90u
let fall_us = (t_cross - 90u)*1e6
print env_high env_gap ref_gap fall_us
meas tran env_3us avg v(ENV) from=4.95u to=5u
meas tran env_8us avg v(ENV) from=9.95u to=10u
meas tran env_18us avg v(ENV) from=19.95u to=20u
meas tran env_38us avg v(ENV) from=39.95u to=40u
meas tran isup avg i(vsense) from=30u to=40u
let supply_na = 1e9*isup
print supply_na
.endc
.end
