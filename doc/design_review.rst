Design review
=============

The plan was reviewed before the first circuit was drawn, by reviewers who had only the
specification and the plan. Each finding below names its failing case, how serious it is,
the fix that was built (or why there is none) and the run that covers it. Figures name their
run and say whether they come from the schematic or an extracted layout. A block design run
is a deck that was run while the block was designed and is not kept in the repository; its
figure is a guide, not a sign-off. Run A is the whole sign-off run of commit e14b5b2 from a
clean clone, and run B the one of commit 2e48e01, which changed one switch of the
integrator. Run C is the whole ``make signoff`` run of commit 0e883d2, the first with the
slicer extracted in the channel (all 2026-12-22), and run D the one of commit 0346396,
which changed the envelope detector's hold capacitor and hold signal (2026-12-23). Runs
from E on are described at the end of the design notes. A ``signoff sim`` run is named by
its command.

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
       ss_cold. Run D: ENV_high at 0.3 V peak is 0.311 V at tt, 0.339 V at ss_cold and 0.289 V at ff_hot with the 60 fF hold capacitor, and ``decode`` has no error at 0.3 V peak at any corner.
   * - R2
     - ss_cold, 1.4 V, 0.6 V peak: standard-Vt complementary pairs leave a dead band from
       about 0.4 to 0.55 V, where ENV and REF sit during long symbols.
     - serious
     - Both input pairs are low-Vt; the PMOS pair is sized for its larger mismatch.
     - Slicer common-mode sweep at 60 mV overdrive at ss_cold, and
       ``decode`` at 0.45 and 0.6 V at every corner. The sweep is now the bench ``sweep_slicer_cm`` (``make sweeps``). On the present slicer, extracted, it gives 0.61 to 0.77 us at tt, 0.68 to 0.84 us at ss_cold and 0.68 to 0.82 us at ff_hot (``signoff sim signoff/demod.toml sweep_slicer_cm`` at each corner, commit e8d68aa), over the 0.35 us budget at every point, and it is on the list of open items; ``decode`` passes at 0.45 and 0.6 V at all three corners (run C).
   * - R3
     - ss_cold, 0.8 V peak: a standard transmission gate carrying ENV near 0.8 V has both
       devices off and clips ENVM.
     - serious
     - The ENV leg is a low-Vt NMOS and low-Vt PMOS, both W = 2 um. The PMOS well stays on VDD, because in test mode A and Y can sit on opposite rails.
     - ``tgmux`` on-resistance sweep at ss_cold; ``decode`` prints
       ``delay_us`` at every amplitude. The sweep is now the bench ``sweep_mux_ron`` (``make sweeps``): at most 22.4 kohm at 0.75 V at ss_cold, 1.1 kohm at 0 V and 3.0 kohm at VDD; ``decode`` prints ``delay_us`` at every amplitude (run C).
   * - R4
     - Long symbol with res and cap high: RC grows 1.25x (ss_cold) to 1.31x (70 C), which
       leaves almost no room below the 12.5 us symbol.
     - serious
     - Committed code is the one with the shortest decision time at or above 9.0 us at tt.
       The trim step is 0.24 to 0.28 us (2.6 to 3.0%), R_th about 1.8 Mohm at I_t of about 40 nA, and C_i one 15 um by 15 um plate. The comparator delay plus 3 sigma of its offset is about 4 to 5 us at ss_cold in block runs, far over 0.1 us, and is on the list of open items.
     - ``trim`` prints ``decision_us``, both margins, ``best_code`` and
       ``committed_is_best``. The crossings (res and cap high at 70 C, low at -20 C) are
       run in signoff/crossings.toml. Run C: 9.05 us at the committed code 5, margins 2.80 us to the short and 3.45 us to the long symbol, ``committed_is_best`` 1.
   * - R5
     - Start-up with the carrier present: the doubler pumps C_avg above the loaded
       envelope, CLK holds "gap", and the 60 us budget becomes 63 to 90 us.
     - serious
     - HOLD (PD or bias not ready) ties REF to the envelope, whose doubler then works as a plain diode and stays below its loaded level, and parks CLK, DATA and RAMP.
       A bias kick charges the lines, start-up sinks pull the mirror gates of the integrator and discriminator below their operating points while HOLD is high, and the slicer keeps CLK parked until its own lines are ready.
     - ``startup`` with the carrier on through the ramp and a 50 us PD; ``bias`` loaded by
       the real IB nodes. Run D, extracted core: first correct edge at 0.3 V peak 23.0, 48.2 and 22.9 us after the ramp and 23.0, 48.2 and 48.0 us after PD release, at tt, ss_cold and ff_hot, and at most 48.1 us at 0.8 V peak, so both rows are met. The envelope detector now runs from PD's release instead of from HOLD's fall, so REF starts at the envelope when HOLD falls; run C had read 79.6 us at ss_cold and 0.3 V peak, with REF starting at 0.01 V.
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
       where any CLK rise is an error. Run C, extracted slicer: signed offset 29.7 mV mean, 4.29 mV sigma at 0.1 V, and 38.9 mV mean, 4.09 mV sigma at VDD - 0.1 V, tt, 30 samples; no CLK rise under the 50 us of steady carrier at any corner.
   * - R8
     - Supply ramp before the bias is up: CLK floats near mid-rail and the four loads
       draw crossbar current.
     - serious
     - HOLD holds CLK, DATA and RAMP low with pull-downs that work from the lowest
       supply.
     - ``startup`` prints ``clk_mid_us`` (time CLK spends between 10 and 90% of VDD) and
       ``peak_supply_ua``. Run D: CLK spends 1.6, 2.3 and 0.8 us between 10 and 90% of VDD at tt, ss_cold and ff_hot, and the peak supply current reaches 494, 343 and 1079 uA (491, 344 and 1070 uA in run C), up from 137, 92 and 368 uA before the slicer was extracted and REF tracked the envelope in hold. The new peaks are not traced yet and are on the list of open items.
   * - R9
     - 0.3 V peak after a run of short symbols: ENV falls too slowly and the delay
       reaches 1.02 us.
     - serious
     - The envelope node carries a 40 fF hold capacitor and the slicer's input, of which only two NMOS INP units; the sink is eight mirror units (80 to 100 nA); R_avg is ten 0.35 um segments of 6.4 Mohm in all.
     - ``decode`` has eight short symbols before the measured gaps; row ``delay``.
       Run R, extracted core: 0.788, 0.823 and 0.815 us at tt, ss_cold and ff_hot, met (run D, with 60 fF and eight INP units: 0.915, 0.963 and 0.885 us). Run C, with 120 fF, had missed ss_cold at 1.018 us; the extracted slicer is about 0.25 us slower than its schematic.
   * - m1
     - CI time estimated at 15 to 36 minutes.
     - minor
     - The 869 MHz run is kept near 11 us; faults are aimed at short benches.
     - CI time is printed at the end of every CI run. Run D: the whole ``make signoff`` took about 41 minutes on 8 cores, two of which were busy with another simulation (run C: about 34 minutes).
   * - m2
     - The power-down figure would include the bench's own gates.
     - minor
     - Bench drivers and loads run from their own source; the figure is the current of
       the ``demod`` VDD pin alone, through a sense source.
     - ``powerdown``. Run C: 3.54 nA at ff_hot.
   * - m3
     - R_th at 10 nA needs 30 to 60 Mohm, which settles too slowly.
     - minor
     - I_t is about 40 nA and R_th about 1.8 Mohm, so its threshold settles within the reset interval.
     - ``trim``. Run C: 9.05 us at the committed code 5, margins 2.80 us to the short and 3.45 us to the long symbol, ``committed_is_best`` 1.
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
     - I_r and I_t come from one common-centroid array of large units in the integrator (C1 below).
     - Now rows ``decision_spread`` and ``decision_sigma`` at every corner and crossing; see C1 below.
   * - S2
     - Nothing checks that the built-in offset exceeds the random offset; a built-in
       offset of 2 mV would pass every row.
     - serious
     - The slicer was reworked for every corner (C2 below).
     - Now rows ``offset_margin_low``, ``_mid`` and ``_high`` (mean less 3 sigma at least 8 mV) at every corner; see C2 below.
   * - S3
     - The start-up figure took the gap start of the first correct edge, so a circuit
       ready at 48 us printed 59.9 us although its edge came at 60.7 us.
     - serious
     - The figure is the time of the CLK rise. Each phase places a gap 0.1 us before
       47.5 us, so a circuit that misses it prints more than 60 us.
     - ``tests/test_measure.py`` has that late circuit (it reads 60.4 us). Run D, extracted core: first correct edge at 0.3 V peak 23.0, 48.2 and 22.9 us after the ramp and 23.0, 48.2 and 48.0 us after PD release, at tt, ss_cold and ff_hot, and at most 48.1 us at 0.8 V peak, so both rows are met. The envelope detector now runs from PD's release instead of from HOLD's fall, so REF starts at the envelope when HOLD falls; run C had read 79.6 us at ss_cold and 0.3 V peak, with REF starting at 0.01 V.
   * - S4
     - The test logic cannot tell when the channel is ready, so a good part can fail its
       signature, and the first DATA depends on how long RAMP has run.
     - serious
     - Not built yet. The rule is on the list of open items: an unfolded preamble of at
       least 60 us after TM rises, then a fixed number of folded decisions, with the TCK
       frequency and the moment TPASS is valid stated, tested with TM high at power-up and
       raised later.
     - None yet.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Test or run, and its state
   * - C1
     - Decision time over mismatch: 5.0 to 5.9% sigma on I_t/I_r and 4 to 5 us of comparator
       delay and offset at ss_cold, so about one part in ten misreads a long symbol with res
       and cap high at 70 C.
     - serious
     - I_r (3 units) and I_t (21 units) come from one common-centroid array of 25 PMOS units
       of W = 2.5 um, L = 20 um in the integrator, which sends I_t to the discriminator on
       ITH. C_i is one 10 um by 10 um plate. R_th is 17 segments of 160 um with trim steps of
       36 um (at most 1.35% a code), the trim segments interleaved with the base segments. The comparator is a low-Vt pair with a mirror load and
       an NMOS gain stage. The reset pulse is 23 to 70 ns.
     - ``decision`` (30 samples, extracted integrator and discriminator, run C):
       ``decision_spread`` met at every corner and crossing (6.81 to 12.09 us at the
       crossings); ``decision_sigma`` 1.46, 1.85 and 1.29% at tt, ss_cold and ff_hot, and
       1.18, 1.16 and 2.04% at rc_high_hot, ss_hot and ff_cold, where ff_cold misses 1.7% and
       is open. ``comparator_delay`` moves by 0.25 us between corners against 0.1 us and is
       open. ``reset_pulse`` met (signoff/integ.toml). ``trim_decision`` 9.05 us at code 5.
       Both benches run at reltol 1e-5, which removed a time step error of about 0.1 us.
   * - C2
     - Slicer offset away from tt: 11.8 mV sigma at 0.1 V at ff_hot and a built-in offset of
       only 3.4 to 3.6 sigma at ss_cold.
     - serious
     - The PMOS pair's wells go to VDD, which lifts the tail out of triode at ff_hot. Tails
       of 30 nA, sinks of 37.5 nA, and an NMOS pair of 8 units against 2.
     - ``offset`` at every corner with a mid-supply phase, 30 samples (run A, slicer
       schematic): sigma at most 6.06 mV and mean less 3 sigma at least 9.28 mV, both at
       ss_cold and 0.1 V. The drawn slicer, extracted, keeps the offset rows (sigma at most
       5.29 mV, margin at least 9.78 mV at ss_cold and 0.1 V, run C), and its own row
       ``slicer_offset_sigma`` reads 5.44, 6.54 and 5.25 mV at tt, ss_cold and ff_hot (run C).
   * - C3
     - ``bias_startup`` 37 us at ss_cold, from a glitch on the slicer's bias line.
     - serious
     - The glitch came from the kick node XH through the gate of its 2 nA load XMR4. The
       kick loop is removed, and the slicer line now settles in 15.7 us at ss_cold. The
       discriminator's line then settled last (36.1 us), from 5.2 fF of coupling between its
       IB line and the latch node MASTER in the drawn discriminator. IB now runs between VSS
       shield tracks (0.8 fF), and the tail mirror gate is kicked to VSS when HOLD falls.
     - ``bias`` at every corner (run D): 15.2, 15.9 and 7.8 us, met.
   * - C4
     - ``detector_match`` 17.7% at ss_cold and 0.8 V peak, moving with the tolerance.
     - serious
     - At reltol 1e-5 the error falls to 1.8% (20 ps steps) and 2.2% (10 ps steps), so it
       was numerical. The bench runs at reltol 1e-5 (20 ps steps, and since the second
       cut of the benches trtol 30 with a 40 ps maximum step) and the detector is
       unchanged.
     - ``detector`` at every corner and both amplitudes (run D, 60 fF hold capacitor):
       2.24 to 5.11%, the worst at ff_hot and 0.3 V peak (run C, with 120 fF: 1.21 to 2.43%).
   * - C5
     - Slow class-AB edges, supply peaks at start-up, and no row on the current under a
       command.
     - serious
     - The kick loop is replaced by a current-starved Schmitt stage after OAB, which brings
       OAB to 50 to 107 ns on the schematic. The start-up peaks were traced to the two HOLD
       edges (the HOLDLATE capacitors and the HOLD pull-ups, 0.45 to 0.95 pC an edge).
     - ``active`` prints ``modulated_ua`` over eight settled short symbols, row
       ``modulated_current`` (``signoff sim signoff/demod.toml active`` at each corner on
       commit b555f23, whose bench starts the gaps at 60 us, extracted core: 0.560 / 0.586 uA at tt,
       0.490 / 0.508 uA at ss_cold, 0.799 / 0.823 uA at ff_hot, at 0.3 / 0.8 V peak). ff_hot
       at 0.8 V peak is open after three recorded attempts; 0.70 pC of the 1.44 pC a gap is
       the wire of the integrator's one-shot. ``startup`` prints ``charge_nc`` (0.066 nC at
       ss_cold, 0.098 nC at ff_hot, run D). The extracted slicer's OAB and X edges (110 to
       196 ns and 35 to 65 ns in hand runs) are open.
   * - C6
     - The R2 and R3 sweeps could not be repeated.
     - serious
     - Both are benches with tested measurements, run by ``make sweeps``.
     - Results in the R2 and R3 rows above.
   * - C7
     - ``decode`` counted as extracted while nothing was drawn.
     - minor
     - The slicer, integrator and discriminator are drawn, DRC-clean and LVS-matched, and
       the channel rows simulate all three extracted.
     - ``decode`` (run D): no error at any corner and amplitude, and ``delay`` and both
       start-up rows are met at every corner. The extracted slicer misses ``slicer_delay``,
       which is on the list of open items.
   * - C8
     - The trim centres the decision at tt but cannot absorb the process spread.
     - minor
     - The committed code is one code for every part, chosen on the extracted netlist.
     - ``trim`` (run C): 8.50 to 9.26 us over the eight codes at tt, 9.05 us at code 5.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Test or run, and its state
   * - D1
     - A 3.5% trim step and 1.8% sigma let rc_high_hot reach 12.53 us.
     - serious
     - Trim steps of at most 1.35% on the extracted netlist, code chosen there.
     - ``decision_spread`` at rc_high_hot: mean less and plus 3 sigma 11.26 and 12.09 us,
       sigma 1.18% (run C).
   * - D2
     - A +4 sigma part had no overdrive left, and no row ran the slicer's delay with
       mismatch.
     - serious
     - ENV_high stays at 0.339 V at 0.3 V peak at ss_cold (run D). The offset bench has a step phase
       of 100 mV at 0.1 V common mode.
     - ``slicer_delay`` on the extracted slicer: worst 0.543, 0.631 and 0.550 us at tt,
       ss_cold and ff_hot (run C), open after three recorded attempts. On the schematic it was
       met, worst 0.333 us (run A).
   * - D3
     - ``modulated_ua`` averaged over the whole decode pattern would read low.
     - serious
     - The figure averages eight settled short symbols only, and reads 999 unless every gap
       in the window gives one CLK rise.
     - ``modulated_current`` at every corner: see C5, open at ff_hot and 0.8 V peak.
   * - D4
     - One common-centroid array could not span two separately drawn cells, and dropping
       ``Cw_*`` would drop RAMP's wire.
     - serious
     - The array sits in the integrator and I_t leaves on ITH. RAMP and ITH keep 10 fF
       each of estimated wire in cells/demod.spice.
     - ``decision`` and ``trim`` on the extracted cells, as above.

