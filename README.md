# sukra-demod

sukra-demod is the forward-link demodulator of a passive UHF RFID tag on SKY130. It takes the
pulse-width-modulated carrier at the antenna pad `RF` and gives a bit clock `CLK`, which rises
at the start of every carrier gap, and a bit `DATA`, which tells whether the symbol that just
ended was short (0) or long (1). It runs from the field-powered supply of 1.4 to 1.95 V and
draws under 0.8 uA.

```
RF --[envdet]-- ENV --[tgmux]-- ENVM --+---------------- INP [slicer] OUT --buffer--> CLK
                        TPAT, TM       +--[avg]-- REF -- INN                  |
                                                                              v
[bias] --> HOLD, IB to every block     [integ] CLK --> one-shot --> reset, RAMP
  ^ PD                                 [discrim] RAMP > V_th at CLK --buffer--> DATA
                                                 ^ TRIM0..2
```

## Results

RESULTS_TABLE

## Set-up and use

You need a machine with `signoff`, ngspice and the SKY130 kit under `$PDK_ROOT` (sky130A).
`signoff` is the project's sign-off tool: it runs the benches at every corner and holds each
figure to the specification. Only a run whose last line reads `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that everything that failed is on the list of open items in
`signoff/pending`.

| command | what it does |
|---|---|
| `make demo` | installs the Python packages, decodes the four-symbol pattern at typical (0.3 V peak, change it with `VPK=0.8`) and lists each gap, its `CLK` rise and the decoded bit |
| `make test` | installs the Python packages, runs the measurement tests, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

While you design, `make sim BENCH=offset CORNER=ss_cold` runs one bench at one corner.

## Ports

| port | direction | function |
|---|---|---|
| `RF` | in | antenna pad; the other pad is `VSS` |
| `CLK` | out | bit clock, high from each gap start for about the gap |
| `DATA` | out | 1 when the symbol that ended at the last `CLK` rise was long, valid from each `CLK` rise to the next |
| `PD` | in | power-down, active high; every output low, current under 20 nA |
| `TM`, `TPAT` | in | test mode: while `TM` is high, the slicer takes the logic pattern `TPAT` in place of the envelope |
| `TRIM0`..`TRIM2` | in | decision-time trim, `TRIM2` the most significant bit; the committed code is in `benches/trim_code.inc` |
| `VDD`, `VSS` | supply | 1.4 to 1.95 V from the field |

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block, and the top level `demod.spice` |
| `benches/` | ngspice benches, one a figure group, and `measure.py`, which turns their waveforms into figures |
| `signoff/` | the sign-off configuration, the project's copy of the locked limits, and `pending` |
| `tests/` | tests of the measurements; inputs in `tests/cases/` |
| `doc/` | the design review table and the design notes |
