* envelope detector bench, part 2: the 20 MHz reference through the source resistance
* Part 1 (detector_bias.sp) gave the two detector currents in detector_run.inc.
.include detector_run.inc

* Same tolerance as the 869 MHz part, whose comment gives the reason.
.options reltol=1e-5 trtol=30

vsrc VDD 0 {vdd}
vpd PD 0 0
* the bias cell's IBDET current at this corner, from part 1
iib20 VDD ib20 {ib20}

* one gap after the envelope has settled, as in the 869 MHz part
.param tgap = {vpk < 0.35 ? 6u : 9u}
.csparam tstop = {tgap + 2.1u}
benv envsrc 0 v = 1 - gap(time - tgap)

brf20 src20 0 v = {vpk}*v(envsrc)*sin(2*pi*20e6*time)
rant20 src20 pad20 25
cpad20 pad20 0 0.8p
xenv20 pad20 env20 ib20 0 VDD 0 envdet

.save v(envsrc) v(env20) v(pad20)
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
* 200 ps steps, 250 to a carrier period: at ss_cold and 0.8 V peak, 40 ps steps read the
* bench 0.013 points higher in 3.7 times the time, and 1 ns steps 0.05 points lower.
tran 200p $&tstop 0 200p
rusage time
* pad peak for the 869 MHz part's amplitude match, in the same window as its match run
meas tran peak20 max v(pad20) from=1.5u to=2u
echo "peak20 = $&peak20"
wrdata detector_20.dat v(envsrc) v(env20) v(pad20)
.endc
.end
