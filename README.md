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

sukra-demod is a first cut: every block is a transistor schematic, and nothing is drawn yet.
The figures below come from the whole `signoff run signoff/demod.toml` that `.ci/run` made on
2026-12-22 on the cells and benches of this revision (20 minutes on 8 cores). Every figure
is from the schematic, with estimated wire loads; none is from an extracted layout.

| figure | limit | value | where | met |
|---|---|---|---|---|
| decoding errors at typical, 0.3 to 0.8 V peak (`decode_tt`) | 0 | 0 | tt, all four amplitudes | yes |
| decoding errors, 0.3 to 0.8 V peak (`decode`) | 0 extracted | 0 | every corner and amplitude | schematic only, core not drawn |
| gap-to-clock-edge delay at 0.3 V peak (`delay`) | 1 us | 0.84 / 0.88 / 0.71 us | tt / ss_cold / ff_hot | yes |
| first correct edge after the supply ramp (`startup_supply`) | 60 us | 23.3 / 48.3 / 23.0 us | tt / ss_cold / ff_hot, worst amplitude | yes |
| first correct edge after PD release (`startup_pd`) | 60 us | 35.7 / 48.4 / 23.0 us | tt / ss_cold / ff_hot, worst amplitude | yes |
| slicer offset sigma at 0.1 V (`offset_low_cm`) | 8 mV | 5.04 mV (mean 33.7 mV) | tt, 30 samples | yes |
| slicer offset sigma at VDD - 0.1 V (`offset_high_cm`) | 8 mV | 5.44 mV (mean 30.7 mV) | tt, 30 samples | yes |
| active current (`active_current`) | 0.8 uA | 0.388 / 0.406 uA | tt, 0.3 / 0.8 V peak | yes |
| power-down current (`pd_current`) | 20 nA | 3.77 nA | ff_hot | yes |
| bias start-up (`bias_startup`) | 20 us | 8.35 / 36.99 / 7.81 us | tt / ss_cold / ff_hot | no, open |
| detector match, 869 against 20 MHz (`detector_match`) | 10% | 2.96 / 17.7 / 3.39% | tt / ss_cold / ff_hot, worst amplitude | no, open |
| decision time at the committed code 3 (`trim_decision`) | 9.0 to 9.8 us | 9.10 us | tt | yes |
| model delay against the transistors (`model_delay`) | 15% | not built | | open |
| test-mode logic bench, reset test and flow | | not built | | open |
| 0.2 V peak decoded (`decode_0v2`, stretch) | 0 | 0 | every corner | yes |

The decision time over the eight trim codes at tt is 8.40, 8.64, 8.88, 9.10, 9.42, 9.66, 9.90
and 10.16 us, so code 3 is the shortest at or above 9.0 us. The envelope at 0.3 V peak is
0.317 V at tt, 0.344 V at ss_cold and 0.299 V at ff_hot (`detector`, `env_high_v`). Rows that
are not met, and every part not built yet, are listed in `signoff/pending`, which CI prints.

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
