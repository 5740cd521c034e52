Design notes
============

Each note records a failure met while the first circuit was built, with its cause and the
fix. Figures are from the schematic at tt unless a note says otherwise. They come from
block design runs (decks run while a block was designed, not kept in the repository),
except where a note names a bench of the project.

Bias
----

Start-up kick that did not start the core
   The kick first injected current into VN, but the core resistor limited it to tens of
   nanoamperes and the core took 25 us to start. The kick now pulls VP down from the
   precharged node KICKGATE, so every line briefly carries about 200 nA.

Core current 2.6 times low
   With the diode branch carrying M times the current of the other branch, the resistor
   sees n U_T ln(K/M) and not n U_T ln(K M). The ratio is now K = 32 against M = 4.

Slow line outputs
   Output PMOS devices split into two series segments gave VP a settling time constant of
   8 to 15 us. Each line now has one W = 1 um, L = 20 um device and the diode has two units.

HOLD released during the kick
   The ready node charged while the line currents were still ten times high, so HOLD fell
   right after the kick. Its charger is now gated by KICKGATE and runs from a small copy.

Glitch on the slicer line at ss_cold
   ``bias_startup`` read 37.0 us at ss_cold because the IBSLC current fell to 5.6 nA for
   about 10 ns at 43.0 us, when the slicer output fell with no carrier present. The kick node
   XH of the slicer swings rail to rail against its 2 nA load XMR4, whose gate is on IB. The
   gate capacitance of XMR4 lifts the line by 6 mV, and the 6 fF of wire and drain
   capacitance at the bias output then takes 4 nA of displacement current. A change at the
   bias output cannot remove that current, because it flows into the wire load of the line.

   The coupling was confirmed on copies of the slicer in the bias bench at ss_cold, taking
   the largest excursion of the line from 14.5 us after the ramp on. With the gate of XMR4
   on a separate fixed source it was 7.0%, without the kick capacitors 8.8%, and with a
   cascode under XMR4 still 16.7%. With
   the gate of XMR4 fed from IB through a ``res_high_po`` of w = 0.35 um, l = 500 um and a
   5 um by 5 um MIM to VSS, ``bias_startup`` read 8.32, 15.72 and 7.80 us at tt, ss_cold and
   ff_hot. The reworked slicer has no kick loop and no XMR4, and in a bias bench run of the
   merged cells at ss_cold (``signoff sim signoff/demod.toml bias``) its line settles in
   15.7 us. The discriminator's line then settled last (see the next note).

Discriminator line kicked by its master latch
   With the drawn discriminator, ``bias_startup`` read 36.1 us at ss_cold, while the same
   bench on the schematic read 15.7 us. IBDSC left its 10% band for about 50 ns at 34.5 us
   after the ramp and 36.1 us after PD release, down to 7.4 nA. Both times the comparator
   output rose for the first time after HOLD fell, and MASTER followed it through the open
   master latch. In the extracted cell MASTER had 5.2 fF to IB, because their met3 tracks
   ran one pitch apart from the logic row to the spines, and the wire and drain capacitance
   at the bias output then took about 2.4 nA of displacement current, as on the slicer line
   above.

   IB now runs between two VSS shield tracks in every channel and keeps a free spine slot on
   each side (``shielded`` in layout/integ.py), which leaves 0.8 fF to MASTER. A free track
   on each side without the shields left 3.0 fF, and moving the bias-line devices to the
   right end of the row raised it to 7.7 fF, because the tracks of both nets then ran beside
   each other in two channels. With the shields the excursion is gone, and
   ``bias_startup`` reads 8.65, 15.85 and 7.80 us at tt, ss_cold and ff_hot
   (``signoff sim signoff/demod.toml bias --corner CORNER``, integrator and discriminator
   extracted). The last line to settle is now the integrator's, after the HOLD edge.

   The comparator rose that late because its tail mirror gate SOURCE came down from VDD on
   its own 10 nA diode branch, which took about 20 us at ss_cold. In a run with a CLK rise
   every 12.5 us the first decision after HOLD fell came too late there. The discriminator
   now kicks SOURCE to VSS for a moment when HOLD falls, as the integrator does with its
   array gate, and the diode brings it back within a few microseconds. A run of the decision
   bench's deck at 2 ns steps with a CLK rise every 12.5 us (nominal, code 5) now decides
   10.81 us after the first CLK rise that follows HOLD by more than a ramp, against 10.76 to
   10.81 us for the later ones.

Crossings of the bias
   The bias bench was also run at the crossings of the specification's ranges, first with
   the cells of the slicer's rework and a slicer copy whose XMR4 gate is filtered, and now
   with the reworked slicer and the shielded discriminator (extracted integrator and
   discriminator, from a configuration that adds these corners to signoff/demod.toml and is
   not kept). Every crossing meets 20 us.

   .. table:: ``bias_startup`` at the crossings (us)

      ================================================  =========  ===========  ============
      corner                                            first      filtered     shielded
                                                        rework     XMR4 gate    IB
      ================================================  =========  ===========  ============
      ss_cold (ss, 1.4 V, -20 C, res and cap high)      36.99      15.72        15.85
      ff_hot at 1.4 V (ff, 70 C, res and cap low)       8.09       8.11         8.17
      ff, 1.4 V, 70 C, res and cap high                 9.40       9.40         14.05
      ss, 1.4 V, -20 C, res and cap low                 25.24      9.06         9.25
      ss, 1.95 V, -20 C, res and cap low                18.45      6.53         6.52
      ================================================  =========  ===========  ============

Envelope detector, mux and averager
-----------------------------------

Envelope of 16 mV at 0.3 V peak
   In the first cut D2 was a plain lvt diode, whose drop near its 0.5 uA peak current is
   0.48 V. Its gate now rides on node A through a 150 fF capacitor, held about one threshold
   above A by a replica fed from VDD, so D2 conducts at the peaks of A with a small drop.

Ripple of 65 to 130 mV
   A D2 of W = 6 to 12 um let a large reverse current flow while A was low. W = 2 um, twice
   the replica, fixes it. Without a hold capacitor the ripple was still 63 mV; ripple and
   fall time trade directly, and 120 fF on ENV balanced them (22 mV peak to peak at tt).
   The capacitor was later halved for the delay at ss_cold (see the gap-to-edge delay note).

Slow envelope after HOLD at strong fields
   While HOLD was high the replica pinned the D2 gate to the parked ENV, so the gate
   capacitor charged the wrong way and ENV took 15 to 20 us to settle. A switch now shorts
   that capacitor in hold, and the gate feed was raised to about 38 nA. ENV reaches 90%
   within 3 to 4 us at tt.

Supply current of 95 nA
   An lvt W = 1 um, L = 2 um reference mirrored the same current as L = 1 um, because of the
   reverse short-channel effect. The PMOS reference is now W = 0.5 um, L = 2 um.

Envelope 7% low at 869 MHz
   RF coupled onto the gate of D1 and lifted its bias by 14 mV through numerical
   rectification. A 100 fF capacitor on that node fixes it and improves the cancellation.

Detector match that depends on the tolerance
   The D2 gate floats on tens of nanoamperes against about 100 uA of displacement current
   at 869 MHz, and the solver's error on that current charges the gate as if it were real.
   At tt and 0.8 V peak the error read 14.6% with the default tolerance, 2.7 to 9.5% at
   reltol = 1e-4 and at most 2.1% at reltol = 1e-5 with 10 ps steps (block runs). The
   whole CI run of the first cut, at reltol = 1e-4 with 20 ps steps, read 17.7% at ss_cold
   and 0.8 V peak.

   That point was run again with the detector bench, changing only the tolerance and the
   step. The error does not hold, so it is numerical, and the detector itself was not
   changed. The bench then ran at reltol = 1e-5 with 20 ps steps. The 10 ps steps move the
   figure by 0.4 points and take twice the CPU time (about 13 CPU minutes a run), so they
   are not used in CI. Since the second cut of the benches it runs at trtol = 30 with a
   40 ps maximum step.

   .. table:: Detector bench at ss_cold and 0.8 V peak

      ===========  =========  ===========
      reltol       step       error_pct
      ===========  =========  ===========
      1e-4         20 ps      17.7
      1e-5         20 ps      1.80
      1e-5         10 ps      2.18
      ===========  =========  ===========

   With the new setting (``signoff sim signoff/demod.toml detector --corner CORNER --at
   vpk=0.3,0.8``) the bench gives the figures below. ``env_high_v`` is the 20 MHz envelope
   before the gap, which must be at least 0.18 V at 0.3 V peak at ss_cold.

   .. table:: Detector bench at reltol = 1e-5 with 10 ps steps, schematic

      =======  ========  ===========  ============
      corner   vpk (V)   error_pct    env_high_v
      =======  ========  ===========  ============
      tt       0.3       1.38         0.317
      tt       0.8       1.34         0.892
      ss_cold  0.3       1.21         0.344
      ss_cold  0.8       2.18         0.800
      ff_hot   0.3       2.41         0.299
      ff_hot   0.8       1.26         1.027
      =======  ========  ===========  ============

Crossings of the detector
   The detector bench was run at three crossings of the specification's ranges. The match
   holds at each, and the envelope stays below VDD - 0.1 V at 0.8 V peak.

   .. table:: Detector bench at the crossings, schematic

      ================================================  ========  ===========  ============
      corner                                            vpk (V)   error_pct    env_high_v
      ================================================  ========  ===========  ============
      ff_hot at 1.4 V (ff, 70 C, res and cap low)       0.3       1.95         0.282
      ff_hot at 1.4 V (ff, 70 C, res and cap low)       0.8       1.61         0.822
      ff, 1.4 V, 70 C, res and cap high                 0.3       1.00         0.295
      ff, 1.4 V, 70 C, res and cap high                 0.8       1.09         0.841
      ss, 1.95 V, -20 C, res and cap low                0.3       2.99         0.337
      ss, 1.95 V, -20 C, res and cap low                0.8       1.49         1.090
      ================================================  ========  ===========  ============

On-resistance of the mux
   The ENV leg of ``tgmux`` is weakest near 0.75 V at ss_cold, where both low-Vt devices are
   close to threshold. The ``sweep_mux_ron`` bench (``make sweeps``) holds Y 10 mV below A
   while A ramps from 0 to VDD, and gives at most 22.4 kohm at 0.75 V at ss_cold against the
   limit of 100 kohm, with 1.1 kohm at 0 V and 3.0 kohm at VDD.

REF and ENV started from 0 V after hold
   In hold the detector parked ENV at 0 V and the averager emptied C_avg. After HOLD fell,
   ENV rose slowly, because D2's gate sits about one threshold above ENV and so D2 gives
   only about twice the replica current, of which the sink and the current into R_avg take
   most. REF followed with a time constant of about 20 us at ss_cold. On the extracted
   slicer both start-up rows read 79.5 us at ss_cold and 0.8 V peak (see the slicer's note on
   the first edge after PD release). ENV is no longer parked, and in hold a low-Vt
   transmission gate ties REF to ENVM instead of emptying C_avg. In hold D2 works as a plain
   diode, a threshold weaker than with its gate lifted, so REF cannot start above the loaded
   envelope, which was the hazard that the emptied C_avg guarded against. With the
   extracted slicer the same ``startup`` run at ss_cold and 0.8 V peak then gives 48.1 us
   for both rows (``signoff sim signoff/demod.toml startup --corner ss_cold``). At 0.3 V
   peak it still reads 79.6 us, because the gap-to-edge delay there is over 1 us even when
   REF has settled (the row ``delay``).

Gap-to-edge delay 18 ns over at ss_cold
   Run C gave 1.018 us at ss_cold and 0.3 V peak. A copy of the decode bench with ENV, ENVM,
   REF and the slicer's nodes written out (``signoff sim`` at ss_cold and 0.3 V peak, the
   extracted slicer, integrator and discriminator) split the worst gap, the tenth short
   symbol, where REF has sagged to 0.285 V against 0.322 V of carrier-on envelope. Counted
   from the gap's start, ENVM crossed REF at 0.21 us and was 60 mV under it at 0.44 us; the
   slicer's class-AB node OAB crossed mid-rail at 0.94 us and CLK rose at 1.02 us. ENV fell
   at 0.26 V/us, which puts about 230 fF on the sink of about 60 nA at ss_cold, of which the
   hold capacitor XCH was 120 fF and the slicer's input, the mux and the wires the rest. XCH
   is now 60 fF. With this change and the next one together, the same run gives 0.963 us at
   ss_cold, and ``signoff sim`` of ``decode`` gives 0.915 us at tt and 0.885 us at ff_hot,
   with no decode error. By the sizes, the 20 MHz ripple on ENV grows from about 17 to 25 mV
   at tt (80 nA for 50 ns), which the slicer and R_avg C_avg average out; ``detector`` at
   ss_cold reads 2.27 and 2.43% at 0.3 and 0.8 V peak (limit 10%). The faster fall also
   brought ``modulated_current`` at tt and 0.3 V peak from 999 (a CLK rise over 1 us after
   its gap) to 0.560 uA.

