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
[bias] --> IB, HOLD (envdet: PD)       [integ] CLK --> one-shot --> reset, RAMP; I_t on ITH
  ^ PD                                 [discrim] RAMP > I_t R_th at CLK --buffer--> DATA
                                                 ^ TRIM0..2
```

## Results

Every block is a transistor schematic. The slicer, the integrator and the discriminator are
also drawn by `layout/draw.py` and pass the kit's DRC (KLayout and Magic) and LVS. The
channel rows simulate these three cells extracted from their layouts (capacitance), with
`envdet`, `bias`, `tgmux` and `avg` as schematics. The figures come from run R, the whole
`make signoff` of commit e8d68aa, and run S, the clean-clone `.ci/run` of commit d4ae6f6,
gave the same (2026-12-24). `signoff` labels
its channel rows "on the schematic" although the drawn cells were extracted; that is listed
as a tool item in `signoff/pending`.

| figure | limit | value | netlist | met |
|---|---|---|---|---|
| decoding errors at tt, 0.3 to 0.8 V peak (`decode_tt`) | 0 | 0 | channel | yes |
| decoding errors, every corner, 0.3 to 0.8 V peak (`decode`) | 0 | 0 | channel | yes |
| gap-to-clock-edge delay at 0.3 V peak (`delay`) | 1 us | 0.788 / 0.823 / 0.815 us | channel | yes |
| first correct edge after the supply ramp (`startup_supply`) | 60 us | 22.93 / 48.04 / 22.94 us at 0.3 V peak, 23.06 / 48.03 / 22.94 us at 0.8 V peak | channel | yes |
| first correct edge after PD release (`startup_pd`) | 60 us | 22.92 / 48.04 / 48.02 us at 0.3 V peak, 22.89 / 47.94 / 47.94 us at 0.8 V peak | channel | yes |
| slicer offset sigma at 0.1 V (`offset_low_cm`) | 8 mV | 3.68 mV | slicer extracted, tt | yes |
| slicer offset sigma at VDD - 0.1 V (`offset_high_cm`) | 8 mV | 4.35 mV | slicer extracted, tt | yes |
| active current (`active_current`) | 0.8 uA | 0.394 / 0.436 uA at 0.3 / 0.8 V peak | channel, tt | yes |
| power-down current (`pd_current`) | 20 nA | 3.52 nA | channel, ff_hot | yes |
| bias start-up (`bias_startup`) | 20 us | 17.1 / 15.9 / 7.8 us | bias with the extracted integrator and discriminator | yes |
| detector match, 869 against 20 MHz (`detector_match`) | 10% | 4.18 / 3.53 / 7.92% | schematic, worst amplitude | yes |
| decision time at the committed code 3 (`trim_decision`) | 9.0 to 9.8 us | 9.08 us | extracted integ and discrim, tt | yes |
| model delay against the transistors (`model_delay`) | 15% | not built | | open |
| test-mode logic bench, reset test and flow | | not built | | open |
| 0.2 V peak decoded (`decode_0v2`, stretch) | 0 | 0 | channel, every corner | yes |

The project's own rows:

| figure | limit | value | netlist | met |
|---|---|---|---|---|
| offset sigma at 0.1 V, VDD/2 and VDD - 0.1 V, every corner | 8 mV | at most 5.17 mV (ss_cold, VDD - 0.1 V) | slicer extracted | yes |
| built-in offset less 3 sigma, same points | at least 8 mV | at least 12.80 mV (ss_cold, 0.1 V) | slicer extracted | yes |
| slicer delay for a 100 mV pull, every sample (`slicer_delay`) | 0.35 us | up to 0.464 / 0.542 / 0.513 us | slicer extracted | no, open |
| supply current with a gap every 6.25 us (`modulated_current`) | 0.8 uA | 0.551 to 0.586 / 0.486 to 0.510 / 0.787 to 0.818 uA | channel | no at ff_hot and 0.8 V peak, open |
| decision time, mean plus and minus 3 sigma (`decision_spread`) | 6.5 to 12.25 us | 8.90 to 9.55 / 10.16 to 11.15 / 7.42 to 7.90 us; crossings 6.89 to 11.74 us | extracted integ and discrim | yes |
| decision time sigma over its mean (`decision_sigma`) | 2.5% (1.7% at the crossings) | 1.17 / 1.55 / 1.05%; 0.91, 0.90 and 1.81% at rc_high_hot, ss_hot and ff_cold | extracted integ and discrim | no at ff_cold, open |
| decision time of a long symbol after twelve short ones (`decision_after_shorts`) | 6.5 to 12.25 us | 9.13 / 10.55 / 7.58 us; crossings 7.16 to 11.39 us | extracted integ and discrim | yes |
| that symbol's comparator delay less a long symbol's after a long one (`decision_history`) | -0.1 to 0.1 us | 0.021 / 0.013 / 0.023 us; crossings 0.017 to 0.026 us | extracted integ and discrim | yes |
| decoding errors with res and cap high at 70 C (`decode_rc_high`) | 0 | 0 at rc_high_hot and ff_rc_high_hot, 0.3 and 0.8 V peak | channel | yes |
| gap-to-clock-edge delay after sixteen short symbols, 0.3 V peak (`delay_after_shorts`) | 1 us | 0.991 / 0.976 / 1.011 us at rc_high_hot, tt_rc_high_hot and ff_rc_high_hot | channel | no at ff_rc_high_hot, open |
| integrator reset pulse (`reset_pulse`) | 0.1 us | 0.045 / 0.069 / 0.020 us | integ extracted | yes |
| comparator delay at a fixed ramp (`comparator_delay`) | 2.27 to 2.37 us | 2.33 / 2.51 / 2.32 us | discrim extracted | no, open |
| slicer offset sigma at 0.1 V, its own configuration (`slicer_offset_sigma`) | 8 mV | 5.84 / 7.03 / 6.17 mV | slicer extracted | yes |

The delay row is met by the nominal part only. Eight fixed-seed mismatch samples of `decode`
at ss_cold and 0.3 V peak read 0.788 to 1.109 us (mean 0.882 us, sigma 0.111 us, a
`signoff sim` of commit e8d68aa), so one of the eight misses 1 us there; this is open in
`signoff/pending` as `delay_mismatch`.

Three corner figures are given as tt / ss_cold / ff_hot. The crossings are rc_high_hot (tt,
1.4 V), tt_rc_high_hot (tt, 1.5 V), ss_hot (ss, 1.4 V) and ff_rc_high_hot (ff, 1.95 V), all at
70 C with res and cap high, and ff_cold (ff, 1.95 V, -20 C, low). "Channel" means the whole
`demod` with the slicer, integrator and discriminator extracted and the other blocks as schematics.
Rows that are not met, and every part not built yet, are listed in `signoff/pending`, which
CI prints. The design notes (doc/design_notes.rst) give the block runs behind each choice,
and doc/design_review.rst gives the test or run for each finding of the design review.

The layouts are in doc/layout_slicer.png, doc/layout_integ.png and doc/layout_discrim.png.
Their areas are 12,763, 32,606 and 56,188 um2 (run R).

## Set-up and use

You need a machine with `signoff`, ngspice and the SKY130 kit under `$PDK_ROOT` (sky130A).
`signoff` is the project's sign-off tool: it runs the benches at every corner and holds each
figure to the specification. Only a run whose last line reads `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that everything that failed is on the list of open items in
`signoff/pending`.

