Design review
=============

The plan was reviewed before the first circuit was drawn, by reviewers who had only the
specification and the plan. Each finding below names its failing case, how serious it is,
the fix that was built (or why there is none) and the run that covers it. A run marked
*open* is written but has not yet been made at the corners it needs. Figures name their
run and come from the schematic unless the row says otherwise.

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
     - FIX_R1
     - ``detector`` prints ``env_high_v`` at every corner; ``decode`` at 0.3 V peak at
       ss_cold. STATE_R1
   * - R2
     - ss_cold, 1.4 V, 0.6 V peak: standard-Vt complementary pairs leave a dead band from
       about 0.4 to 0.55 V, where ENV and REF sit during long symbols.
     - serious
     - Both input pairs are low-Vt; the PMOS pair is sized for its larger mismatch.
     - Slicer common-mode sweep at 60 mV overdrive at ss_cold (``make slicer-cm``), and
       ``decode`` at 0.45 and 0.6 V at every corner. STATE_R2
   * - R3
     - ss_cold, 0.8 V peak: a standard transmission gate carrying ENV near 0.8 V has both
       devices off and clips ENVM.
     - serious
     - FIX_R3
     - ``tgmux`` on-resistance sweep at ss_cold (``make tgmux-ron``); ``decode`` prints
       ``delay_us`` at every amplitude. STATE_R3
   * - R4
     - Long symbol with res and cap high: RC grows 1.25x (ss_cold) to 1.31x (70 C), which
       leaves almost no room below the 12.5 us symbol.
     - serious
     - Committed code is the one with the shortest decision time at or above 9.0 us at tt.
       FIX_R4
     - ``trim`` prints ``decision_us``, both margins, ``best_code`` and
       ``committed_is_best``. The crossings (res and cap high at 70 C, low at -20 C) are
       open. STATE_R4
   * - R5
     - Start-up with the carrier present: the doubler pumps C_avg above the loaded
       envelope, CLK holds "gap", and the 60 us budget becomes 63 to 90 us.
     - serious
     - HOLD (PD or bias not ready) discharges REF and parks CLK, DATA and RAMP.
       FIX_R5
     - ``startup`` with the carrier on through the ramp and a 50 us PD; ``bias`` loaded by
       the real IB nodes. STATE_R5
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
     - FIX_R7
     - ``offset`` prints the signed offset at both common modes (its mean over the
       samples is the built-in offset); ``decode`` starts with 50 us of steady carrier,
       where any CLK rise is an error. STATE_R7
   * - R8
     - Supply ramp before the bias is up: CLK floats near mid-rail and the four loads
       draw crossbar current.
     - serious
     - HOLD holds CLK, DATA and RAMP low with pull-downs that work from the lowest
       supply.
     - ``startup`` prints ``clk_mid_us`` (time CLK spends between 10 and 90% of VDD) and
       ``peak_supply_ua``. STATE_R8
   * - R9
     - 0.3 V peak after a run of short symbols: ENV falls too slowly and the delay
       reaches 1.02 us.
     - serious
     - FIX_R9
     - ``decode`` has eight short symbols before the measured gaps; row ``delay``.
       STATE_R9
   * - m1
     - CI time estimated at 15 to 36 minutes.
     - minor
     - The 869 MHz run is kept near 11 us; faults are aimed at short benches.
     - CI time is printed at the end of every CI run. STATE_M1
   * - m2
     - The power-down figure would include the bench's own gates.
     - minor
     - Bench drivers and loads run from their own source; the figure is the current of
       the ``demod`` VDD pin alone, through a sense source.
     - ``powerdown``. STATE_M2
   * - m3
     - R_th at 10 nA needs 30 to 60 Mohm, which settles too slowly.
     - minor
     - FIX_M3
     - ``trim``. STATE_M3
   * - m4
     - 0.8 V peak at ff, 70 C and 1.4 V raises ENV_high by about 0.25 V.
     - minor
     - FIX_M4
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
     - FIX_S1
     - STATE_S1
   * - S2
     - Nothing checks that the built-in offset exceeds the random offset; a built-in
       offset of 2 mV would pass every row.
     - serious
     - FIX_S2
     - STATE_S2
   * - S3
     - The start-up figure took the gap start of the first correct edge, so a circuit
       ready at 48 us printed 59.9 us although its edge came at 60.7 us.
     - serious
     - The figure is the time of the CLK rise. Each phase places a gap 0.1 us before
       47.5 us, so a circuit that misses it prints more than 60 us.
     - ``tests/test_measure.py`` has that late circuit (it reads 60.4 us). STATE_S3
   * - S4
     - The test logic cannot tell when the channel is ready, so a good part can fail its
       signature, and the first DATA depends on how long RAMP has run.
     - serious
     - Not built yet. The rule is on the list of open items: an unfolded preamble of at
       least 60 us after TM rises, then a fixed number of folded decisions, with the TCK
       frequency and the moment TPASS is valid stated, tested with TM high at power-up and
       raised later.
     - None yet.
