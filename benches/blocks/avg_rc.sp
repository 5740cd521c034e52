* averager resistance, time constant and discharge
.param vdd = 1.5
vsup VDD 0 {vdd}

* envelope step held in hold, released at 2 us, hold again at 60 us
vin IN 0 0.5
vhold HOLD 0 pwl(0 {vdd} 2u {vdd} 2.002u 0 60u 0 60.002u {vdd})
xdut IN OUT HOLD VDD 0 avg
cslp IN 0 30f
csln OUT 0 30f

.tran 10n 62u 0 10n
.control
run
echo "measuring R_avg with REF held at VSS"
meas tran iin avg i(vin) from=1.5u to=1.9u
let r_mohm = 0.5/abs(iin)/1e6
echo "measuring the charge of C_avg"
meas tran t63 when v(OUT)=0.3161 rise=1 from=2u
let tau_us = (t63 - 2.002u)*1e6
let c_pf = tau_us/r_mohm
print r_mohm tau_us c_pf
echo "measuring the discharge in hold"
meas tran t10 when v(OUT)=0.01 fall=1 from=60u
let discharge_ns = (t10 - 60.002u)*1e9
print discharge_ns
meas tran isup avg i(vsup) from=30u to=40u
let supply_na = abs(isup)*1e9
print supply_na
.endc
.end
