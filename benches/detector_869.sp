* envelope detector bench, part 3: 869 MHz through the lumped antenna
* Part 1 (detector_bias.sp) gave the detector currents and part 2 (detector_20.sp) the
* 20 MHz pad peak, peak20, in detector_run.inc.
.include detector_run.inc

* Run at reltol 1e-5. The D2 gate balances tens of nA against about 100 uA of displacement
* current at 869 MHz, and at reltol 1e-4 the solver's error on that current charges the gate
* as if it were real: ss_cold at 0.8 V peak read 17.7% there, 1.8% at 1e-5 with 20 ps steps
* and 2.2% with 10 ps steps.
* At reltol 1e-5 the truncation-error control, not the maximum step, kept the step near
* 17 ps. trtol 30 with a 40 ps maximum step takes about 0.55 of that CPU time, and the
* figures move by 0.02 to 0.19 points against 20 ps at every corner and amplitude. trtol 100
* moved them by up to 1 point, device bypass read 4.6% for 2.1% at tt and 0.8 V peak, and
* KLU was slower.
.options reltol=1e-5 trtol=30

vsrc VDD 0 {vdd}
vpd PD 0 0

* one gap after the envelope has settled
* The envelope overshoots at the start and settles within 5 us at 0.3 V peak. At 0.8 V peak
* and ss_cold it is still falling at 6 us, so every larger amplitude waits 9 us. A gap at
* 6 us there reads 0.18 points lower at tt, because the 869 MHz envelope settles slightly
* above the 20 MHz one and that difference is still growing at 6 us.
.param tgap = {vpk < 0.35 ? 6u : 9u}
.csparam tstop = {tgap + 2.1u}
benv envsrc 0 v = 1 - gap(time - tgap)

* the bias cell's IBSLC current at this corner, from part 1
iib869 VDD ib869 {ib869}

* 869 MHz through the lumped antenna
* lant and a869 start from a pad guess and are tuned below
.param w869 = {2*3.14159265358979*869e6}
.param lant = {1/(w869*w869*1.3p)}
.param a869 = {vpk*w869*25*1.3p}
.csparam omega = {w869}
.csparam lstart = {lant}
.csparam astart = {a869}
.csparam peakref = {peak20}
brf869 src869 0 v = {a869}*v(envsrc)*sin(2*pi*869e6*time)
vac869 src869 drive869 dc 0 ac 1
rant869 drive869 ant869 25
lant ant869 pad869 {lant}
cpad869 pad869 0 0.8p
xenv869 pad869 env869 ib869 0 VDD 0 envdet

.save v(envsrc) v(env869) v(pad869) v(ant869)
.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* resonate the antenna with the pad capacitance at the operating point
ac lin 1 869meg 869meg
let cpad = real(-(v(ant869) - v(pad869))/(omega*omega*lstart*v(pad869)))
let ltuned = 1/(omega*omega*cpad)
let aguess = astart*lstart/ltuned
set aguessed = "$&aguess"
echo "pad capacitance $&cpad F, antenna inductance $&ltuned H"
alterparam lant = $&ltuned
alterparam a869 = $aguessed
reset

* match the 869 MHz pad peak to the 20 MHz one of part 2 under full carrier
* Take the peaks at 1.5 to 2 us. Their ratio there is within 0.04% of its value at 3 us at
* ss_cold and 0.8 V peak, where the envelope settles slowest.
tran 40p 2u 0 40p
meas tran peak869 max v(pad869) from=1.5u to=2u
echo "peak869 = $&peak869"
let asource = $aguessed*peakref/peak869
alterparam a869 = $&asource
reset

* gap run, to 2.1 us after the gap
tran 40p $&tstop 0 40p
rusage time
wrdata detector_869.dat v(envsrc) v(env869) v(pad869)
.endc
.end