| command | what it does |
|---|---|
| `make demo` | installs the Python packages, decodes the four-symbol pattern at typical (0.3 V peak, change it with `VPK=0.8`) and lists each gap, its `CLK` rise and the decoded bit |
| `make test` | installs the Python packages, runs the measurement tests, draws the core cells, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

`make demo` draws the core cells and runs one `decode` run, 1 to 3 minutes of CPU time.
`make test` is what `.ci/run` calls, followed by `make demo`. In run S, a clean clone of
commit d4ae6f6 on 8 cores, `.ci/run` took 35.3 minutes of wall time and 235 CPU-minutes
(14,123 s) of user CPU time, and its longest ngspice run took 270 s of analysis time (a
`decode` run at rc_high_hot and 0.8 V peak). That machine is slower than the one of runs I
to N, where run N, commit 518c5ca, took 9.8 minutes and 65 CPU-minutes and its longest run
95 s. On a machine with 2 cores expect about half of the CPU time as wall time.

While you design, `make sim BENCH=offset CORNER=ss_cold` runs one bench at one corner, `make layout`
draws the slicer, integrator and discriminator into build/layout, and `make sweeps` runs the
slicer's common-mode sweep and the mux's on-resistance sweep at ss_cold, outside CI.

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
| `layout/` | `devices.py`, the device and wire primitives in klayout.db, one drawing script a drawn cell, and `draw.py`, which runs them |
| `benches/` | ngspice benches, one a figure group, and `measure.py`, which turns their waveforms into figures |
| `signoff/` | the sign-off configurations (`demod.toml` for the channel, `crossings.toml` for the decision time, the decision history, decoding and the gap delay at the crossings, one a drawn cell), the project's copy of the locked limits, and `pending` |
| `tests/` | tests of the measurements, inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | the design review table and the design notes |