REF started at 0.01 V after the supply ramp
   Run C read 79.6 us for both start-up rows at ss_cold and 0.3 V peak. In a copy of the
   ``startup`` bench with REF, ENV and the slicer's nodes written out (same corner and
   carrier, run C's circuit), HOLD fell about 13 us after the supply passed 1.4 V, but ENV
   stood at 0.01 V until then: the detector was held by HOLD, so D2 was a plain diode and
   the sink, already running on the bias, emptied ENV. REF, which tracks ENVM in hold,
   started from there and rose with a time constant of 12 to 15 us, to 0.257 V at the gap at
   47.4 us (edge 1.22 us after it) and 0.288 V at the gap at 59.9 us (edge 1.00 us after
   it). The detector now runs on PD instead of HOLD, so it works through the rest of hold,
   while the bias lines settle. Its port, HOLD in the plan's block table, is named PD and
   tied to the PD pin. With this change and the smaller XCH above, REF starts at 0.344 V,
   the envelope, and the same run reads 48.2 us for both rows (the change was not run
   alone). In that run the first two gaps still give no edge, because the slicer waits for
   its RDY timer: its lines settle about 15 us after HOLD falls, but RDY trips about 25 us
   after it at ss_cold. A smaller ready capacitor would give back about 9 us there; it was
   not changed, since the row holds with 12 us to spare and the cell is drawn.

Gap-to-edge delay over 1 us after a run of short symbols
   At 70 C with res and cap high, a gap that followed a long run of short symbols gave its
   CLK edge more than 1 us after the gap began. The ``gapdelay`` bench runs the channel
   through twenty short symbols at 0.3 V peak and reads the last four gaps, and its row
   ``delay_after_shorts`` in signoff/crossings.toml read 1.144 us at rc_high_hot,
   1.116 us at tt_rc_high_hot (tt, 1.5 V) and 1.060 us at ff_rc_high_hot. The ``decode``
   bench had not shown it. It runs nine short symbols after a steady carrier, and at these
   crossings only its errors are a row.

   A copy of the bench with ENV, ENVM, REF and the slicer's nodes written out split the
   worst gap at tt_rc_high_hot. Under a gap every 6.25 us REF settles 45 mV under the
   carrier-on envelope of 0.273 V. ENVM crossed REF 0.18 us after the gap began and fell at
   0.25 V/us until it reached the mean level of node A at about 0.4 us, when D2 ties ENV
   to A and ENV creeps on at 0.045 V/us. OAB crossed mid-rail at 1.08 us and CLK rose at
   1.12 us, so the slicer took about 0.7 us on an overdrive that grew from 40 to 85 mV.

   Single changes in the same bench gave the delays below at tt_rc_high_hot, with the
   slicer, integrator and discriminator extracted.

   .. table:: Delay after a run of short symbols, tt_rc_high_hot, 0.3 V peak

      ====================================================  ===========  =========================
      change                                                delay (us)   cost
      ====================================================  ===========  =========================
      none                                                  1.116
      sink of 10 units instead of 8                         1.042        ENV_high 0.27 to 0.20 V
      hold capacitor XCH removed                            1.025        see attempt 2
      slicer bias 1.5 times (IBSLC)                         0.899        about 90 nA (estimate)
      coupling capacitor XCC halved                         1.152        REF sags 51 mV
      D2 gate feed of 5 units instead of 7                  1.037        ENV_high 0.16 V
      ====================================================  ===========  =========================

   A slicer line of 1.25 times, made as one W = 1.25 um output device in the bias cell, read
   1.137 us. That run is not explained. The 1.5 times line above adds a second output device
   of W = 0.5 um.

   The slicer's speed dominates, but a faster slicer needs supply current that ff_hot does
   not have (``modulated_current`` read 0.797 uA there against 0.8 uA). The sink draws its
   current from the field and the capacitance on ENV costs nothing, so the repair takes
   load off ENV. A faster or deeper fall also deepens REF's sag, which is why halving XCC
   did not help. Three attempts are recorded.

   1. A larger sink. Eleven units gave 0.949 us at both 1.4 and 1.5 V crossings and
      twelve 0.885 to 0.900 us, but the envelope at 0.3 V peak fell to 0.15 to 0.16 V and
      0.11 to 0.12 V there, and ff_hot rose from 0.891 to 0.974 us with eleven. Not kept.
   2. XCH removed, with ten sink units. Both hot crossings read 0.948 us, but the
      ``detector`` bench, whose ENV carries no slicer, read 17 to 39% off the 869 MHz
      envelope. XCH at 40 fF keeps that bench at 7.9% at ff_hot, and 30 fF read 10.5%.
   3. The slicer's NMOS pair takes its 4:1 ratio in length on the INN side. Six of the
      eight INP units added capacitance to ENV and little gm at its low common mode. With
      two INP units of W = 2 um, L = 2 um and two INN units of L = 8 um, and XCH at 40 fF,
      the row read 0.969, 0.983 and 0.990 us at tt_rc_high_hot, rc_high_hot and
      ff_rc_high_hot. The longer units' lower threshold cost 10 mV of built-in offset at
      high common mode, and 30 samples at ss_cold gave a margin of 4.96 mV there against
      8 mV. L = 12 um read 0.988, 0.998 and 1.025 us, and its sample draw gave 7.12 mV of
      margin at 0.1 V. L = 10 um is kept.

   Run R (below) reads 0.976, 0.991 and 1.011 us at tt_rc_high_hot, rc_high_hot and
   ff_rc_high_hot, so ff_rc_high_hot stays open in signoff/pending. The ``delay`` row moved
   from 0.913, 0.962 and 0.885 us to 0.788, 0.823 and 0.815 us at tt, ss_cold and ff_hot,
   the worst ``detector_match`` from 5.14 to 7.92% (ff_hot, 0.3 V peak), and the worst
   built-in offset margin from 9.82 to 12.80 mV. The slicer alone reads an offset sigma of
   5.84, 7.03 and 6.17 mV (``slicer_offset_sigma``, limit 8 mV) against 5.43, 6.52 and
   5.25 mV before.

Supply current
--------------

Current under a reader's command
   The ``active`` bench also runs a gap every 6.25 us and prints ``modulated_ua``, the
   average supply current over eight short symbols after four symbols of settling. Every
   gap in that window must give exactly one CLK rise, or the figure reads 999. The figures
   below are from ``signoff sim signoff/demod.toml active --corner CORNER --at vpk=0.3,0.8``
   on the schematic.

   .. table:: Supply current with a steady carrier and with a gap every 6.25 us

      =======  ========  =================  ==================
      corner   vpk (V)   supply_ua (uA)     modulated_ua (uA)
      =======  ========  =================  ==================
      tt       0.3       0.388              0.414
      tt       0.8       0.406              0.431
      ss_cold  0.3       0.332              0.356
      ss_cold  0.8       0.349              0.366
      ff_hot   0.3       0.549              0.738
      ff_hot   0.8       0.566              0.684
      =======  ========  =================  ==================

   At ff_hot the edges add 0.74 pC a gap at 0.8 V peak and 1.18 pC at 0.3 V peak, where the
   budget allows 0.75 pC, so the margin to 0.8 uA is only 0.06 uA. A copy of the bench with
   a sense source on each block's supply split that charge at ff_hot. The slicer takes
   0.91 pC a gap at 0.3 V peak and 0.49 pC at 0.8 V peak, and the integrator 0.27 pC at
   both, while the other blocks add nothing. The slicer's class-AB node OAB falls in 133 ns
   (10 to 90%) at 0.3 V peak against 74 ns at 0.8 V peak, and rises in 37 and 24 ns, so the
   extra charge is crossbar current in the inverter that OAB drives.

Modulated current read before REF had settled
   In run D ``modulated_current`` read 999 at ss_cold and 0.3 V peak. The bench starts from
   the operating point, where the carrier is not rectified yet, so REF starts near 0 V and
   rises with a time constant of 12 to 15 us at ss_cold. With the gaps from 20 us the CLK
   rises came 1.46 us after the first gap and 1.07 to 0.98 us after the averaged ones, so
   the figure measured REF's start-up and not a settled command. The gaps now start at
   60 us. The edges then come 0.74 us after the first gap and settle to 0.97 us, and the
   figure reads 0.490 and 0.508 uA at ss_cold (``signoff sim signoff/demod.toml active
   --corner ss_cold``); tt and ff_hot are unchanged.

Charge a gap on the extracted core
   With the slicer, integrator and discriminator extracted, ``modulated_current`` at ff_hot
   and 0.8 V peak reads 0.824 uA (limit 0.8 uA) against 0.593 uA with a steady carrier, so
   the edges add 1.44 pC a gap, twice the schematic's 0.74 pC. A copy of the ``active``
   bench with a sense source on each block's supply (``signoff sim`` at ff_hot and 0.8 V
   peak, extracted cells) puts 0.70 pC of it in the integrator, 0.42 pC in the
   discriminator and 0.32 pC in the slicer. Almost all of the integrator's share comes in
   the 250 ns after each CLK edge (0.34 pC at the rise, 0.385 pC at the fall), and it is
   the charge of the one-shot's clock-driven nets, each of which carries 26 to 41 fF of wire
   through the shared logic channels to the spines (209 fF for the six nets). The three
   attempts, each measured with that bench:

   ========================================================== ===================================
   change                                                     modulated current, ff_hot, 0.8 V
                                                              peak, and what else moved
   ========================================================== ===================================
   1: hold capacitor on ENV halved (kept, see the gap-to-edge 0.824 uA, unchanged; 0.560 uA at
   delay note)                                                tt and 0.3 V peak, where it read 999
   2: the one-shot's DELAYB inverter made long (L = 4 um),     0.829 uA, integrator 0.74 pC a gap;
   against crossbar current on the slow node                  not kept, since the charge is the
                                                              nets' own capacitance
   3: the one-shot drawn as its own pair of rows with local   0.780 uA, integrator 0.44 pC a gap
   spines (83 fF on the six nets), XCT widened to keep the    (met); not kept, because the decision
   boost time                                                 time moved, see below
   ========================================================== ===================================

   Attempt 3 meets the row but moves the decision time at code 5 from 9.37 to 9.80 us at tt
   (nominal), and ``decision_spread`` at rc_high_hot from 12.09 to 12.44 us (limit
   12.25 us, 30 samples). The old channels ran CLKB1 and CLKB3 beside RAMP with 5.7 fF
   between them, so each CLK fall lifts RAMP by about 28 mV at ff_hot before the crossing,
   and the committed code was chosen with that kick in place (see the clock kick on RAMP in
   the integrator's notes). Attempt 3 also brings RESET to within 0.2 to 0.4 ns of the
   discriminator's CLKI edge at ff_hot, against about 3 ns before. Drawing the one-shot
   apart therefore needs more delay before RESET and the trim code chosen again on the new
   cells; it is kept on a branch and not in the product.

Supply peaks at start-up
   The ``startup`` bench reads supply peaks of 137 uA at tt (0.3 V peak) and 368 uA at ff_hot
   (0.8 V peak). Copies of the cells with a sense source on each suspect device, in a
   shortened start-up deck that is not kept (140 and 406 uA), traced every peak to one of the
   two HOLD edges, each lasting under 10 ns:

   * When HOLD falls, the integrator and the discriminator each discharge their 10 um by
     10 um HOLDLATE capacitor XCL, which is returned to VDD, through XMLN. This draws 107 uA
     and 0.35 pC in each cell at ff_hot (54 uA at tt).
   * When PD rises, the bias drives the HOLD net through XMH5 (120 uA) and pulls the gates of
     its PMOS mirror to VDD through XMOFFP (40 uA, 0.37 pC). At the same time HOLD turns on
     the pull-ups of the integrator (XMHP, 53 uA), the discriminator (XMHS, 53 uA) and the
     parking switches of the slicer (68 uA in all).

   Each edge moves 0.45 to 0.95 pC, which lowers the 100 pF field supply of the benches by
   less than 10 mV, so no device was changed for them. A longer XMLN in the integrator and
   the discriminator would spread the largest peak over more time without changing its
   charge.

   The ``startup`` bench also prints ``charge_nc``, the charge that the supply gives from the
   start of the ramp to 60 us after it passes 1.4 V. It reads 0.044 nC at tt and 0.3 V peak,
   and 0.054 nC at ff_hot and 0.8 V peak.

Slicer
------

Output gates stuck at the rails
   Between gaps the class-AB gates A and B ran into the rails, and each edge cost 1 to 2 us
   of recovery. Two low-Vt PMOS diodes clamp A and one standard-Vt NMOS diode clamps B near
   their quiescent levels.

Starved mirror branch
   With 15 nA bottom sinks under a 20 nA PMOS tail the folded nodes collapsed. The sinks are
   now 25 nA, which in turn raised the top mirror's share of the offset (sigma from 4.2 to
   about 8 mV at 0.1 V). That trade is still open.

Clamp tries on A and B
   A long diode put 70 fF on A; an NMOS follower from VDD did not track and at ff_hot cut the
   built-in offset to 1 to 9 mV with 23 uA of crossbar current. A low-Vt PMOS follower on B
   held OUT high, and a two-NMOS stack slowed the delay by half. The clamps above replaced
   them.