Review of the drawn core
------------------------

The channel with the slicer, integrator and discriminator drawn and extracted (commit
d9f1b31) was run again from a clean clone, its netlists were read by a reviewer who had no
part in them, and channel runs were made that the benches do not contain. Run E is the
clean-clone ``.ci/run`` of commit e4a8375, the first with the shortened benches.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Test or run, and its state
   * - E1
     - Gap-to-edge delay over mismatch: eight fixed-seed samples of ``decode`` at ss_cold and
       0.3 V peak read 0.789 to 1.214 us (mean 1.002 us, sigma 0.130 us), so half of the
       parts miss the 1 us row.
     - serious
     - None yet.
     - Open (``delay_mismatch`` in signoff/pending); the ``gapdelay`` bench is built, the
       ``delay_spread`` row is not.
   * - E2
     - The sign-off did not fit its machine: 683 CPU-minutes, and a ``startup`` run past
       signoff's 30-minute time-out, so SIGNOFF FAIL.
     - serious
     - Every bench shortened or stepped more coarsely with its figures compared at every
       corner (design notes, bench cost on the extracted core); in a second cut the
       start-up bench became two transients, the channel benches took a 7 ns step and the
       detector trtol = 30 with a 40 ps step (design notes, second cut); in a third cut
       the detector bench runs the bias cell's operating point, the 20 MHz detector and
       the 869 MHz detector as three ngspice runs, each detector from ideal sources of the
       bias cell's currents (design notes, third cut).
     - Runs E to H (one machine) took 171 to 269 CPU-minutes against an estimated 660
       before, with ``detector`` runs of up to 791 s. Side by side on one machine (design
       notes, Whole run): run I, the clean-clone ``.ci/run`` of commit d9f1b31 before the
       cuts, 29.8 minutes and 224 CPU-minutes; run J, commit 17d9d79 after the third cut,
       10.1 minutes and 63 CPU-minutes (0.28), every figure within its resolution of run
       I's, the longest run a ``decode`` run of 94 s of CPU. Started together (runs K
       and L), the new tree took 0.35 of the old one's CPU time by the totals, with its
       whole run beside the old one's and the old one's last 26 minutes alone, and
       0.26 a ``decode`` run where both ran at once; its longest run took 179 s. Met.
   * - E3
     - ``modulated_current`` 0.823 uA at ff_hot and 0.8 V peak, and a 5.7 fF clock kick on
       RAMP that the trim code rests on.
     - serious
     - None yet.
     - Open (``modulated_current`` and ``ramp_clock_kick`` in signoff/pending); run E reads
       0.824 uA at ff_hot and 0.8 V peak.
   * - E4
     - Slicer fold out of saturation at ss_cold and at ff, 1.4 V, 70 C.
     - moderate
     - None yet.
     - Open (``slicer_headroom``).
   * - E5
     - The discriminator's XM2 near triode at ff_hot, against its comment.
     - minor
     - None yet.
     - Open (``discrim_xm2_comment``).
   * - E6
     - Two floor-plan schemes and two netlist readers in layout/.
     - minor
     - None yet.
     - Open (``floorplan_scheme``).
   * - E7
     - The discriminator is mostly empty space; 109,839 um2 for the three cells.
     - minor
     - None yet.
     - Open (``core_area``).
   * - E8
     - No figure of the slicer's noise against its built-in offset margin.
     - minor
     - None yet.
     - Open (``slicer_noise``).
   * - E9
     - ``make demo`` failed on a fresh clone, because it did not draw the layout first.
     - moderate
     - ``demo``, ``sim`` and ``sweeps`` draw the layout first, and ``.ci/run`` runs
       ``make demo`` after the tests.
     - Run E: ``make demo`` decoded the pattern from the fresh clone (173 s of ngspice CPU
       time, 0 errors, delay 0.918 us at tt and 0.3 V peak); run F the same way (191 s,
       0 errors, 0.920 us).

Runs at the crossings
---------------------

Channel runs of the drawn core at the crossings that the specification's ranges allow.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Test or run, and its state
   * - X1
     - 70 C, res and cap high: the first long symbol after ten short ones read as short.
     - serious
     - XMEQ joins LEFT to DECIDE while CLK is high.
     - ``history`` rows ``decision_after_shorts`` and ``decision_history``, ``decode_rc_high``; met in run P, extracted.
   * - X2
     - 70 C, res and cap high: CLK over 1 us after a gap that follows many short symbols.
     - serious
     - Two slicer NMOS INP units, XCH 40 fF.
     - ``delay_after_shorts``; met at rc_high_hot and tt_rc_high_hot, open at ff_rc_high_hot (run R, extracted).
