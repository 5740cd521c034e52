* envelope detector held, with the bias settling and then powered down
.param vpk = 0.8
.param ib = 10n

* supply through the field node, with a sense source at the pin
vsup SUP 0 {vdd}
rsup SUP VFIELD 100
csup VFIELD 0 100p
vsense VFIELD VDD 0
vbench VB 0 {vdd}

* bias current until 10 us, then IB pulled to VSS as in power-down
iib VB IB pwl(0 {ib} 10u {ib} 10.01u 0)
vpd PDCTL 0 pwl(0 0 10u 0 10.01u 1)
spd IB 0 PDCTL 0 pdswitch
.model pdswitch sw vt=0.5 vh=0.1 ron=1k roff=1e12
vhold HOLD 0 {vdd}

* carrier on throughout
brf SRC 0 v = {vpk}*min(time/1u, 1)*sin(2*pi*20e6*time)
rant SRC RF 25
xenv RF ENV IB HOLD VDD 0 envdet
xmux ENV 0 0 ENVM VDD 0 tgmux
xavg ENVM REF HOLD VDD 0 avg
cslp ENVM 0 30f
csln REF 0 30f

.save v(ENV) v(REF) i(vsense)
.tran 2n 20u 0 2n
.control
run
echo "bias settling, hold high"
meas tran isup_bias avg i(vsense) from=6u to=10u
meas tran env_hold_max max v(ENV) from=6u to=10u
meas tran ref_hold_max max v(REF) from=6u to=10u
echo "power-down, hold high"
meas tran isup_pd avg i(vsense) from=16u to=20u
meas tran env_pd_max max v(ENV) from=16u to=20u
let supply_bias_na = isup_bias*1e9
let supply_pd_na = isup_pd*1e9
let ref_hold_mv = ref_hold_max*1000
print supply_bias_na supply_pd_na env_hold_max env_pd_max ref_hold_mv
.endc
.end