Built-in offset lost at ff_hot
   A class-AB PMOS of L = 0.35 to 0.5 um had only 0.08 to 0.16 V of source-gate drop at
   ff_hot, so A could not turn the output off. L is now 1 um. A half-width PMOS reference
   diode against full-width copies made the tail ratio corner-dependent and also cost the
   offset at ff_hot; the diode now uses the same unit as its copies.

False CLK pulse after HOLD falls
   The PMOS-side bias lines settle after IB, so OUT gave one false high pulse after HOLD
   fell (4.5 us wide at tt); the channel start-up bench showed it 7.3 us after the ramp and
   1.5 us after PD release. A copy of the PMOS bias current now charges a 90 fF node that
   trips a snapping inverter, and until it trips A is held high and OAB low. The ready time
   tracks the bias lines: 3.1 us after HOLD falls at tt, 9.5 us at ss_cold, 1.0 us at
   ff_hot. It draws no static current, and the node is emptied while HOLD is high.

Offset dominated by the top mirror
   A sensitivity run showed that the low-Vt top mirror, which also carries the sink current,
   was the largest offset source (sigma 7.65 mV at 0.1 V). It is now a standard-Vt PMOS of
   W = 0.55 um, L = 14 um; L = 20 um matched better but was 35% slower, L = 10 um matched
   worse. The PMOS INN side is now 11 units of W = 4 um, L = 4 um, whose gate area sits on
   REF where it costs no speed, and the NMOS ratio is 6:2. Sigma is now about 5 mV at tt.

Built-in offset lost with long NMOS units
   Longer low-Vt NMOS units on the INN side dropped the built-in offset at high common mode
   from 27 to 13 mV, because a long low-Vt NMOS carries more than half the current of a
   short one. The INN side stays short and one INP unit was added instead. A stacked L = 40
   um mirror also lost the offset at high common mode, for lack of headroom.

Leaky parking switches at ff_hot
   Low-Vt switches on the nanoampere nodes leaked enough at ff_hot to dominate the offset
   (sigma 178 mV at 0.1 V, one sample with no edge). They are now high-Vt PMOS or
   standard-Vt NMOS. The sigma at ff_hot and 0.1 V was still 11.8 mV after this fix (see
   the next note).

