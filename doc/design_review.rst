Design review
=============

The plan was reviewed before the first circuit was drawn, by reviewers who had only the
specification and the plan. Each finding below names its failing case, how serious it is,
the fix that was built (or why there is none) and the run that covers it. Figures name their
run and come from the schematic. A block design run is a deck that was run while the block
was designed and is not kept in the repository; its figure is a guide, not a sign-off.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Test or run, and its state
   * - R1
     - 0.3 V peak at ss_cold: two lvt diode drops at tens of nA exceed 2 x 0.3 V, so the
       envelope stays near zero and no gap reaches the slicer.
     - serious
     - The doubler cancels both drops: D1 has its gate on an IB replica and clamps node A near -0.1 V, and the gate of D2 rides on A through a capacitor held one threshold above it, so D2 conducts at the peaks of A.
     - ``detector`` prints ``env_high_v`` at every corner; ``decode`` at 0.3 V peak at
       ss_cold. Run: ENV_high at 0.3 V peak is 0.317 V at tt, 0.344 V at ss_cold and 0.299 V at ff_hot, and ``decode`` has no error at 0.3 V peak at any corner (the CI run of 2026-12-22 named in the README).
   * - R2
     - ss_cold, 1.4 V, 0.6 V peak: standard-Vt complementary pairs leave a dead band from
       about 0.4 to 0.55 V, where ENV and REF sit during long symbols.
     - serious
     - Both input pairs are low-Vt; the PMOS pair is sized for its larger mismatch.
     - Slicer common-mode sweep at 60 mV overdrive at ss_cold, and
       ``decode`` at 0.45 and 0.6 V at every corner. The sweep ran as a block design run only (0.37 to 0.53 us at ss_cold, over the 0.35 us budget at the ends) and is on the list of open items; ``decode`` passes at 0.45 and 0.6 V at all three corners (the CI run of 2026-12-22 named in the README).
   * - R3
     - ss_cold, 0.8 V peak: a standard transmission gate carrying ENV near 0.8 V has both
       devices off and clips ENVM.
     - serious
     - The ENV leg is a low-Vt NMOS and low-Vt PMOS, both W = 2 um. The PMOS well stays on VDD, because in test mode A and Y can sit on opposite rails.
     - ``tgmux`` on-resistance sweep at ss_cold; ``decode`` prints
       ``delay_us`` at every amplitude. The sweep ran as a block design run only (at most 22.4 kohm at ss_cold) and is on the list of open items; ``decode`` prints ``delay_us`` at every amplitude (the CI run of 2026-12-22 named in the README).
   * - R4
     - Long symbol with res and cap high: RC grows 1.25x (ss_cold) to 1.31x (70 C), which
       leaves almost no room below the 12.5 us symbol.
     - serious
     - Committed code is the one with the shortest decision time at or above 9.0 us at tt.
       The trim step is 0.24 to 0.28 us (2.6 to 3.0%), R_th about 1.8 Mohm at I_t of about 40 nA, and C_i one 15 um by 15 um plate. The comparator delay plus 3 sigma of its offset is about 4 to 5 us at ss_cold in block runs, far over 0.1 us, and is on the list of open items.
     - ``trim`` prints ``decision_us``, both margins, ``best_code`` and
       ``committed_is_best``. The crossings (res and cap high at 70 C, low at -20 C) are
       open. Run: 9.10 us at the committed code 3, margins 2.85 us to the short and 3.40 us to the long symbol, ``committed_is_best`` 1 (the CI run of 2026-12-22 named in the README).
   * - R5
     - Start-up with the carrier present: the doubler pumps C_avg above the loaded
       envelope, CLK holds "gap", and the 60 us budget becomes 63 to 90 us.
     - serious
     - HOLD (PD or bias not ready) discharges REF and parks CLK, DATA and RAMP.
       A bias kick charges the lines, start-up sinks pull the mirror gates of the integrator and discriminator below their operating points while HOLD is high, and the slicer keeps CLK parked until its own lines are ready.
     - ``startup`` with the carrier on through the ramp and a 50 us PD; ``bias`` loaded by
       the real IB nodes. Run: first correct edge 23.3, 48.3 and 23.0 us after the ramp, and 35.7, 48.4 and 23.0 us after PD release, at tt, ss_cold and ff_hot (the CI run of 2026-12-22 named in the README).
   * - R6
     - Start-up and bias figures could pass a broken circuit (a false first rise, a supply
       crossing a few uV short, a bias stuck at zero).
     - serious
     - Figures count from the stimulus sources. The first correct edge follows the
       definition of the plan and is reported at the CLK rise itself. A bias line under
       2 nA or still drifting by 2% has no final value and reads 999.
     - ``tests/test_measure.py``: a late circuit, a false rise at PD release, a stuck
       clock, a stuck and a drifting bias line. Run in CI.
   * - R7
     - Unmodulated carrier: no row exercises the built-in offset, and a resistive tap
       scales with the envelope.
     - serious
     - The slicer pairs are ratioed in weak inversion (six NMOS units on INP against two on INN; on the PMOS side two W = 4 um, L = 2 um units on INP against eleven W = 4 um, L = 4 um units on INN), which gives a built-in offset of about 31 to 37 mV at tt that holds over common mode.
     - ``offset`` prints the signed offset at both common modes (its mean over the
       samples is the built-in offset); ``decode`` starts with 50 us of steady carrier,
       where any CLK rise is an error. Run: signed offset 33.7 mV mean, 5.04 mV sigma at 0.1 V, and 30.7 mV mean, 5.44 mV sigma at VDD - 0.1 V, tt, 30 samples; no CLK rise under the 50 us of steady carrier at any corner (the CI run of 2026-12-22 named in the README).
   * - R8
     - Supply ramp before the bias is up: CLK floats near mid-rail and the four loads
       draw crossbar current.
     - serious
     - HOLD holds CLK, DATA and RAMP low with pull-downs that work from the lowest
       supply.
     - ``startup`` prints ``clk_mid_us`` (time CLK spends between 10 and 90% of VDD) and
       ``peak_supply_ua``. Run: CLK spends 1.7, 2.1 and 0.8 us between 10 and 90% of VDD at tt, ss_cold and ff_hot, and the peak supply current reaches 137, 92 and 368 uA, at the PD edge and during the ramp; still open and listed (the CI run of 2026-12-22 named in the README).
   * - R9
     - 0.3 V peak after a run of short symbols: ENV falls too slowly and the delay
       reaches 1.02 us.
     - serious
     - The envelope node carries a 120 fF hold capacitor and 0.19 to 0.23 pF in all with ENVM; the sink is eight mirror units (80 to 100 nA); R_avg is ten 0.35 um segments of 6.4 Mohm in all.
     - ``decode`` has eight short symbols before the measured gaps; row ``delay``.
       Run: 0.84, 0.88 and 0.71 us at tt, ss_cold and ff_hot (the CI run of 2026-12-22 named in the README).
   * - m1
     - CI time estimated at 15 to 36 minutes.
     - minor
     - The 869 MHz run is kept near 11 us; faults are aimed at short benches.
     - CI time is printed at the end of every CI run. Run: the whole CI took 20 minutes on 8 cores (the CI run of 2026-12-22 named in the README).
   * - m2
     - The power-down figure would include the bench's own gates.
     - minor
     - Bench drivers and loads run from their own source; the figure is the current of
       the ``demod`` VDD pin alone, through a sense source.
     - ``powerdown``. Run: 3.77 nA at ff_hot (the CI run of 2026-12-22 named in the README).
   * - m3
     - R_th at 10 nA needs 30 to 60 Mohm, which settles too slowly.
     - minor
     - I_t is about 40 nA and R_th about 1.8 Mohm, so its threshold settles within the reset interval.
     - ``trim``. Run: 9.10 us at the committed code 3, margins 2.85 us to the short and 3.40 us to the long symbol, ``committed_is_best`` 1 (the CI run of 2026-12-22 named in the README).
   * - m4
     - 0.8 V peak at ff, 70 C and 1.4 V raises ENV_high by about 0.25 V.
     - minor
     - The D2 gate feed conducts back into VDD once the gate rises above VDD, which keeps ENV at least 0.5 V under VDD; a block design run at ff, 70 C and 1.4 V gave 0.80 V at 0.8 V peak.
     - The crossing "fast and hot at low supply" is listed as open.
   * - m5
     - Test mode: history-dependent first decision, REF left at TPAT's average, slow
       edges for kit flip-flops.
     - minor
     - Not built yet; the test-mode logic is on the list of open items with these rules.
     - None yet.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Test or run, and its state
   * - S1
     - Mirror mismatch of I_t/I_r is outside the decision-time budget. With 2.7% sigma on
       one mirror, parts beyond about 2 sigma read a long symbol as short at ss_cold, and
       no row samples it.
     - serious
     - Not fixed. Block runs of 30 samples give 5.0% sigma on I_t/I_r at tt and 5.9% at ss_cold, from the bias outputs (about 2.8%) and the single-unit mirror steps. Larger units slow the start-up that the first cut depends on.
     - Still open and listed; no row samples the decision time with mismatch yet.
   * - S2
     - Nothing checks that the built-in offset exceeds the random offset; a built-in
       offset of 2 mV would pass every row.
     - serious
     - The top mirror of the slicer was re-sized for matching, which brought the sigma to about 5 mV at tt and the built-in offset to 5.8 to 7.1 sigma there. Block runs at ss_cold give only 3.4 to 3.6 sigma.
     - Still open and listed; a row of the project's own that judges the mean against the sigma is not written yet.
   * - S3
     - The start-up figure took the gap start of the first correct edge, so a circuit
       ready at 48 us printed 59.9 us although its edge came at 60.7 us.
     - serious
     - The figure is the time of the CLK rise. Each phase places a gap 0.1 us before
       47.5 us, so a circuit that misses it prints more than 60 us.
     - ``tests/test_measure.py`` has that late circuit (it reads 60.4 us). Run: first correct edge 23.3, 48.3 and 23.0 us after the ramp, and 35.7, 48.4 and 23.0 us after PD release, at tt, ss_cold and ff_hot (the CI run of 2026-12-22 named in the README).
   * - S4
     - The test logic cannot tell when the channel is ready, so a good part can fail its
       signature, and the first DATA depends on how long RAMP has run.
     - serious
     - Not built yet. The rule is on the list of open items: an unfolded preamble of at
       least 60 us after TM rises, then a fixed number of folded decisions, with the TCK
       frequency and the moment TPASS is valid stated, tested with TM high at power-up and
       raised later.
     - None yet.
