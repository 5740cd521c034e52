* envelope detector bench, part 1: the bias cell's currents into the two detectors
* benches/detector.py runs this deck, then detector_20.sp and detector_869.sp, in the run
* folder, where detector_run.inc holds the corner's models, the cells and what the earlier
* parts found. The bias cell is here only: at the 869 MHz step it cost half of each time
* point, while its outputs are DC once PD is low. Both detectors then run from ideal sources
* of the currents found here (at ss_cold and 0.8 V peak the bench read 2.366% fed this way
* and 2.352% with the bias cell in the same run).
.include detector_run.inc

vsrc VDD 0 {vdd}
vpd PD 0 0

* the bias cell loaded as in the channel: IBDET and IBSLC each into one detector
xbias PD HOLD ibdet ibslc nc_int nc_dsc VDD 0 bias
vsense20 ibdet ib20 0
vsense869 ibslc ib869 0
xenv20 0 env20 ib20 0 VDD 0 envdet
xenv869 0 env869 ib869 0 VDD 0 envdet

.control
option numdgt=7
op
let ib20 = i(vsense20)
let ib869 = i(vsense869)
echo "ib20 = $&ib20"
echo "ib869 = $&ib869"
.endc
.end