PMOS pair in triode at ff_hot
   At 0.1 V common mode and ff_hot the PMOS pair kept only 31 mV between its tail (0.198 V)
   and the folded nodes (0.167 V), so the pair sat in triode and the cascode and output
   devices showed through. The sigma was 11.8 mV in the offset bench (30 samples). The
   pair's wells now go to VDD, and the body effect lifts the tail to 0.48 V there. A
   sensitivity run (each gate moved by 1 mV, weighted by the kit's Pelgrom figures) fell
   from 13.2 to 5.2 mV, and the offset bench now gives 3.9 mV.

Kick loop removed
   The two detectors on OAB that kicked A and B through 1 um plates loaded both nodes, and
   the slicer was faster without them: 249, 274 and 249 ns against 329, 404 and 274 ns
   for a 100 mV step from balance at tt, ss_cold and ff_hot (nominal, no mismatch). Without
   the kick OAB rose in 97 ns at ff_hot and the buffer drew 0.87 pC an edge, so a
   current-starved Schmitt stage now squares OAB. At 80 nA it added 100 to 160 ns, because
   X fell slowly into a high-Vt inverter. At about 0.3 uA, with a standard-Vt PMOS in the
   next inverter, it adds 20 to 40 ns and the edge charge is 41 to 135 fC.

Slicer delay over 0.35 us
   The 100 mV step from balance at 0.1 V common mode took 389, 403 and 514 ns on the first
   cut (tt, ss_cold, ff_hot, nominal). The time goes into slewing A and B about 0.15 V from
   their clamp levels on the INN half of the P tail current. The attempts, all nominal:

   ========================================================= ===================== ==========
   change                                                    tt / ss_cold / ff_hot supply, tt
   ========================================================= ===================== ==========
   first cut                                                 389 / 403 / 514 ns    138 nA
   PMOS wells to VDD                                         329 / 404 / 274 ns    137 nA
   tails from 20 to 30 nA, sinks from 25 to 37.5 nA          289 / 354 / 244 ns    174 nA
   kick loop out, Schmitt stage, wider cascodes and B clamp  269 / 299 / 289 ns    172 nA
   top mirror L = 20 um                                      309 / 344 / 339 ns    172 nA
   tails of 40 nA and sinks of 50 nA                         249 / 279 / 259 ns    213 nA
   ========================================================= ===================== ==========

   The longer mirror was slower and the larger currents broke the 200 nA budget, so neither
   was kept. With mismatch (offset bench, 30 samples) the kept design reached 0.354, 0.414
   and 0.354 us at worst with the first cut's wire loads, and 0.293, 0.333 and 0.333 us
   once the cell was drawn and those loads were removed. The drawn cell itself misses the
   row (see the wire loads below).

Built-in offset margin at ff_hot and high common mode
   At VDD - 0.1 V and ff_hot the mean offset was 24.4 mV with a sigma of 6.3 mV, so the
   mean less 3 sigma was 5.5 mV against 8 mV. A sits only 0.19 V below VDD there, which
   leaves the A cascode 10 mV of drain voltage, and the class-AB devices reach the input
   with a gain of about 10. Two more INP units on the NMOS side (8 against 2) raise the
   mean there by about 10 mV, and the margin is now 19.1 mV. A standard-Vt lower half of
   the VCN stack gave the sinks 25 mV more drain voltage at ss_cold and a faster step
   there, but it raised this sigma to 8.5 mV, so it was not kept.

Results on the schematic
   The offset bench at 30 samples gives the figures below, with the schematic's wire loads
   removed because the cell is drawn. Every row of the slicer is met on the schematic.

   ========= ================== ================== ================== =============
   corner    sigma low/mid/high mean low/mid/high  mean less 3 sigma  worst delay
   ========= ================== ================== ================== =============
   tt        4.7 / 2.8 / 4.3 mV 31.5 / 38.4 / 40.3 17.5 / 30.0 / 27.4 0.293 us
   ss_cold   6.1 / 3.3 / 5.2 mV 27.5 / 32.9 / 34.2  9.3 / 23.0 / 18.5 0.333 us
   ff_hot    4.5 / 3.4 / 5.2 mV 35.4 / 40.4 / 34.7 22.1 / 30.1 / 19.1 0.333 us
   ========= ================== ================== ================== =============

Supply current over 200 nA away from 0.1 V
   With both pairs at 30 nA the slicer draws 185, 235 and 214 nA at tt with INP 50 mV
   above INN at 0.1 V, VDD/2 and VDD - 0.1 V (schematic, nominal), against the 200 nA of
   the block budget. The NMOS pair adds its tail and the same again through the top mirror
   once it conducts. An NMOS tail of 20 nA gave 185, 218 and 196 nA. Halving the feeds of
   the VGP, VGN, VCP and VCN lines as well gave 156, 187 and 164 nA, but the step from
   balance then took 318, 334 and 328 ns (tt, ss_cold, ff_hot, nominal), which leaves no
   room for mismatch under 0.35 us, so neither was kept. This is still open.

Wire loads of the drawn slicer
   The first cut estimated 1 to 3 fF of wire on each net. The drawn cell puts 12 to 17 fF
   on A, B and OAB, about 30 fF on X, Y and Z and 30 to 50 fF on the folded nodes and the
   P tail (Magic, capacitance only). Extracted, the offset bench gives a worst delay of
   1.01, 1.23 and 1.05 us (tt, ss_cold, ff_hot) and a mean less 3 sigma of 3.3 mV at
   0.1 V and ss_cold, and the decode bench at tt and 0.3 V peak gives a gap-to-edge delay
   of 1.46 us against 0.72 us on the schematic. Every clock edge then comes more than 1 us
   after its gap, so the start-up bench finds no correct first edge at tt (999 us for both
   figures). Loads added one group at a time to the
   schematic at ss_cold cost 210 ns for 15 fF on A and B, 155 ns for 25 fF on X, Y and Z
   and 12 ns for 17 fF on OAB. With 5 to 10 fF on the output nodes the step still takes
   0.44 to 0.60 us. The attempts, each a nominal step run on the extracted cell:

   =================================================================== =====================
   change                                                              tt / ss_cold / ff_hot
   =================================================================== =====================
   one track a net, all inter-row wires on met3 spines at the far left 0.97 / 1.09 / 1.03 us
   signal nets on the tracks and spines nearest the devices, output    0.86 / 0.97 / 0.93 us
   stage in rows of its own
   wide output devices folded, output cascodes beside the output        0.84 / 1.01 / 0.89 us
   stage, signal tracks between quiet ones
   about three times the Schmitt stage's starved current               0.87 / 1.06 / n.a. us
   low-Vt PMOS in the Y inverter                                        0.76 / 0.87 / 0.83 us
   P tail and sinks doubled                                             0.68 / 0.80 / 0.65 us
   =================================================================== =====================

   The starved current made no difference, because X follows OAB through the input NMOS.
   The low-Vt inverter drew 0.38 to 0.99 pC an edge and 44 nA more at ff_hot, so it was
   not kept. Doubling the P tail and the sinks raised the supply current to 276 nA at tt and
   still left twice the delay, so it was not kept either. The row ``slicer_delay`` is missed
   on the extracted cell. The output stage
   needs more current into A and B, or less swing on them, against loads of this size.

Output stage strapped beside its devices
   The output stage now sits in two rows of its own, with the mirror branch (XMS1 to XMS8)
   at their left end. The nets A, B, OAB, X, Y, Z, ML and BL have no spine. Each has a met1
   strap in the channels between the two rows, cut to the span of its own terminals, and
   the straps of one net meet on a met2 riser in a column between the mirror branch and the
   class-AB devices (A, B, OAB, ML, BL) or just before the Schmitt stage (X, Y, Z). Every
   other net of these rows leaves on the outer side, so the rows close up around the
   straps. The wire figures below are the Cw lines of ``signoff extract
   signoff/slicer.toml slicer`` summed over each net, and the delay is the worst of 30
   samples of the offset bench at tt on the extracted cell. Every step is clean in DRC and
   matches in LVS.

   ================================================= ======================== ===========
   change                                            A / B / OAB / X / Y / Z  worst delay
   ================================================= ======================== ===========
   spines at the left (previous drawing)             13 / 12 / 17 / 30 / 34 / 1.01 us
                                                     32 fF
   output rows with local straps and one riser       9.6 / 9.1 / 12.3 / 12.1  0.73 us,
   column                                            / 17.2 / 18.6 fF         OUT chatter
   opposite swings never on adjacent straps, OUT     8.9 / 8.6 / 11.2 / 12.2  0.71 us
   behind a supply track                             / 17.2 / 19.8 fF
   second riser column for X, Y and Z                8.8 / 8.5 / 11.9 / 8.0 / 0.69 us
                                                     11.2 / 11.9 fF
   folded-node and tail spines beside their devices  9.1 / 8.8 / 12.0 / 8.0 / 0.67 us
                                                     11.2 / 11.9 fF
   other nets of the output rows to the outer        7.7 / 7.7 / 10.3 / 6.3 / 0.63 us
   channels                                          9.6 / 11.6 fF
   risers 1 um apart                                 7.1 / 7.1 / 10.2 / 6.1 / 0.57 us
                                                     9.1 / 11.6 fF
   ================================================= ======================== ===========

   The local spines cut the folded nodes from 24, 18.5, 29 and 47 fF to 20, 14, 19 and
   38.5 fF (TLF, TRF, BLF, BRF) and the tails from 39 and 31 fF to 34 and 25 fF. Three
   tries were not kept. Separate strap halves for the two rows put 13.2 fF on A, because
   every drop then crossed a full channel. Keeping a device's drain and gate drops apart
   raised OAB to X coupling to 3.3 fF. A track pitch of 0.5 um gained only 0.1 fF on A.
   Putting the straps of each net on the far side of the channel of the row with fewer of
   its terminals gave 6.7 fF on A and 6.9 fF on B, but the worst delay at tt rose to
   0.63 us, so it was not kept either.

Results on the extracted cell
   The offset bench at 30 samples on the strapped drawing gives the figures below. The
   offset rows are met at every corner and common mode, and ``slicer_delay`` is missed at
   every corner. The decode bench at tt and 0.3 V peak decodes without error, with a
   gap-to-edge delay of 1.075 us (1.46 us on the previous drawing) against the 1 us of
   the row ``delay``.

   ======= ================== ===================== =========== =================
   corner  sigma low/mid/high mean less 3 sigma     worst delay delay range
   ======= ================== ===================== =========== =================
   tt      4.0 / 2.5 / 3.8 mV 16.4 / 29.4 / 26.8 mV 0.571 us    0.431 to 0.571 us
   ss_cold 4.8 / 2.8 / 4.4 mV 9.0 / 22.5 / 18.0 mV  0.623 us    0.451 to 0.623 us
   ff_hot  4.0 / 2.9 / 5.0 mV 22.4 / 31.7 / 21.0 mV 0.670 us    0.470 to 0.670 us
   ======= ================== ===================== =========== =================

Where the delay still goes
   On one sample (tt, sample 4) the extracted deck was rerun by hand with groups of Cw
   lines removed. It gave 0.53 us as extracted, 0.23 us with no wire, 0.33 us without the
   wire on A and B, 0.40 us without the wire on OAB, X, Y and Z, and 0.49 us without
   either the folded nodes and tails or ML, BL and CM. Note that the hand run does not
   reproduce the figure of ``signoff sim`` for the same sample (0.67 us), so only the
   differences should be used. The 7 to 9 fF left on each of A and B cost about 0.2 us,
   and the row ``slicer_delay`` needs nearly all of it removed, which a drawing with
   channels of shared tracks between the two rows cannot reach. The next step is a hand-drawn output block whose
   class-AB devices share diffusion and touch their straps directly.

OUT chatter from coupled output edges
   The first strapped drawing ran the straps of OAB and X side by side (3.0 fF between
   them) and OUT next to TRF and BRF (1.9 and 1.6 fF). Each OUT edge kicked the slow nodes
   back across the trip, and OUT gave two extra edges 100 to 200 ns apart in 3 of 30
   samples at tt, so those samples had no offset figure. An empty lane or a quiet track now
   separates straps that swing against each other, and OUT runs on the far side of the
   channel behind the supply track. The chatter has not been seen since.

Drawn slicer
   The cell is drawn by layout/slicer.py in six rows: standard NMOS bias, the low-Vt NMOS
   pair, the NMOS output stage, the PMOS output stage, the low-Vt PMOS pair and the PMOS
   bias. Each pair is in common centroid with a dummy at each end, and the sinks are split
   in halves placed ABBA. Away from the output stage each net has its own met1 track in
   the channel beside a row and met2 drops to it from every terminal. Nets that span rows
   meet on a met3 spine, at the left for the bias lines and ports and beside the devices
   for the folded nodes and tails. The class-AB output group is placed by hand between the
   mirror branch and the Schmitt stage (see the next note). The cell is clean in the
   KLayout and Magic decks and matches its schematic, with an area of 12,763 um2.

Output group drawn as one block
   The output group (XMS4, XMS8, XMA1, XMA2, XMC1 to XMC3, XMO1, XMO2, XMK2, XMK3, XMK6,
   XMW1, XMW2 and the Schmitt inputs XMT1 and XMT4) no longer shares the channel straps.
   Its NMOS devices sit on the NMOS output row with their gate bars up, its PMOS devices on
   a short row of their own just above with their bars down, and A, B, OAB, CM and X run on
   met1 lines in the 2.5 um gap between the two rows of bars, with an empty lane between
   OAB and B. Every other terminal of the group drops to the channel below its row. XMT2 is
   now three fingers, so its gate (IB) leaves below as well and no track of the channel
   above the NMOS row crosses the group. The wire on each net, summed from the Cw lines of
   ``signoff extract signoff/slicer.toml slicer``, is below. The devices are not merged on
   shared diffusion, so A still spans about 9 um across the six PMOS devices that touch it.
   The cell stays clean in DRC and matched in LVS (``signoff run signoff/slicer.toml
   --only drc,lvs``), and its own row, the offset sigma at 0.1 V on a 10 nA bias, reads
   5.44, 6.54 and 5.25 mV at tt, ss_cold and ff_hot over 30 samples (``signoff sim
   signoff/slicer.toml slicer --samples 30``), against 8 mV.

   ====================================== ====== ====== ====== ====== ======= ======
   drawing                                A      B      OAB    X      TRF     TLF
   ====================================== ====== ====== ====== ====== ======= ======
   straps in the channels (previous)      7.1 fF 7.1 fF 10.2   6.1    14.9    21.3
   group at the right end of the rows     4.9    4.3    3.4    7.6    18.1    21.1
   group beside the cascodes (kept)       5.0    4.5    3.5    5.7    13.4    21.2
   ====================================== ====== ====== ====== ====== ======= ======

Slicer delay after the output group
   The row ``slicer_delay`` (worst of 30 samples of the offset bench, at most 0.35 us) is
   still missed on the extracted cell. One sample at tt (sample 11 of the group at the
   right end, 0.591 us) was rerun by hand with groups of Cw lines removed. It gave 0.333 us
   with no wire at all, so that sample misses the row even as drawn with no wire, and
   0.511 us without A and B, 0.525 without OAB, 0.531 without X, 0.511 without TLF and TRF
   and 0.551 without BLF and BRF. Note that a hand run only reproduces ``signoff sim`` with
   signoff's ngspice start-up file (``set ngbehavior=hsa``). The three recorded attempts,
   each a ``signoff sim signoff/demod.toml offset --samples 30`` run on the extracted cell:

   ================================================== ===================== ===============
   change                                             worst delay, tt /     mean less 3
                                                      ss_cold / ff_hot      sigma at 0.1 V,
                                                                            tt / ss_cold
   ================================================== ===================== ===============
   straps in the channels (previous drawing)          0.571 / 0.623 /       16.4 / 9.0 mV
                                                      0.670 us
   1: output group drawn as one block (kept)          0.543 / 0.631 /       16.9 / 9.8 mV
                                                      0.550 us
   2: VGP and VGN feeds doubled (XMB4 and XMB9 at     0.570 us at tt        21.2 mV at tt,
   W = 1 um), XMO1 at W = 0.84 um and the INP                               sigma 6.7 mV
   PMOS units at L = 3 um to keep the built-in
   offset
   3: VGP and VGN feeds doubled alone                 0.471 / 0.531 us      8.8 / 3.5 mV
   ================================================== ===================== ===============

   Single-sample runs on the worst tt sample showed that almost every change that speeds
   the step also lowers the built-in offset, which raises the overdrive of a 100 mV pull.
   A wider B clamp, a low-Vt B clamp, four times the VGP feed and a wider XMO1 gave 0.49,
   0.39, 0.31 and 0.37 us with the built-in offset of that sample at 26, 6, 14 and 23 mV
   (0.543 us and 41 mV as drawn). The worst sample is always the one with the largest
   offset, about 60 mV of overdrive, and the low common mode at ss_cold leaves less than
   2 mV of margin on the built-in offset. Attempt 3 broke that margin, and attempt 2 raised
   the sigma, and both add 20 nA or more to a supply that is already over its 200 nA
   budget at VDD/2, so neither was kept. The row needs a faster output stage at the same
   current, for example a class-AB pair whose quiescent point sits nearer the trip.

Channel rows on the extracted slicer
   The channel configuration now simulates the extracted slicer beside the extracted
   integrator and discriminator, and cells/demod.spice carries wire estimates on the
   slicer's ports (ENVM, REF, CLK, IBSLC and HOLD), each the run from the port's label to
   the cell's left edge plus the run to the next cell at 0.1 fF/um. Every pattern decodes
   without error at the three corners and four carrier levels. The gap-to-edge delay at
   0.3 V peak is 0.969, 1.018 and 0.929 us at tt, ss_cold and ff_hot, so the row ``delay``
   is missed by 18 ns at ss_cold. Both start-up rows are missed at ss_cold (see the next
   note). Each figure below is one ``signoff sim signoff/demod.toml BENCH --corner C`` run.

   ==================================== ================ ================ ================
   figure                               tt               ss_cold          ff_hot
   ==================================== ================ ================ ================
   decode errors, 0.3 / 0.45 / 0.6 /    0 / 0 / 0 / 0    0 / 0 / 0 / 0    0 / 0 / 0 / 0
   0.8 V peak
   gap-to-edge delay, 0.3 V peak        0.969 us         1.018 us         0.929 us
   worst delay, 0.45 to 0.8 V peak      0.827 us         0.942 us         0.662 us
   startup_supply, 0.3 / 0.8 V peak     35.9 / 35.9 us   79.6 / 79.5 us   23.2 / 23.2 us
   startup_pd, 0.3 / 0.8 V peak         48.3 / 35.9 us   79.6 / 79.5 us   48.1 / 48.0 us
   supply current, 0.3 / 0.8 V peak     0.411 / 0.436 uA 0.347 / 0.374 uA 0.572 / 0.593 uA
   modulated current, 0.3 / 0.8 V peak  999 / 0.584 uA   999 / 999        0.794 / 0.819 uA
   power-down current                                                     3.5 nA
   slicer offset sigma at 0.1 V         4.29 mV          5.28 mV          4.19 mV
   offset mean less 3 sigma at 0.1 V    16.9 mV          9.8 mV           21.8 mV
   worst slicer delay (30 samples)      0.543 us         0.631 us         0.550 us
   ==================================== ================ ================ ================

   A modulated current of 999 means that a CLK rise in the averaged window came more than
   1 us after its gap. In those runs the delay falls from 1.28 to 0.99 us (tt, 0.3 V) and
   from 1.45 to 0.82 us (ss_cold, 0.8 V) over the first twelve gaps, while REF settles to
   the average of a short-symbol envelope.

First edge after PD release on the extracted slicer
   On the extracted slicer ``startup`` at ss_cold reads 79.6 and 79.5 us for both rows at
   0.3 and 0.8 V peak. The CLK rises after PD release come 1.29, 1.03 and 1.02 us after the
   gaps at 47.4, 59.9 and 66.15 us, and settle to about 0.93 us. A shortened release deck
   at ss_cold and 0.8 V peak (PD held 20 us, then the same gaps, every slicer line saved)
   shows that the slicer's own lines are not the cause. HOLD falls 15.5 us after PD, and
   the slicer's bias, cascode and class-AB lines settle within 10 us of that. REF, which
   starts from 0 V when HOLD falls, lags ENVM by 174 mV at the 47.4 us gap and by 115 mV at
   the 59.9 us gap, so the gap spends 0.64 and 0.43 us pulling ENVM down to REF before the
   slicer's own 0.63 to 0.67 us begins. REF settles with a time constant of about 20 us
   there, against 16 us for R_avg and C_avg alone, because the slicer's INN input adds
   0.32 to 0.46 pF to C_avg (an AC run of the extracted slicer at ss_cold, from 0.1 to
   1.3 V common mode). That load came with the eleven long PMOS INN units of the offset
   rework, and it is the likely reason why the row moved from 48.4 to 60.7 us on the
   schematic (the slicer before the rework was not rerun). The same
   release deck with C_avg made smaller by that load gave 1.18 us at the 47.4 us gap
   instead of 1.31 us, so removing the load alone does not meet the row. It needs REF to
   start near the envelope when HOLD falls, or a slicer whose delay at ss_cold is about
   0.3 us shorter, and a lighter INN side would cost the offset margin at 0.1 V, which
   has 1.8 mV left at ss_cold. The averager now starts REF at the envelope (see REF and
   ENV started from 0 V after hold).

Integrator and discriminator
----------------------------

The decision time is R_th C_i I_t/I_r plus the comparator's delay. I_r and I_t come from one
array of 25 PMOS units (W = 2.5 um, L = 20 um, 2 nA each) in the integrator, which sends I_t
to the discriminator on ITH. One unit is the array's diode, three give I_r and 21 give I_t,
so the ratio rests on 150 and 1050 um2 of matched gate. C_i is one 10 um by 10 um plate.
R_th is 17 base segments of res_high_po (W = 0.35 um, L = 160 um) with a binary trim of 36,
72 and 144 um, about 1.3% of the decision time a step. The comparator is a low-Vt PMOS pair
with a mirror load and one high-impedance node, followed by an NMOS gain stage with an 18 nA
load. While CLK is high an NMOS switch joins the mirror's diode node LEFT to the output node
DECIDE, so every ramp starts the comparator from the same state. Its tail and gain-stage
load mirror from a gate SOURCE that is kicked to VSS when HOLD falls, like the array gate
below.

The array gate holds about 4 pF, which its 2 nA diode cannot bring down from VDD in useful
time. When HOLD falls, a short kick pulls the gate to VSS, and for about 5 to 15 us (the
boost, timed by a copy of IB emptying a small MIM) the 21 threshold units are diodes on their
own copies of IB, so the gate settles back from above about twenty times faster than on the
diode alone. While HOLD is high the gate is at VDD, the diode branch and every sink are
open, and nothing draws current.

Both cells are drawn by layout/integ.py and layout/discrim.py. Devices sit in rows that end
on one line, each row's terminals reach a channel of met3 tracks (one a net) on met2
columns, and nets that leave a channel run on met4 spines to the right of the rows. The
MIMs sit under their own spines below the rows. The array is five rows of seven units with
a dummy at each end of every row, the ramp units on a diagonal through the centre. The
comparator pair is drawn as four W = 4 um halves in the order ITH, RAMP, RAMP, ITH with a
dummy at each end, and its mirror, gain stage and output face it across one channel. R_th
is one bank of 21 vertical segments with two dummies at each end. The trim segments are
interleaved with the base segments about the centre of the bank (TRIM2's two halves at the
fifth place from each end, TRIM1 and TRIM0 on either side of the middle base segment), so
the trim steps share the base's centroid. Segments that sit side by side in the chain are
joined head to head by met1, the others meet on met3 tracks above and below the bank, and
the implant and resistor markers cover the whole bank so that the shorter trim segments leave
no notch. The discriminator's IB and SOURCE run between VSS shield tracks (see the Bias
section).

