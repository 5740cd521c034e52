* transmission-gate mux on-resistance and static current
.param vdd = 1.5
.csparam vddc = {vdd}

* supplies, the pin through a sense source
vsup VDD 0 {vdd}
vb VB 0 {vdd}

* select and inputs
vsel SEL 0 0
vin A 0 0
vtpat B 0 0

* drive Y 10 mV under A through an ammeter
by YS 0 v = v(A) - 0.01
vm YS Y 0
xdut A B SEL Y VDD 0 tgmux

.control
echo "sweeping the envelope leg"
dc vin 0 $&vddc 0.01
let ron = 0.01/abs(i(vm))
meas dc ron_max_kohm max ron
let ron_max_kohm = ron_max_kohm/1000
meas dc ron_min_kohm min ron
let ron_min_kohm = ron_min_kohm/1000
print ron_max_kohm ron_min_kohm
let isup = abs(i(vsup))
meas dc supply_max max isup
let supply_na = supply_max*1e9
print supply_na

echo "checking the test pattern leg"
alter vsel dc = $&vddc
alter vin dc = 0
alter vtpat dc = 0
op
let ron_b0_kohm = 0.01/abs(i(vm))/1000
print ron_b0_kohm
alter vtpat dc = $&vddc
alter vin dc = $&vddc
op
let ron_b1_kohm = 0.01/abs(i(vm))/1000
print ron_b1_kohm

echo "checking leakage from TPAT into Y while the envelope is selected"
alter vsel dc = 0
alter vtpat dc = $&vddc
alter vin dc = 0.3
op
let leak_b_pa = abs(i(vtpat))*1e12
print leak_b_pa
.endc
.end