Short reset pulse
   An 8 ns one-shot left RAMP 0.16 V above ground after a reset from 1.5 V. A longer NMOS
   and a 5 um by 5 um MIM load give about 25 ns.

Decision time that depended on the symbol history
   Cross-coupled comparator loads (0.7 and 0.84 of the diodes) latched deeply, and three
   successive ramps decided at 7.1, 10.0 and 11.4 us. The loads are now plain diodes with a
   small capacitive feedback from the output inverter.

Steeper first ramp after an idle RAMP
   The mirror gate was disturbed when RAMP was reset from VDD, and the first ramp was 15%
   steeper. A cascode with its gate on VSS and a two-diode clamp near 1 V fix it.

Nonlinear capacitance on RAMP
   A W = 8 um, L = 8 um comparator pair added about 0.3 pF of gate capacitance to RAMP.
   The pair is now W = 4 um, L = 4 um.

DATA buffer leakage
   A standard-Vt short-channel PMOS in the DATA buffer leaked 74 nA at ff_hot with DATA low.
   It is now a high-Vt device.

DATA stuck low for 95 us after the supply ramp
   The channel start-up bench gave its first correct edge at 79 us (tt, 0.3 V peak)
   because DATA stayed low through the whole phase after the ramp, although CLK was right.
   The PMOS mirror gates of the integrator and discriminator were held at VDD by HOLD and
   had to come down about 0.95 V on 10 nA and 2.5 nA branches, which takes over 100 us.
   The pull-up now acts for only about 0.3 us after HOLD rises, and a sink of seven times
   the mirror current, drawn from IB and on only while HOLD is high, pulls both gates below
   their operating points during the bias kick. Both then settle from above at similar
   rates, so I_t/I_r is right from the first ramps. The first correct edge now comes at
   23.3 us.

Power-down current without the pull-up
   With the HOLD pull-up removed entirely, the mirror gate stayed near its operating point
   in power-down and the discriminator drew 9 to 23 nA, decaying slowly. The brief pull-up
   above keeps it off.

HOLD released before the lines settled
   The bias ready delay tripped about 0.5 us after the kick, while its copy of the line
   current was still many times too large, and HOLD fell 1.4 us after the ramp. A second
   delay (an 8 um by 8 um MIM with its own trigger) now starts when the first one trips.
   A 10 um by 10 um plate held HOLD for 18.4 us at ss_cold, and a 6 um by 6 um plate made
   the first decisions at ff_hot wrong, so 8 um by 8 um was kept. HOLD now falls 3.9 us
   after the ramp passes 1.4 V at tt, 13.9 us at ss_cold and 1.7 us at ff_hot.

Broken model bins at ss
   The pfet_01v8_hvt bin at W = 0.42 um, L = 0.5 um has negative Dsub and Pclm and leaks
   2.6 nA when off at ss; the pfet_01v8 bin at W = 0.42 um, L = 20 um has a negative Pclm.
   The sign-off runs set ``ng_nomodcheck``, which hides the warning. Together they gave
   21 nA of power-down current at ss_cold, so every such device is drawn 0.55 um wide.

Decision spread over mismatch, first attempt
   The first redesign (comparator tail and mirror load of 4 um2 and 16 um2 units) passed
   ``decision_spread`` everywhere but gave a sigma of 1.70% at tt, 2.27% at ss_cold and 2.41%
   at ff_cold, against 1.7% at the crossings (``decision``, 30 samples each, schematic). The
   comparator's delay of about 1.9 us goes with the square root of its tail current, and the
   small tail mirror matched to about 8%. The tail mirror now uses W = 0.55 um, L = 20 um
   units in moderate inversion and the mirror load 64 um2 devices, which gave 1.39% at tt,
   1.61% at ss_cold and 1.25% at ff_hot.

Array units that did not share a current density
   A half-width array diode and a narrow NMOS copy left every array unit at 1.14 nA instead
   of 2.5 nA (operating point at tt), because the narrow-width effect moves the threshold of
   a 1 um device against a 2.5 um one. Every copy of a unit is now the same drawn unit.

Comparator pair without headroom
   A standard PMOS pair of W = 8 um, L = 8 um needs 0.9 V of source-gate drop at 10 nA, so
   with V_th near 0.2 V its tail sat at 1.25 V at tt and would have had no headroom at 1.4 V.
   The pair is low-Vt.

Pair bodies on TAIL
   With the bodies tied to TAIL, the reset step pulled TAIL and, through the ITH gate, ITH
   to -0.23 V, and TAIL's recovery pushed charge into RAMP, whose slope then changed by a
   factor of four within one ramp. The bodies are on VDD, and the RAMP gate's 90 fF of
   gate-body capacitance is part of C_i.

Slow comparator
   The first comparator mirrored each branch into one output through a PMOS fold of 128 um2
   of gate, and its delay was 5.3 us at tt. A mirror load with one high-impedance node, an
   NMOS gain stage and a small diode that keeps the RAMP-side device out of triode give
   1.9 us. Without the diode the RAMP-side device went into triode, its gate capacitance
   appeared on RAMP, and the ramp slope moved by a factor of two.

No operating point at ss_cold
   The kick delay's NMOS of W = 0.42 um, L = 20 um failed to converge at ss at any supply.
   It is W = 0.55 um, L = 16 um.

Boost timer that tripped at once
   The timer had positive feedback from TIMEDOUT onto its node. The BOOST edge coupled into
   TIMEDOUT when HOLD fell, the feedback fired, and the boost lasted under 50 ns at tt and
   ff_hot with the bench's 20 ns steps. The timer has no feedback now, and its copy stops by
   itself once the node is empty.

Boost sink that could not keep up with IB
   Twenty-one sink units of W = 2 um, L = 10 um put about 2 pF on IB, which had not settled
   when HOLD fell at ss_cold, so the boost ran at a fraction of its current. Units of
   W = 1 um, L = 8 um hold IB near 0.7 pF. A timer copy of L = 2 um ran 4 times fast at
   ff_hot through drain-induced barrier lowering, so the timer's own copy is L = 20 um.

Currents still settling after the boost
   After the boost the ramp and threshold currents are about 1.5 to 2.5 times their final
   value and settle with a time constant of about 125 us at tt. The array gate holds about
   7 pF (C n U_T over the diode's 2 nA gives that time constant). While the boost runs, the
   22 diode units carry 44 nA at the same current density, so the gate settles 22 times
   faster, with a time constant of about 6 us at tt and at ss_cold. The boost, however,
   lasts only 4.3 us at tt and 9.4 us at ss_cold, and the excess left when it ends can only
   drain through the single diode. In a run with the boost held on (the timer's MIM made
   30 um by 30 um) the ramp slope came within 5% of its final value 22 us after HOLD fell at
   tt and 17 us at ss_cold, and within 2% after 27 and 22 us.

   A boost that long was tried with the timer copy made of two line units of W = 1 um,
   L = 8 um and a 6 um by 6 um timer MIM. It lasted 15.4, 30.5 and 9.3 us at tt, ss_cold and
   ff_hot, so the corners still differ by a factor of two. Sixty microseconds after the
   supply ramp the currents were still 12%, 4% and about 20% high, the end of the boost
   itself lifted them by about 4%, and at ss_cold the threshold stayed at zero until 44 us
   after the supply passed 1.4 V, which leaves the start-up rows no margin. The two units
   also shared their drain charge with the timer node when HOLD fell, which cut the first
   try to 2.0 us at tt. The change was not kept.

   Because I_t/I_r is right from the first ramp, the decision time moves far less than the
   currents. A copy of the history bench's deck with a CLK rise every 12.5 us from 16 us to
   178.5 us (nominal, code 3, extracted cells, the decision bench's tolerance) gives the
   decision times below. From the second decision on they move by 1 to 3% while the
   currents settle, towards the settled value of the trim bench. Where the threshold current
   is still several times its final value, ITH stands above the level at which the idle RAMP
   is clamped, and a ramp makes no decision at all: at rc_high_hot the ramp from 16 us, and
   at ff_rc_high_hot the ramps from 16, 28.5 and 41 us, where ITH starts near 0.9 V. A long
   symbol sent that soon after the supply ramp reads as short, and ``mirror_settling``
   stays open. The decision bench takes its single ramp at 60 us and the history bench its
   long ramps from 95 us, so neither sees it.

   .. table:: Nominal decision time while the mirrors settle (us)

      ==============  ====================  ==========  ==========  ===========================
      corner          first (its CLK rise)  at 66 us    at 166 us   settled (trim bench)
      ==============  ====================  ==========  ==========  ===========================
      tt              9.15 (16 us)          9.23        9.13        9.08
      ss_cold         10.98 (28.5 us)       10.60       10.57       n.a.
      ff_hot          7.81 (16 us)          7.67        7.57        n.a.
      rc_high_hot     11.63 (28.5 us)       11.45       11.36       n.a.
      ff_cold         8.35 (16 us)          7.27        7.17        n.a.
      ff_rc_high_hot  11.80 (53.5 us)       11.64       11.43       n.a.
      ==============  ====================  ==========  ==========  ===========================

Tap columns on device columns
   The first drawing tied each tap strip to its track from the strip's centre, which fell on
   a device's column, and LVS found GATE, K1 and B1 shorted to VDD. Tap strips now reach
   past the row's left end and leave from there. The script also stops when two columns of
   different nets would meet in a channel, and orders each channel's tracks so that a net
   met from above lies over any net met from below on a nearby column.

Metal 3 notches and MIM spacing
   Via pads of 0.49 um on 0.3 um tracks left notches that failed m3.2 (24 in KLayout, 48 in
   Magic), so tracks are 0.49 um wide. A plate rail 0.95 um under the MIMs failed capm.11
   three times; the rail is 1.8 um down and each plate leaves at its right end.

Resistor markers
   Dummies of 160 um beside a 40 um trim segment left a 0.39 um notch between markers
   (rpm.2). Each end's dummies now have their neighbour's length.

Wiring that doubled the comparator delay
   The first clean drawing put 111 fF of wire on RAMP in the integrator, 70 fF on DECIDE and
   16 fF on FLIP in the discriminator, against estimates of 3, 1 and 1 fF. The comparator delay
   at a fixed ramp went from 1.97 us on the schematic to 3.96 us extracted (tt), and the
   decision time at trim code 3 from 9.09 us to past the end of the trim bench. Rows now end
   next to the spines, the comparator rows face each other across one channel, the 1 um by
   1 um feedback MIM is gone (its long wires cost more than it gave), and the gain stage's load
   is 20 nA. The delay is 2.46 us extracted at tt.

Boost timer on the extracted netlist
   TIMER_NODE carries about 100 fF of wire to its MIM below the rows, and the boost lasted
   60 us at tt. The timer copy is W = 5 um, L = 20 um.

Comparator delay across corners
   Rule 7 allows the comparator delay to change by 0.1 us between corners, judged at a fixed
   25 mV/us ramp with a 10 nA bias line (``comparator`` in signoff/discrim.toml). Attempts:
   a 64 um2 mirror load gave 2.58, 2.73 and 2.50 us at tt, ss_cold and ff_hot (schematic,
   spread 0.23 us); a W = 2 um, L = 16 um load gave 1.97, 2.07 and 1.96 us (schematic, 0.11
   us); the drawn cell with the 20 nA gain stage gave 2.46, 2.76 and 2.41 us (extracted,
   0.35 us), and with the guarded wiring and trim code 3 it gives 2.34, 2.56 and 2.31 us
   (extracted, 0.25 us). With the shields, the kick on SOURCE and trim code 5 it gave
   2.37, 2.59 and 2.34 us (extracted, 0.25 us). With the equalizer, the single L = 11 um
   gain-stage load and the L = 1 um output inverter (see the note on the long symbol read
   as short) it gives 2.33, 2.51 and 2.32 us (extracted, 0.19 us), so ss_cold lies above
   the window of 2.27 to 2.37 us.
   The slow corner is slower in every case. This is open. The reset pulse
   is 0.045, 0.069 and 0.020 us (``reset`` in signoff/integ.toml, extracted).

Tail mirror gate beside the latch
   In the extracted discriminator SOURCE had 11.8 fF to STORED, 9.5 fF to SLAVEF, 5.7 fF to
   TAIL and 4.5 fF to RAMP, because its spine ran between the latch spines. An edge of
   STORED alone moves SOURCE by about 30 mV on its 0.5 pF. SOURCE now runs between VSS
   shield tracks with a free spine slot on each side, which leaves 3.6, 3.2, 0.3 and 0.2 fF.
   At 2 ns steps the decision time at code 4 is 8.95 us without the shield and 8.97 us with
   it.

Decision spread on the extracted cells
   With both cells drawn, ``decision`` (30 samples, extracted) gave a sigma of 1.99% at tt,
   3.48% at ss_cold and 2.08% at ff_hot, and at the crossings 1.17% at rc_high_hot, 1.27% at
   ss_hot and 5.13% at ff_cold, where one sample decided at 6.20 us, under the 6.5 us of the
   window. On the schematic the same circuit gave 1.23% at tt. At ff_cold ITH dipped by 7 to
   15 mV when the comparator output fell after the reset, about 2.5 us into the ramp, and
   the spines of RAMP and ITH ran beside clock and latch nets (CLKB1 and CLKB3, MASTER). RAMP,
   ITH and TDRAIN now have a free track on each side in every channel and a free spine slot
   on each side. That gave 2.82% at ff_cold, all samples inside the window (6.81 to 7.67 us).

   The table gives the drawn cells at trim code 3 before the discriminator's shields,
   kick and interleaved R_th, and at code 5 after them (``signoff sim signoff/demod.toml
   decision --corner tt,ss_cold,ff_hot --samples 30`` and the same on
   signoff/crossings.toml, extracted integrator and discriminator). Both include the time
   step error described below. At ff_cold the sigma and the lower end of the spread are
   missed, after the three attempts above (first redesign, larger tail mirror and mirror
   load, guarded wiring); every one of its 30 samples still decides inside the window
   (6.64 to 7.71 us).

   .. list-table::
      :header-rows: 1

      * - Case
        - Code 3, mean and 3 sigma range (us)
        - Code 3, sigma / mean
        - Code 5, mean and 3 sigma range (us)
        - Code 5, sigma / mean
        - Limit on sigma / mean
      * - tt
        - 9.32, 8.87 to 9.77
        - 1.60%
        - 9.44, 8.99 to 9.88
        - 1.57%
        - 2.5%
      * - ss_cold
        - 10.78, 9.96 to 11.60
        - 2.54%
        - 10.88, 10.14 to 11.62
        - 2.26%
        - 2.5%
      * - ff_hot
        - 7.83, 7.45 to 8.21
        - 1.62%
        - 7.86, 7.44 to 8.28
        - 1.79%
        - 2.5%
      * - rc_high_hot
        - 11.53, 10.95 to 12.11
        - 1.69%
        - 11.72, 11.31 to 12.12
        - 1.15%
        - 1.7%
      * - ss_hot
        - 11.37, 10.92 to 11.82
        - 1.32%
        - 11.50, 10.97 to 12.04
        - 1.54%
        - 1.7%
      * - ff_cold
        - 7.38, 6.75 to 8.00
        - 2.82%
        - 7.31, 6.43 to 8.18
        - 3.98%
        - 1.7%

Trim step on the extracted netlist
   With 40 um steps the extracted decision time moved by 0.11 to 0.14 us a code at tt, up to
   1.53% of it. The steps are 36 um, which gives 0.09 to 0.12 us (at most 1.4%). The
   committed code was then 5, chosen on the extracted cells in a run of the trim bench's
   deck at 2 ns steps (see the next note), where codes 3 to 6 decide at 8.88, 8.97, 9.09
   and 9.18 us. It is now 3 (see the note on the long symbol read as short).

Decision time that moved with the time step
   The trim and decision benches run at most 20 ns steps, but the reset pulse lasts about
   45 ns, and RESET falls in a few nanoseconds. The charge that XMRS injects into RAMP as it
   turns off is then integrated over one coarse step, and RAMP starts the ramp anywhere from
   6 to 16 mV below ground. One run with a CLK rise every 12.5 us gave both values in turn,
   and its decision times jumped by 0.3 us from one symbol to the next. At 2 ns steps RAMP
   starts 11 to 12 mV below ground in every case.

   The error moved the trim bench's figure at a given code by up to 0.5 us between drawings
   that differ in wiring the decision does not depend on. With the same extracted cells,
   code 4 read 8.56 us in the trim bench (``signoff sim signoff/demod.toml trim --corner
   tt``) and 8.97 us at 2 ns steps, and in the previous drawing 9.10 and 8.95 us. The trim
   bench as it stands reads 8.11 to 8.87 us for the eight codes, so ``trim_decision``
   (9.0 to 9.8 us) is missed at every code, while the 2 ns run meets it at code 5. Both
   benches now run at a relative tolerance of 1e-5. Two samples at tt then gave 9.505 and
   9.419 us against 9.504 and 9.412 us at 2 ns steps, in 1.6 times the run time, where 2 ns
   steps took five times as long and forced time points through the reset alone did not
   help. The trim bench then reads 9.05 us at code 5 and names code 5 the best code, and the
   decision sigma at ff_cold drops from 3.98% to 2.04% (``signoff sim signoff/crossings.toml
   decision --corner ff_cold --samples 30``). The sigmas in the table of the note on the
   decision spread on the extracted cells were taken before this change and include the
   error.

Base segments of 170 um, withdrawn
   When the trim bench first read 8.56 us at code 4, the base segments were lengthened to
   170 um, which gave 9.08 us at code 4 in the trim bench. The decision bench then read
   12.21 us mean and 12.68 us at mean plus 3 sigma at rc_high_hot (30 samples), against
   12.25 us. Once the trim bench's figure turned out to be numerical, the segments went back
   to 160 um.

Power-down current of 41 nA
   The first whole run of the merged cells read 40.7 nA of power-down current at ff_hot
   against 20 nA. A bench with a sense source on each block's supply gave 37.3 nA in the
   integrator. The boost switch XMTB was a low-Vt PMOS of W = 1 um, L = 0.5 um, with its
   gate and source both at VDD in hold, and a single such device leaks 39 nA at ff_hot. It
   carried that current from GATE through TDRAIN and ITH into R_th. XMTB is now a
   standard-Vt PMOS, and the integrator draws 0.13 nA in power-down. The same change moved
   the decision sigma at ss_cold from 2.54% to 2.13% (``signoff sim signoff/demod.toml
   decision --samples 30``), while ff_cold reads 2.84% against 1.7%.

First edge after PD release at ss_cold
   In the same run ``startup_pd`` read 60.7 us at ss_cold and 0.8 V peak, where the
   previous revision gave 48.4 us. The CLK rises after PD release come 1.33 and 1.02 us
   after the gaps at 34.9 and 47.4 us, so both fall outside the 1 us window, and the delay
   settles to 0.63 us later in the run. The run after the XMTB change gives the same figure.
   The slow settling has not been traced to the slicer or to the integrator's start-up yet.
   With the shielded and kicked discriminator and code 5 the start-up bench at ss_cold gives
   the same figures (48.31 and 48.35 us at 0.3 V peak, 48.36 and 60.71 us at 0.8 V peak for
   the supply ramp and PD release), so the discriminator's late start was not the cause. The
   cause was REF and ENV starting from 0 V after hold (see that note in the envelope
   section).

Clock kick on RAMP
   In the drawn integrator the one-shot's nets CLKB1 and CLKB3 run beside RAMP in the
   logic channels, with 5.7 fF between them and RAMP in the extraction. Each CLK fall,
   about 2.2 us into a symbol and before the crossing, lifts RAMP by about 28 mV at
   ff_hot, and the decision time at code 5 (9.37 us nominal at tt on a copy of the
   decision deck) includes that kick. A drawing of the one-shot apart from RAMP (attempt 3
   on the charge a gap, in the supply current notes) removes the kick and gives 9.80 us at
   code 5. The kick is still in the product, and the trim code rests on it, which is
   listed in the open items.

Long symbol read as short after a run of short ones
   The whole channel, started by a 5 us supply ramp and sent ten short symbols and then
   long ones, read the first long symbol as short at ff, 1.95 V, 70 C and at tt, 1.5 V,
   70 C, both with res and cap high (extracted core, code 5). The ``history`` bench
   (``bias``, ``integ`` and ``discrim`` from the supply ramp, twelve short CLK periods from
   20 us and then two long ones of 14 us) showed it on the same cells: the first long
   decision came 0.66 us later than the long one after it at ff_rc_high_hot (12.34 against
   11.73 us) and 0.20 to 0.53 us later at the other corners and crossings. ``decode`` had no
   error at rc_high_hot and ff_rc_high_hot, because it starts from an operating point with
   the mirrors settled.

   The cause was the mirror's diode node LEFT. It carries only the current of the ITH-side
   device, a fraction of a nanoampere until RAMP nears ITH, and on 0.3 pF of gate it keeps
   its level for tens of microseconds. A ramp that crossed left LEFT at the level of the
   whole tail current (0.45 V at ff_rc_high_hot) at the next CLK rise, while ten ramps that
   did not cross let it sink to 0.32 V, and the comparator then tripped 0.4 to 0.7 us later.
   A smaller part came from SOURCE: FLIP's swing after a decision moved the channel charge
   of the two W = 0.55 um, L = 20 um gain-stage loads onto it, and the tail current took
   about 5 us to recover.

   Three repairs were tried in block runs with the discriminator's schematic (the same
   bench at ff_rc_high_hot, tt and ss_cold). A 5 nA bleed from the tail into LEFT and
   DECIDE left a shift of 0.14 to 0.21 us. The mirror's diode on the RAMP side removed the
   shift (under 0.05 us), but its output node idled at 0 V and the decision came 1.9 us
   later at tt. An NMOS switch XMEQ that joins LEFT to DECIDE while CLK is high left 0.03
   to 0.05 us, and 0.01 to 0.04 us with one W = 0.55 um, L = 10 um load in place of the two
   long ones.

   Drawn next to XM3, XMEQ put 10 fF more of wire on CLKI, and the supply current with a gap
   every 6.25 us rose from 0.798 to 0.802 uA at ff_hot and 0.3 V peak, over the 0.8 uA of
   ``modulated_current``, with the steady current unchanged (``signoff sim
   signoff/demod.toml active --corner ff_hot``). XMEQ now sits at the right end of its row,
   next to the spines, which leaves 5.7 fF more on CLKI, and with one W = 0.55 um,
   L = 11 um load (18 nA) the same run gave 0.796 uA at code 5. That load slowed the
   decision by 0.15 us at tt, the trim bench named code 3, and the clean-clone run at
   code 3 read 0.800 uA. At ff_hot the ramp passes ITH about 1 us before the end of a short
   symbol, so FLIP starts to rise before the next CLK rise, and the earlier code let it
   rise further through the output inverter's threshold. Two repairs were run at code 3 or
   at the code the trim bench then named (active at ff_hot and 0.3 V peak, and
   ``decision`` at ff_cold and rc_high_hot with 30 samples). A load of L = 12 um (17 nA) at
   code 2 gave 0.796 uA, but a decision sigma of 2.41% at ff_cold. An output inverter of
   L = 1 um in place of 0.6 um, with the 18 nA load at code 3, gave 0.797 uA and 1.81% at
   ff_cold (0.91% at rc_high_hot). That is the circuit now, at code 3.

   XMEQ turns on with CLKI, as the master latch closes, and after a decision the comparator
   output falls 0.44 to 1.5 us later (history bench at tt, ss_cold and ff_hot, extracted,
   18 nA load and code 5, before the output inverter was lengthened). Rows ``decision_after_shorts`` and ``decision_history`` hold the case at every
   corner and crossing, and ``decode_rc_high`` runs the channel at rc_high_hot and
   ff_rc_high_hot. Their figures are in the README.

Benches
-------

Ringing sense currents in the bias bench
   Trapezoidal steps made the current through each line's sense source alternate between
   0.8 and 20.6 nA from one time point to the next, although its mean was right, and every
   line read as unsettled. The bias bench integrates with Gear steps.

Start-up figure that could not be taken at ss_cold
   At ss_cold the supply ramp ends exactly at 1.4 V, so it never crosses 1.4 V and the
   measurement stopped. The start is now the time the ramp source first reaches 1.4 V
   within 1 uV; a ramp that stops short of it still fails.

Detector pad peak 40% low
   A lumped antenna tuned for a guessed 0.25 pF detector left the 869 MHz pad at 0.18 V
   against 0.30 V at 20 MHz. The detector bench now derives the pad capacitance from an AC
   run at the operating point (0.82 pF with the 0.8 pF stand-in), resonates the antenna with
   it, and scales the source once from a short run at full carrier so that both pads reach
   the same peak.

Bench cost on the extracted core
   A clean-clone ``.ci/run`` of commit d9f1b31 took 683 CPU-minutes on an 8-core machine
   and ended SIGNOFF FAIL there, because a ``startup`` run passed signoff's 30-minute
   time-out. The channel benches ran at a 2 ns maximum step, and the sampled benches paced
   their idle spans with small steps. Every bench was shortened without changing what its
   rows ask for, and each new figure was compared with the old one at every corner. The
   CPU times below are single runs of the old and new decks on this machine (one thread a
   run, 8 cores, other runs beside them), except where a line says otherwise.

   .. table:: CPU time a run, old against new deck, on this machine

      ==========  ======  ==================  ==================  =========
      bench       runs    old (s, one run)    new (s, one run)    ratio
      ==========  ======  ==================  ==================  =========
      decode      15      824 (tt, 0.3 V)     271 (tt, 0.3 V)     3.0
      startup     6       1317 (tt, 0.3 V)    333 (tt, 0.3 V)     4.0
      active      6       about 1030          204 to 286          about 4.2
      decision    180     22 to 24 (tt)       10 to 12 (tt)       2.0
      offset      90      11 to 14 (tt)       5.7 to 5.8 (tt)     2.1
      slicer      90      8.6 to 11.6 (tt)    3.6 to 3.7 (tt)     2.7
      detector    6       see below           491 to 1097         1.08 to 1.41
      ==========  ======  ==================  ==================  =========

   The old ``active`` time is estimated from the old ``decode`` run's cost a microsecond
   (175.5 us of simulated time), and the detector's ratio is the ratio of simulated time
   at the same 20 ps step, because no old detector run was timed alone.

Channel benches at a 5.5 ns step
   ``decode`` and ``active`` run at a 5.5 ns maximum step with the KLU solver. The step
   must not divide the 50 ns carrier period. At 5 ns every period is sampled at the same
   phases, the carrier's peaks can fall between points, and the gap-to-edge delay at ff_hot
   and 0.3 V peak moved by 11 ns. At 5.5 ns it matches a 4 ns run within 0.3 ns at ff_hot,
   and every delay of the table below is within 7.4 ns of the 2 ns runs. With KLU the
   operating point can leave DATA high, which only the first gap sees, and that gap's DATA
   is not judged. ``decode`` ends 2 us after its last gap starts. ``active`` is one
   transient now. Up to its first gap at 60 us it is the former steady run from the same
   operating point, so ``supply_ua`` is read from 20 to 40 us of it, and the run ends
   0.5 us after the thirteenth gap starts. Since the second cut below, both run at 7 ns.

   ``decode`` keeps its 50 us of steady carrier. REF starts near 0 V at the operating
   point, and with the slicer's INN load on C_avg it is still rising at the ninth gap. A
   copy of the deck that starts REF at the steady envelope reads a delay 8 ns shorter at
   tt (0.907 against 0.915 us at 2 ns) and 154 ns shorter at the first gap, so the row
   ``delay`` as built includes REF's start-up and the bench was not shortened there. An
   initial condition on every node of R_avg also pulled ENV up at the operating point and
   gave a false CLK edge at ss_cold, so a settled start needs an initial condition on REF
   alone.

Start-up bench in a shorter window
   Each stimulus keeps the first five gaps of its burst at their old times (22.4, 34.9,
   47.4, 59.9 and 66.15 us after it), and its window closes 4 us after the fifth starts.
   The latest first edge that meets the 60 us row, at the 47.4 us gap, is still followed by
   a long and a short symbol, so DATA is checked at both levels, and a circuit that misses
   that gap still reads its first edge after 60 us. The rise of a window's last gap never
   counts as the first correct edge, because no DATA follows it. Power-down is raised as
   the supply window closes and held 30 us. A 10 us hold does not power the chip down at
   ff_hot, where the first long symbols after release then read short (``pd_us`` 60.4 us
   at 0.8 V peak), and holds of 30, 50 and 100 us give 47.91 us. The run is 176 us at a
   5 ns maximum step with KLU. Against a 2 ns step on the same deck the start-up figures
   move by less than 0.02 us at tt, ss_cold and ff_hot and the charge by less than 0.4%.
   The supply peak, a spike under 10 ns at the HOLD edges, reads 0.6 to 1.4% lower,
   because its sampled value depends on the time grid, and it also moves with the hold
   (988, 1057, 1040 and 1079 uA after 10, 30, 50 and 100 us at ff_hot and 0.8 V peak). A
   10 ns step met the rows in 160 to 215 s a run but moved the peak by -2.6 to +8%. The
   second cut below replaced the hold with a second transient and the step with 7 ns.

Sampled benches at coarser idle steps
   ``decision`` runs at reltol = 1e-5, where the solver sets the step at every edge, so its
   20 ns maximum step only paced the idle spans. It now takes up to 200 ns and ends 13 us
   after the CLK rise, 0.75 us past the end of the decision window. The CLK rise stays at
   60 us, because the mirrors are still settling then (see the note on currents still settling after the boost), and an
   earlier rise moves the decision time. The nominal decision time moves by at most 0.8 ns
   at the six corners, and ten samples at ff_cold move by at most 0.53 ns (sigma over mean
   2.015% old, 2.018% new).

   The offset sweep holds each common mode for 2 us, ramps to 80 mV below INN and back at
   the old 10 mV/us, and ends 1.5 us after the step (87.5 us against 101 us). It runs at
   reltol = 1e-5 with a 100 ns maximum step. At the default tolerance the old 20 ns step
   put the output edge on a 20 ns grid, so the old delays were quantized to 20 ns, and the
   trips read up to 0.1 mV low. Ten samples at ss_cold move by at most 0.1 mV in each trip
   and by up to 17 ns in delay (mean +7 ns), and the new figures agree with a 10 ns step
   run at the same tolerance within 0.3 ns and 0.01 mV.

   The detector matches the pad peaks over 1.5 to 2 us of a 2 us run instead of 2.5 to
   3 us of a 3 us one. The gap comes at 6 us at 0.3 V peak, where the envelope has settled
   by 5 us, and stays at 9 us at larger amplitudes, because at 0.8 V peak and ss_cold the
   envelope is still falling from its start-up overshoot at 6 us. The measurement fails if
   the two pad peaks before the gap differ by 1% or more. The 20 ps step was unchanged in
   run E (40 ps at trtol = 30 since the second cut).

Second cut: start-up in two transients, a 7 ns channel step, the detector's tolerance
   Run E left the whole run at about 0.41 of its old CPU time, and ``detector`` and
   ``startup`` runs over 5 minutes. Three more changes were compared at every corner on the
   same netlists (the channel benches on the extracted slicer, integrator and
   discriminator, the detector on its schematic), in single ``signoff sim`` runs with up to
   ten runs beside them on the 8 cores; run F then took them all.

   ``startup`` runs two transients in one deck. The first is the supply ramp and its window,
   as before. The second starts from the operating point with the supply up and power-down
   high, which is the state that a long hold leaves, gives 5 us of carrier in power-down,
   and releases it, with the same window after the release. The 30 us hold goes, and the run
   is 151 us of simulated time instead of 176. The measurement reads the two runs from two
   files, and fails if the ramp run raises power-down, or if the release run starts below
   1.4 V, starts with power-down low or raises it again. At a 5 ns step the figures moved by
   at most 0.07 us against run E (``pd_us`` at ss_cold and 0.8 V peak, 47.95 to 48.02 us),
   so the operating point stands in for the long hold.

   ``decode``, ``active`` and ``startup`` run at a 7 ns maximum step, which does not divide
   the carrier period. ``decode`` at 0.3 V peak read 0.9198, 0.9624 and 0.8845 us at tt,
   ss_cold and ff_hot (2 ns: 0.9155, 0.9629 and 0.885 us), ``active`` at 0.8 V peak moved
   by less than 0.4% against 5.5 ns, and the start-up figures by less than 0.07 us against
   5 ns, with about 0.82 of the Newton iterations. The start-up bench's supply peak is a
   spike under 10 ns that the time grid samples, and at 7 ns it read 337 to 1065 uA against
   342 to 1060 uA at 5 ns (346 against 382 uA at ss_cold and 0.8 V peak).

   At reltol = 1e-5 the ``detector`` run's step was held near 17 ps by the truncation-error
   control (535,000 points for 9.1 us with a 20 ps maximum), so a larger maximum step alone
   saved nothing: 30 and 40 ps took the time of 20 ps. With trtol = 30 the 40 ps maximum
   sets the step, in about 0.55 of the CPU time, and ``error_pct`` read 2.78, 2.42 and 5.15%
   at 0.3 V peak and 2.05, 2.35 and 2.33% at 0.8 V peak (tt, ss_cold, ff_hot), against
   2.76, 2.29 and 5.09% and 2.24, 2.44 and 2.30% in run E. Between 40, 60 and 80 ps at
   trtol = 30 the figure at tt and 0.8 V peak read 2.05, 2.31 and 2.30%, so the bench
   resolves it to about 0.3 points, which every move stays within. Tried and not taken:
   trtol = 100 at 60 and 80 ps, up to 1.0 point off (3.45% against 2.44% at ss_cold and
   0.8 V peak); device bypass, 4.59% against 2.05% at tt and 0.8 V peak; KLU, which spent
   over 6 minutes in the 2 us matching run alone; and a gap at 6 us at 0.8 V peak, 0.18
   points lower at tt, because the 869 MHz envelope settles slightly above the 20 MHz one
   and that difference is still growing at 6 us.

   What stays over 5 minutes: a ``detector`` run needs its 9 us lead-in at 0.8 V peak (6 us
   at 0.3 V peak) and a 2 us matching run at a 40 ps step and reltol = 1e-5, about 330,000
   time points of the bias cell and two detectors. Moving the 20 MHz detector into a second
   ngspice process would take about a quarter of the devices out of the 869 MHz run, which
   still leaves a 0.8 V peak run over 5 minutes under load here, and a settled start is not
   open to this bench, because the settled difference of the two envelopes is what it
   measures. The third cut found that the bias cell, not the 20 MHz detector, was the
   larger share of each time point.

Third cut: the detector bench in three parts
   Runs F to H left every ``detector`` run at 0.8 V peak over 5 minutes of CPU time under
   the run's load. A single ``signoff sim`` of it at ss_cold and 0.8 V peak, alone on the
   machine, took 266 s; under the whole run's load the same run took 405 to 791 s. Copies of
   that run's deck, alone on the machine, showed where the time went: with the bias cell
   replaced by two ideal sources of its operating-point currents the deck took 136 s, and
   with the 20 MHz detector also taken out, 69 s. The bias cell, whose outputs are DC once
   power-down is low, was thus half of the cost of each 40 ps time point, and the 20 MHz
   detector a quarter; the second cut's estimate, which gave the 20 MHz detector alone a
   quarter and kept the bias cell, missed the larger share.

   The ``detector`` bench is now a command bench (``benches/detector.py``, commit a9a0518)
   that runs three plain decks one after the other in the run folder. The first is the
   bias cell's operating point with a detector on IBDET and on IBSLC, and gives the two
   currents (9.82, 10.70 and 13.89 nA at ss_cold, tt and ff_hot). The second runs the
   20 MHz detector from an ideal source of its current, and gives its pad peak. The third
   tunes the antenna, matches the 869 MHz pad peak to that one and runs the 869 MHz
   detector from its own current, at the same 40 ps step and tolerance as before. The
   20 MHz part runs at a 200 ps maximum step, 250 to the carrier period: at ss_cold and
   0.8 V peak, against the same 869 MHz run, 40 ps read 2.412%, 200 ps 2.399% (in 0.27 of
   the time) and 1 ns 2.359%. Fed this way from ideal sources in one deck, the old bench
   read 2.366% against 2.352% with the bias cell. The runner fails on a non-zero ngspice
   exit, on any error line in a part's log and on a missing or garbled result, and the
   measurement reads the two runs from two files on a common grid and fails if their gaps
   start more than 1 ns apart.

   Single ``signoff sim`` runs of commit a9a0518, on the schematics of the detector and the
   bias cell, six at a time on the 8 cores, read ``error_pct`` 2.73, 2.43 and 5.14% at
   0.3 V peak and 2.09, 2.37 and 2.30% at 0.8 V peak (tt, ss_cold, ff_hot), against 2.78, 2.42 and 5.15% and 2.05, 2.35 and 2.33% in run F:
   every move is 0.05 points or less, inside the bench's resolution of about 0.3 points.
   In those runs the 869 MHz part's gap transient took 30 to 63 s and the 20 MHz part's
   4 to 6 s. Alone on the machine, a whole run at ss_cold and 0.8 V peak took 101 s of CPU
   time with the 20 MHz part still at 40 ps (26 s of it in that part), against 266 s for
   the old deck; the cost under the whole run's load is in the whole-run note.

Figures before and after the cut
   The old column is run I, the clean-clone ``.ci/run`` of commit d9f1b31, the tree before
   the cuts; the new column is run J, the clean-clone ``.ci/run`` of commit 17d9d79, after
   the three cuts. Both ran on this machine one after the other (see the whole-run note).
   Figures are tt / ss_cold / ff_hot (rc_high_hot / ss_hot / ff_cold for the crossings), on
   the extracted slicer, integrator and discriminator; the detector runs on its schematic.

   ===============================================  ==============================  ==============================
   figure                                           old (run I)                     new (run J)
   ===============================================  ==============================  ==============================
   decode errors, 0.2 to 0.8 V peak                 0 everywhere                    0 everywhere
   delay at 0.3 V peak (us)                         0.9155 / 0.9629 / 0.8850        0.9198 / 0.9624 / 0.8845
   startup_supply at 0.3 V peak (us)                22.98 / 48.16 / 22.95           22.97 / 48.15 / 22.94
   startup_supply at 0.8 V peak (us)                23.10 / 48.07 / 22.95           23.11 / 48.06 / 22.96
   startup_pd at 0.3 V peak (us)                    22.97 / 48.16 / 48.04           22.96 / 48.15 / 48.03
   startup_pd at 0.8 V peak (us)                    22.90 / 47.97 / 47.92           22.93 / 47.96 / 47.94
   active supply_ua at 0.3 / 0.8 V peak, tt         0.4112 / 0.4358                 0.4113 / 0.4364
   modulated_ua at 0.3 V peak                       0.5598 / 0.4901 / 0.7987        0.5606 / 0.4911 / 0.7983
   modulated_ua at 0.8 V peak                       0.5855 / 0.5084 / 0.8229        0.5870 / 0.5096 / 0.8213
   pd_current at ff_hot (nA)                        3.54                            3.54
   bias_startup (us)                                15.23 / 15.85 / 7.79            15.23 / 15.85 / 7.79
   detector_match at 0.3 V peak (%)                 2.77 / 2.27 / 5.11              2.73 / 2.43 / 5.14
   detector_match at 0.8 V peak (%)                 2.24 / 2.43 / 2.31              2.09 / 2.37 / 2.30
   trim_decision at code 5 (us)                     9.047                           9.047
   offset sigma at 0.1 V, tt, 30 samples (mV)       4.29                            4.27
   offset sigma at VDD - 0.1 V, tt (mV)             4.09                            4.09
   built-in offset less 3 sigma, worst (mV)         9.78 (ss_cold, 0.1 V)           9.82 (ss_cold, 0.1 V)
   slicer_delay, worst of 30 samples (us)           0.543 / 0.631 / 0.550           0.544 / 0.631 / 0.560
   decision_spread, mean less / plus 3 sigma (us)   8.95-9.77 / 10.20-11.40 /       8.95-9.78 / 10.20-11.40 /
                                                    7.49-8.09                       7.49-8.09
   decision_sigma (%)                               1.46 / 1.85 / 1.29              1.46 / 1.85 / 1.29
   crossings decision_spread, binding end (us)      12.086 / 11.870 / 6.811         12.087 / 11.871 / 6.811
   decision_sigma at the crossings (%)              1.183 / 1.163 / 2.040           1.184 / 1.164 / 2.043
   slicer_offset_sigma, slicer alone (mV)           5.44 / 6.54 / 5.25              5.43 / 6.52 / 5.25
   reset_pulse (us)                                 0.045 / 0.069 / 0.020           0.045 / 0.069 / 0.020
   comparator_delay (us)                            2.37 / 2.59 / 2.34              2.37 / 2.59 / 2.34
   ===============================================  ==============================  ==============================

   Every figure of a row moved by less than its resolution: at most 4.3 ns of delay at
   0.3 V peak, 0.03 us of start-up, 1.5 ns of decision time and 0.3% of supply current.
   ``detector_match`` moved by at most 0.16 points, where the bench resolves it to about
   0.3 points (second cut). The delays of ``slicer_delay`` moved by up to 17 ns a sample at
   ss_cold, because the old bench read the output edge on a 20 ns grid. The supply peak of
   the start-up bench, which no row judges, is a spike that the time grid samples, and
   moved by up to 9% (see the second cut).

Whole run
   Run E, the clean-clone ``.ci/run`` of commit e4a8375 with an empty HOME on 8 cores,
   exited 0 after 39.5 minutes with 269 CPU-minutes (16,161 s) of user time, of which
   about 247 CPU-minutes were ngspice. The old decks' single runs on this machine, times
   their counts, give an estimated 660 CPU-minutes for the old tree (the clean-clone run of
   d9f1b31 here was stopped before it finished, and on another machine it took 683), so
   run E was at about 0.41 of the old CPU time.

   Run F, the clean-clone ``.ci/run`` of commit 497056b after the second cut, the same way
   on the same machine, exited 0 after 30.8 minutes (1850 s) of wall time with
   202 CPU-minutes (12,133 s) of user time, of which about 180 CPU-minutes were ngspice:
   about 0.31 of the estimated old CPU time (0.30 of the 683 measured elsewhere). Its
   configurations ended as in run E (crossings, demod and discrim OPEN, integ and slicer
   PASS, the demod fault caught), and ``make demo`` decoded the pattern with 0 errors. The
   CPU time of each bench, read every 5 s from the ngspice processes of both runs:

   .. table:: ngspice CPU time in the whole run, run E against run F

      ====================  ======  =============  ===========  =============  ===========
      bench                 runs    run E, all     longest      run F, all     longest
      ====================  ======  =============  ===========  =============  ===========
      detector              6       4807 s         1130 s       2394 s         569 s
      decode                15      3181 s         251 s        3116 s         245 s
      startup               6       2004 s         385 s        1151 s         221 s
      active                6       1519 s         296 s        1006 s         197 s
      decision, crossings   90      1274 s                      1011 s         20 s
      decision, demod       90      962 s                       1200 s         20 s
      slicer                90      322 s                       230 s          5 s
      offset                87      269 s                       196 s          6 s
      ====================  ======  =============  ===========  =============  ===========

   The same decks read 20 to 25% apart between the two runs (the two decision rows, and
   decode, whose 7 ns step took 0.81 of the Newton iterations of 5.5 ns and 185 against
   226 s in a pair of runs side by side), so a bench's CPU time under the run's load is
   good to about a quarter. The runs over 5 minutes are five of the six ``detector`` runs
   (286 s at tt and 0.3 V peak, 300 to 312 s at the other two corners, 421 to 569 s at
   0.8 V peak); every other run took at most 245 s. See the second cut for why the
   detector's runs stay long.

   Run G, the clean-clone ``.ci/run`` of commit 7f42fe5, which adds tests, documents and a
   comment to run F's tree, read the same figures and verdicts in 25.4 minutes (1526 s)
   and 171 CPU-minutes (10,251 s) of user time, about 0.26 of the old estimate. Its
   ``detector`` runs took 268 to 288 s at 0.3 V peak and 405 to 550 s at 0.8 V peak, and
   no other run took more than 197 s.

   Run H, the clean-clone ``.ci/run`` of commit 09156ce (run G's benches, with the start-up
   measurement's code regrouped and giving the same figures from run G's data), run as CI
   runs it with shared/ copied beside the clone, read the same figures and verdicts but
   took 36.8 minutes (2205 s of CI time) and 254 CPU-minutes (15,242 s) of user time,
   about 0.38 of the old estimate. Every bench took 30 to 40% more CPU than in run G:
   ``detector`` 393 to 791 s a run, ``decode`` up to 335 s, ``startup`` up to 312 s and
   ``active`` up to 261 s. Three clean-clone runs of the same benches on this machine thus
   read 171, 202 and 254 CPU-minutes, so the machine's own spread is larger than the margin
   to a third, and without a side-by-side run of the old tree here the ratio is known only
   to lie between about 0.26 and 0.38.

   Runs E to H ran on one machine; the runs below ran on another of the same kind (8 cores,
   AMD EPYC), in a later session. Run I is the clean-clone ``.ci/run`` of commit d9f1b31,
   the tree before any cut, and run J the clean-clone ``.ci/run`` of commit 17d9d79, after
   the third cut, started 20 s after run I ended, each alone on the machine, run as CI runs
   it (shared/ copied beside the clone, a fresh HOME, CI=true). Run I exited 0 after
   29.8 minutes (1787 s) with 224 CPU-minutes (13,438 s) of user time; its ``.ci/run`` has
   no ``make demo``. Run J exited 0 after 10.1 minutes (606 s) with 63 CPU-minutes (3,766 s)
   of user time, ``make demo`` included: 0.28 of run I. Both ended crossings, demod and
   discrim OPEN and integ and slicer PASS, with the demod fault caught, and run J's
   ``make demo`` decoded the pattern with 0 errors. The ngspice CPU time of each bench, read
   every second from the ngspice processes of each run:

   .. table:: ngspice CPU time in the whole run, run I (before the cuts) against run J

      ====================  ======  =============  ===========  =============  ===========  =======
      bench                 runs    run I, all     longest      run J, all     longest      J / I
      ====================  ======  =============  ===========  =============  ===========  =======
      detector              6       2341 s         495 s        276 s          65 s         0.12
      decode                15      4000 s         321 s        1122 s         94 s         0.28
      startup               6       2904 s         506 s        394 s          76 s         0.14
      active                6       1624 s         296 s        366 s          71 s         0.23
      decision, crossings   90      813 s          13 s         521 s          7 s          0.64
      decision, demod       90      766 s          12 s         333 s          6 s          0.43
      slicer                90      296 s          4 s          146 s          2 s          0.49
      offset                90      341 s          5 s          161 s          3 s          0.47
      the rest              12      95 s           25 s         92 s           21 s         0.97
      ``make demo`` decode  1                                   67 s           67 s
      all ngspice                   13,179 s                    3,479 s                     0.26
      ====================  ======  =============  ===========  =============  ===========  =======

   No run of run J took more than 94 s of CPU time, where signoff's 30-minute time-out
   allows 300 s for a sixth. The same decks took far more CPU time on other machines and
   days: run J's benches took 0.3 to 0.5 of their time in run F (``decode`` 1122 against
   3116 s, ``startup`` 394 against 1151 s), and an old ``startup`` run that took 28 minutes
   where the sign-off first failed took 506 s in run I. The machine of a session, or the
   day, thus moves every figure by two to three times, and only runs that stand side by side
   give a ratio.

   Runs K and L are the same two commits again, started together on the same machine, so
   that 16 ngspice runs shared the 8 cores. Run L (commit 17d9d79) exited 0 after
   30.3 minutes with 108 CPU-minutes (6,466 s) of user time, its longest run a ``decode``
   run of 179 s of CPU. Run K (commit d9f1b31) exited 0 after 56.0 minutes with
   309 CPU-minutes (18,555 s), its longest run a ``startup`` run of 737 s. Both ended as
   runs I and J. By their totals run L is 0.35 of run K, but the two did not share the
   load alike: run L ran beside run K for all of its 30 minutes, and run K ran its last
   26 minutes alone, so against their lone runs run L took 1.72 times run J's CPU time and
   run K 1.38 times run I's. In the 30 minutes that both ran, run K finished its crossings
   runs and 8 of its 15 ``decode`` runs (7,410 s of ngspice CPU in all), while run L
   finished everything. The benches that both finished in that window read 0.26 of the
   old CPU time a ``decode`` run (144 against 555 s) and 0.55 for the crossings' decision
   runs (631 against 1147 s), against 0.28 and 0.64 between runs J and I.

   Run M, the clean-clone ``.ci/run`` of commit 182b597 (run J's benches with these notes),
   alone on the same machine, exited 0 after 8.6 minutes (517 s) with 56 CPU-minutes
   (3,381 s) of user time, the same figures and verdicts as run J, and a longest run of
   86 s of CPU (``startup`` at ss_cold and 0.8 V peak).

   Run N, the clean-clone ``.ci/run`` of commit 518c5ca (run M's tree with an unused name
   dropped from the detector runner and this note's wording), alone on the same machine,
   exited 0 after 9.8 minutes (590 s) with 65 CPU-minutes (3,903 s) of user time, the same
   figures and verdicts as run J, and a longest run of 95 s of CPU (``startup`` at tt and
   0.8 V peak).

   Runs O and P were made on another machine of the same kind, as CI runs them (a clone,
   the shared folder copied beside it, an empty HOME and CI=true), each alone on 8 cores.
   Run O, commit b23f6e7, exited 0 after 36.2 minutes with 13,818 s of user time, and read
   0.800 uA for ``modulated_current`` at ff_hot and 0.3 V peak (see the note on the long
   symbol read as short). Run P, commit 3ee0831, exited 0 after 35.1 minutes with 13,396 s
   of user time and a longest run of 284 s (``active`` at ss_cold and 0.8 V peak). Its
   ``make demo`` decode took 173 s alone, against 94 s for run N's longest ``decode`` run under
   full load, so this machine is about two to three times slower. Run P's ngspice logs give
   11,845 s of analysis time, of which the ``history`` runs and the ``decode`` runs at the
   crossings, added after run N, take 1,411 s.

   Run Q, commit 4e64020 (the decision, history and trim benches sharing one include),
   made the same way on the same machine, exited 0 after 39.6 minutes with 15,041 s of user
   time. Its figures are the same as run P's to the printed digit. Its longest runs,
   ``active`` and ``decode`` at ss_cold and 0.8 V peak, took 326 and 318 s, over the 300 s
   that leaves signoff's 30-minute time-out six times clear; these decks are unchanged since
   run N, where the longest run took 95 s.

   Run R, the whole ``make signoff`` of the tree of commit e8d68aa (the envelope's load
   cut), made alone on the same machine before two comment lines of the envelope detector
   were reworded, took 31.2 minutes and 13,148 s of user time. Its verdicts are those of
   run P, with ``delay_after_shorts`` open at ff_rc_high_hot, and its longest run was
   ``decode`` at rc_high_hot and 0.8 V peak, at 286 s of analysis time.

   Run S, the clean-clone ``.ci/run`` of commit d4ae6f6 (run R's circuit with its notes),
   made as CI runs it alone on the same machine, exited 0 after 35.3 minutes with 14,123 s
   of user time. Every figure file is byte-identical to run R's, ``make demo`` decoded the
   pattern with no error and 150 tests passed. Its longest run was ``decode`` at
   rc_high_hot and 0.8 V peak, at 270 s of analysis time.
