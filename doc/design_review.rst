.. =====================================================================
.. design_review.rst    review findings and what covers them
.. =====================================================================

Design review
=============

The plan was reviewed before design work against the specification alone.
Each finding below was worked as a failing case, and the plan was changed
before the first cell. The table gives each case, its severity, the fix and
the testbench or run in this repository that covers it. Where the covering
part is not built yet, the row says so, and the part stands on the pending
list that CI prints.

1 Findings of the first review
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A bare triode PMOS load compresses the current ratio between the
       anchors, so the loops settle at 40 uA or more and the full-scale
       NMOS enters triode at the RF crest.
     - high
     - An rppd Rl in series with each load PMOS takes most of the drop.
     - ``op`` prints ``crest_margin_v`` (VDS less VDS,sat at the crest,
       full-scale NMOS) and ``load_margin_v`` (Vov less 3 VSD, full-scale
       PMOS) at every corner, held by the rows ``crest_margin`` and
       ``load_margin``. The ``sweep`` rows at every corner. Both margin rows
       are missed since Rl went to 7 kohm to give the full-scale loop gain
       at ss_cold, and stand on the pending list with their figures.
   * - DR-2
     - The full-scale anchor's mismatch was budgeted at the zero anchor's
       sensitivity and reached 11.5 mV at 3 sigma.
     - high
     - Rl keeps the incremental to chord ratio near 1. The main detector
       and the full-scale replica are to be drawn as the mirrored pair.
     - ``full_anchor_mismatch`` (20 samples, 3 sigma) on the schematic. The
       extracted core is not drawn yet, so the layout half stays pending.
   * - DR-3
     - Line drivers with high output resistance put poles of the vg and vp
       lines inside the loop band.
     - high
     - vg is driven by a PMOS source into an NMOS diode with 2 pF of line
       decoupling, and vp into a 10 kohm rppd. Non-dominant lags are held by
       the phase margin rows, not by the plan's conductance rule.
     - ``loops`` rows at every corner.
   * - DR-4
     - A source bypass sized from 1/gm leaves 56% of the gate swing across
       gate and source far above fT, and a working one puts a doublet into
       the zero loop.
     - high
     - Cs is 2.4 pF, and the ``loops`` band reaches 32 MHz, past the
       doublet, so that a second crossing shows.
     - ``op`` prints ``cs_over_9cgs`` (Cs over nine times the whole gate
       capacitance of the full-scale NMOS, schematic), held by the row
       ``source_bypass``, and the ``loops`` rows.
   * - DR-5
     - Voltage injection between two capacitive nodes of similar size reads
       a wrong phase margin, and the faster loop crossed above the band.
     - high
     - Injection is in series with each amplifier's inverting input, on
       tones from 0.25 to 32 MHz, and a crossover outside the band is an
       error. The impedance ratio there falls to about 2, so each run
       injects voltage and then current on the same tones, and the loop
       gain is Middlebrook's combination of the two.
     - ``loops``, which prints each loop's smallest impedance ratio
       (``zero_impedance_ratio``, ``full_impedance_ratio``), and the
       known-answer tests of the loop-gain code on synthetic two-pole loops
       seen through a finite impedance ratio (``tests/test_loopgain.py``).
   * - DR-6
     - Settling was timed from the core's own enable, and ``ready`` rose
       with the tone absent.
     - medium
     - ``startup`` runs the whole macro with the controller and times both
       anchors from the ``en`` edge. ``ready`` is qualified by
       ``lock_detect``.
     - ``startup`` rows, the Icarus testbench of the controller, and the
       abuse records (``make abuse``). With the tone absent for 3 us after
       enable, ``lock`` and ``ready`` stayed low on the whole macro at tt.
       When the tone then arrived, ``ready`` rose 1.26 us later, while the
       full-scale replica was still 302 mV below its target, so that half
       stays on the pending list as ``abuse_tone_late`` (R3-9).
   * - DR-7
     - Switching the test mux onto vp kicks the line while the loops run.
     - medium
     - ``ready`` falls for 2.5 us after any change of ``test_sel``.
     - The Icarus testbench of the controller checks the 2.5 us. The
       abuse record ``test_sel`` cycles the mux through every code on the
       whole macro at tt with the loops running. Each selection moved the
       replica outputs by at most 35 mV, and both were back within 2 mV
       after at most 0.60 us, inside the 2.5 us for which ``ready`` fell.
   * - DR-8
     - A readback curve that ends at the anchors clamps and reads railed or
       mismatched outputs as exact.
     - medium
     - The committed curve runs to 0.5 Vp, extrapolates on the end slope,
       and an output past the extended span is an error.
     - ``tests/test_readback.py`` (0.64 V and 0.86 V, both row orders, a
       garbled file, a missing file).
   * - DR-9
     - The simulation cost was undercounted.
     - medium
     - The rate was measured on the first core netlist, and the sweep uses
       five amplitude steps after a pre-charged start.
     - The measured rate in the README and the CI run time.

2 Findings of the second review
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - Pre-charging the vg and vp lines does not preset the loops, because
       each loop's slow state is the amplifier output at the driver gate,
       and no block held the levels or the switches.
     - high
     - During ``hold`` each line driver disconnects its amplifier and ties
       the driver gate to a reference diode of the amplifier's own mirror
       density, so the driver starts at its typical current. The switches
       and the reference are in ``vg_drive`` and ``vp_drive``, and the
       controller drives ``hold``.
     - ``startup`` rows at every corner.

3 Findings of the third review
------------------------------

The landed macro was reviewed again against the specification's full
ranges and a second mismatch draw, and with its core drawn. The table
gives each case and where it stands.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3-1
     - The anchors' mismatch has no margin: 7.5 and 7.7 mV at 3 sigma on
       the locked draw, 7.9 and 9.0 mV on a second draw, against 8 mV.
     - high
     - A contribution table of both anchors (``make mismatch``, the
       mismatch notes) puts the amplifiers' PMOS mirrors first, then the
       input pairs, Rs, the detector NMOS and the loads. Rs and Rl were
       widened at the same resistance. Larger NMOS, load PMOS and mirror
       areas, which the table needs for a sigma of 1.8 mV, made the
       full-scale loop ring at ff_hot, so they wait for that loop's
       revision. With the vg driver of R3-2 and the sweep's last-50-ns
       windows the drawn core reads, as the 3-sigma bound, 4.65 and 7.12
       mV on the locked draw (sigma 1.47 and 1.70 mV, CI run of da65f77)
       and 6.10 and 6.51 mV with seed 7 (sigma 1.96 and 1.61 mV,
       ``signoff sim`` sweep at tt, 2026-12-24), so both rows are met on
       both draws, but the zero anchor's sigma misses 1.8 mV on the
       second draw. A loop amplifier with a three times larger mirror cut
       the mirror's term from 1.25 to 1.05 mV but was not landed (core
       notes, entry 16).
     - ``zero_anchor_mismatch`` and ``full_anchor_mismatch`` on the
       extracted core, and the draws recorded in the mismatch notes.
   * - R3-2
     - With no mismatch the zero anchor reads -6 to -7 mV at 1.08 V and
       125 C with slow, typical and fast devices, because ``vg`` spans
       0.33 to 0.86 V over the ranges and the zero-loop amplifier's output
       then sits far from its balanced point.
     - high
     - The vg driver's output stage copies the zero-loop amplifier's
       mirror and tail, with Miller compensation, so the amplifier output
       rests at its mirror level at every ``vg`` and the line's level is
       set by the loop alone. On the schematic the zero anchor stays
       within -0.51 to 1.21 mV at the three corners and eight crossings
       (core notes, entry 13). On the drawn core it reads 0.83 mV (ss)
       and 0.30 mV (ff) at 1.08 V and 125 C (CI run of cfa0070).
     - ``zero_anchor_hot_low_supply`` and ``full_anchor_hot_low_supply``,
       and ``doc/crossings.md``.
   * - R3-3
     - The crest and load margins of the full-scale replica are missed,
       and the full-scale loop's gain spreads with them, so at ff, 1.32 V,
       -40 C its phase margin and step miss the specification.
     - high
     - The cold, high-supply rows are met with the vg driver of R3-2,
       whose faster zero loop leaves the coupled pair's full-scale mode
       better damped: on the drawn core the full-scale step overshoots
       3.9% and the full-scale loop keeps 76.4 degrees at ff, 1.32 V,
       -40 C (CI run of cfa0070). A detector with a smaller gate share (Cc 0.3 pF) and 10 kohm
       of Rl met the crest margin at every corner and crossing, but its
       main output was still settling in the sweep's windows, so it was
       not landed and the crest margin stays listed. The load margin is
       out of reach with a triode PMOS trimming an rppd load, because the
       load the anchors need spreads by a third with temperature (core
       notes, entry 14).
     - ``crest_margin`` and ``load_margin`` in
       ``signoff/operating_point.toml``, and the ``*_cold_high`` rows.
   * - R3-4
     - ``make test`` stopped at a missing pytest in a fresh clone, because
       only ``.ci/run`` built the Python environment.
     - medium
     - ``make``, ``make test`` and the other targets build
       ``build/venv`` themselves, and ``.ci/run`` calls ``make test``.
     - ``make unit`` run with an empty HOME in a fresh checkout, and CI.
   * - R3-5
     - A unit test of the readback generator always skipped.
     - low
     - Replaced by tests of the generator on a sweep case, on the square
       law, and on a garbled file.
     - ``tests/test_readback.py``.
   * - R3-6
     - The drawn array made the core four times slower to simulate, and
       the full-scale loop rang at ff_hot (16.7% step overshoot).
     - high
     - Fingers of the extraction are merged into multi-finger devices and
       rppd body nets get a 1 Gohm shunt (extraction notes). The vp
       driver's compensation went to 16 pF and Cp to 0.1 pF (core notes,
       entry 11).
     - ``full_step_overshoot`` and ``full_loop_phase_margin`` on the
       extracted core, and CI's run time in the README.

The two-stage vg driver of R3-2 changes the zero loop, so it was given,
with the specification, to a helper that had no part in it, to break
before sign-off. Eight runs were made on the schematic (2026-12-24,
``signoff sim`` with the crossing corners and scratch copies of the
startup and core testbenches). The table adds its findings.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3-7
     - In power-down nbias is off, so nothing holds the gates of the vg
       and vp drivers, which keep their charge or drift. The disabled
       macro drew 201 uA at ss, 1.32 V, -40 C and 135 to 140 uA at ff,
       1.08 V, 125 C with ``bias_en`` low for 0.3 us, against 214 and
       177 uA in operation. The vp driver had the same fault before.
     - medium
     - Fixed. In power-down the vp driver's gate is held at vss and its
       line resistor opened (R5-1, core notes, entry 18), and the vg
       driver's gate is held at vdd, so both lines rest near a rail with
       no current (R5-2, core notes, entry 19).
     - Scratch operating points of the wake testbench with ``en`` low
       at the three corners and three crossings (2026-12-26):
       the whole macro draws 0.10 to 2.44 uA.
   * - R3-8
     - The zero loop's crossover reaches 2.98 MHz at ff, 1.32 V, -40 C on
       the schematic, above the plan's third of the Rs Cs zero, with 71.8
       degrees but only 9.3 dB of gain margin.
     - medium
     - Not fixed in the landed drivers. On the drawn core the same
       crossing reads 72.1 degrees at 2.12 MHz, but ff_hot reads 62.5
       degrees at 2.65 MHz (CI run of cfa0070), which meets the
       specification's 55 degrees with less margin than the design aims
       at. In the candidate of core notes entry 15 a 2.4 pF capacitor
       gave the zero loop 91.5 degrees at 1.19 MHz at ff_hot (schematic,
       2026-12-24), but that candidate was not landed. No lead from the
       doublet showed in the band, and no doublet tail in the step or
       start-up runs.
     - ``zero_loop_phase_margin`` and
       ``zero_loop_phase_margin_cold_high`` on the extracted core, and
       ``zero_loop_gain_margin`` on ``signoff/pending``.
   * - R3-9
     - With the reference tone arriving 1.5 us after enable at ff_hot, the
       loops oscillate near 3 MHz without it and settle within 2 mV only
       2.5 us after it arrives, against 1.1 to 1.2 us with the old vg
       driver (one run of each).
     - medium
     - Not fixed yet. Holding both drivers until the tone is present, or
       limiting ``vp`` so the load PMOS stays in triode, are the
       candidates. The case belongs to the abuse records.
     - Listed on ``signoff/pending`` as ``abuse_tone_late``.
   * - R3-10
     - A step of the main input's amplitude kicks ``vg`` by 0.9 to 1.2 mV
       through the detectors' gate capacitance.
     - low
     - None. The Miller stage restores ``vg`` within 0.2 mV in about
       20 ns, and the loop's tail stays under 0.33 mV and is gone by
       300 ns. The main detector's own settling (0.9 to 2.7 mV at 100 ns)
       is larger and predates the change.
     - The sweep testbench's windows, the last 50 ns of each 200 ns
       step (core notes, entry 15.1).
   * - R3-11
     - Headroom of the driver and the sink over the span of ``vg``, and
       start-up and re-enable at the crossings.
     - low
     - None needed. The driver keeps 0.337 V of VSD over VSD,sat at ss,
       1.32 V, -40 C and the sink 0.135 V at ff, 1.08 V, 125 C, where
       ``vg`` settles at 0.32 V. Start-up from power-down took 0.93 to
       1.10 us at both crossings, and ``vg`` latched at neither rail.
     - ``startup`` rows, and ``doc/crossings.md``.

A candidate revision of both line drivers (core notes, entry 15, commits
2b390fc and 34e8723) changed the full-scale loop's structure, so it was
given, with the specification, to a helper that had no part in it, to
break before it was built. The helper ran the startup, steps, loops,
standby and op testbenches and four scratch testbenches on the schematic
at the corners and crossings named in each row (2026-12-24), and did not
run the drawn core, a mismatch draw, or tt, sf and fs. Its findings are
below. The candidate was not landed, so rows R3-12 to R3-15 stay open for
its next revision, and they do not apply to the landed drivers, except
R3-15, which concerns the amplifier alone.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Proposed fix
     - Covered by
   * - R3-12
     - Start-up at ff, 1.08 V, 125 C with the passives worst takes
       1.69 us (zero anchor) and 1.94 us (full-scale anchor), 56 ns inside
       the specification's 2 us with no mismatch on the schematic. At ss,
       1.08 V, 125 C it takes 1.46 and 1.79 us, and 1.51 and 1.82 us after
       a re-enable. The slow start predates these drivers, because a
       scratch copy of the ss, 1.08 V, 125 C deck with the cells of 25df8fb
       read 1.36 and 1.98 us. At ff, 1.08 V, 125 C with the passives best
       the new drivers take 1.36 and 1.55 us, against 1.07 and 1.10 us
       before (R3-11). In the ``reen`` run there the hold brings ``vg`` to
       0.64 V where the zero loop needs 0.32 V, so both replica outputs
       fall to 0.32 to 0.41 V. After the release ``vp`` drops from 0.39 to
       0.185 V and climbs back to 0.366 V with a time constant near 0.3 us,
       while the full-scale output creeps from 0.667 V (1.05 us after
       re-enable) to within 2 mV of 0.651 V. The vp driver's gate stays
       within 2 mV of its final level throughout, so the tail is the
       coupled pair's slow mode and not slewing. At 1.32 V and 125 C
       start-up takes 1.10 to 1.21 us, and with the passives best at
       1.08 V 1.04 to 1.55 us, so low supply with worst-case passives is
       the slow case.
     - high
     - Release the full-scale loop after the zero loop, or pre-charge
       ``vg`` from a level that follows temperature (the diode's 0.6 V
       suits only the cold corners), so the full-scale loop starts near
       its final ``vp``. Then rerun startup at ss and ff, 1.08 V, 125 C,
       on the schematic and on the drawn core.
     - ``zero_anchor_settling`` and ``full_anchor_settling``. Startup is
       not in the crossing record, and ff, 1.08 V, 125 C with the passives
       worst is not a crossing of ``benches/crossings.toml``, so neither
       run above is repeated by any target.
   * - R3-13
     - The full-scale loop crosses at 2.51 MHz with 65.9 degrees at
       ff_hot and at 2.64 MHz with 69.6 degrees at ff, 1.32 V, -40 C,
       against 88.7 degrees at ff_hot with the 16 pF driver (core notes,
       entry 13), and its 5 mV step overshoots 4.67% at ff_hot. The plan's ratio of at least
       three between the two crossovers reads 2.1 and 1.7. The drawn
       array has lowered this loop's margin before (R3-6).
     - medium
     - Run loops on the drawn core at ff_hot before the driver lands. If
       it falls below 65 degrees, raise the vp driver's Miller capacitor
       toward 3 pF and recheck the ss_cold step, which now covers 4.84 mV.
     - ``full_loop_phase_margin`` and ``full_step_overshoot`` on the
       extracted core.
   * - R3-14
     - The loops record at ff_hot closes within 42.7 uV on the full-scale
       output against the 50 uV it needs, so a slower drawn core can
       write no record and fail the row. The 2.4 pF vg capacitor alone
       lost the cold, high-supply record at 56 uV (core notes, entry 13).
     - low
     - The same cure as R3-12, a faster slow mode. The record's start and
       closure limit stay as they are.
     - ``zero_loop_phase_margin`` and ``full_loop_phase_margin`` at
       ff_hot on the extracted core.
   * - R3-15
     - At ss, 1.08 V, 125 C the zero-loop amplifier output sits 0.74 mV
       above its saturation limit (0.12 mV in the crossing record). The
       drivers keep that output at the mirror's level, so one mismatch
       draw can put the input pair in triode.
     - medium
     - Lower the mirror's VSG at hot, low supply by widening the
       amplifier's mirror and the drivers' mirror units in proportion,
       and run op with a mismatch draw at that crossing.
     - ``zero_amp_window_low`` in ``signoff/operating_point.toml`` at the
       crossings.
   * - R3-16
     - Headroom of the vp driver and its sink over the span of ``vp``.
     - low
     - None needed. The sink keeps 0.122 V over VDS,sat at ss, 1.08 V,
       -40 C with the passives best, where ``vp`` settles at 0.225 V, and
       the driver 0.576 V at ff, 1.32 V, 125 C with the passives worst,
       where ``vp`` settles at 0.550 V. The vg driver keeps 0.393 and
       0.517 V, and its sink 0.467 and 0.427 V, at the same crossings.
     - ``drv`` runs of this review.
   * - R3-17
     - Re-enable during settling, ``en`` low for 100 to 150 ns.
     - low
     - None needed. The anchors settled 0.83 and 0.99 us after re-enable
       at ss, 1.08 V, -40 C with the passives best, 1.03 and 1.10 us at ff,
       1.32 V, 125 C with the passives worst, and 1.36 and 1.55 us on the
       whole macro at ff, 1.08 V, 125 C, the same as from power-down. In
       100 ns of power-down ``vg`` fell to 11 to 17 mV and ``vp`` to 22 to
       74 mV. ``vg`` dipped to -58 mV and ``vp`` to -35 mV at the edges,
       too little to forward-bias a junction.
     - ``drv`` and ``reen`` runs of this review.
   * - R3-18
     - Leakage onto the amplifier outputs and the lines, and the current
       left in power-down.
     - low
     - None needed. At ff, 1.32 V, 125 C with the passives worst each
       amplifier output takes 0.8 nA from the gate pull-up and 5.5 to
       6.3 nA from the pre-charge switch, and the boosters leak 61 nA
       onto ``vp`` and 40 nA onto ``vg``, all negligible against the
       driver's 39 uA. The core draws 6.96 uA 0.4 us after disable there,
       against the own limit of 10 uA, and 0.20 uA at ss_cold.
     - The candidate's ``standby`` testbench (core notes, entry 15).
   * - R3-19
     - The sweep's windows, the last 50 ns of each 200 ns step.
     - low
     - None needed. At ff_hot the main output in those windows lies 0.13
       to 0.19 mV from its value 0.9 us after the step at 0.2 to 0.3 Vp,
       and 0.72 mV at 0.4 Vp, below 0.2% of readback error.
     - The sweep rows.

4 Findings of the fourth review
-------------------------------

The macro was reviewed once more for the parts of the specification that
were still missing: the model, the controller's flow, the planted faults,
the datasheet and the cost of the whole check. The table gives each case
and where it stands.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4-1
     - The whole check took 198 to 225 CPU-minutes before the model, its
       planted fault and the flow were added, which would take it past
       200 CPU-minutes and past two hours on a 2-core machine.
     - high
     - Both long testbenches now stop settling once the loops have
       settled. Each ``loops`` transient pauses past the record from 1.5 us
       and keeps it if it closes on itself, and otherwise resumes to the
       next start, 0.25 us later, up to the 4 us of before. Each ``sweep``
       run pauses before its amplitude steps at 1.4 us and moves them on
       by 0.1 us while either replica still drifts, up to the 2 us of
       before. The model bench's runs pause the same way. A corner with
       the slow mode (ss) costs about what it did. One
       shared settle ahead of both injections was not built, because the
       switch of injection excites the slow mode again (loops notes,
       section 1.2). No row, sample count or corner was eased.
     - The fresh-clone ``.ci/run`` of b4f80fc under ``time``: 187.0
       CPU-minutes (185.5 user) in 37 min 39 s on 8 cores, with the model,
       its fault and the flow; an earlier clone run of acf9459 counted
       203.3, so the margin depends on the machine's spread (README,
       section 1.4).
   * - R4-2
     - The layout notes described an earlier array (196 by 151 um,
       resistor units 2 um wide) and said that the core had not been run
       with the drawn array.
     - medium
     - The notes now give the landed unit sizes, the area of 228.7 by
       228.3 um and the extraction figures of a run of the landed script,
       and say that every core testbench runs the drawn array.
     - ``signoff run signoff/det_array.toml`` (layout notes, section 2).
   * - R4-3
     - A user of the datasheet needs the power-down current and the
       late-tone behaviour, which are open own rows (R3-7, R3-9).
     - medium
     - Both appear in the datasheet and the abuse records as measured,
       and unmet where they are unmet.
     - ``make abuse`` (the abuse records) and the datasheet, section 4.
   * - R4-4
     - A model fault planted in det_array's schematic would be simulated
       nowhere, because every testbench takes det_array from its
       extraction, so the fault would read as not caught.
     - high
     - The circuit fault that moves a figure of the model is planted in
       the loop amplifier, which every core testbench simulates on its
       schematic.
     - ``fault_circuit_model``, caught by ``model_agreement``.
   * - R4-5
     - The flow's stock reports give one worst slack over both corners,
       and the platform applies no derate.
     - low
     - The 5% derate is set in the SDC, and a last OpenROAD step on the
       routed design reports setup and hold slack at each corner apart.
     - The ``flow`` testbench and its rows ``flow_slack_slow`` and
       ``flow_slack_fast``.
   * - R4-6
     - A fit at each corner sees one temperature, so the model's
       temperature laws would go unfitted while the temperature record
       relies on them.
     - low
     - The model testbench repeats its DC runs of det_array at -40, 27 and
       125 C at every corner and fits the temperature laws of VT0, Ispec
       and the resistors from them.
     - ``make temperature``, which compares the model with one transistor
       run at 1.08 V and 125 C.
   * - R4-7
     - The loops testbench's current record depends on its window: at
       ff, 1.32 V, -40 C the records from 2 us and 4 us of one run read
       70.6 and 72.1 deg (zero loop) and 72.0 and 76.4 deg (full-scale
       loop). The amplifier-side current near the crossover is a few nA,
       against a floor of 0.8 to 4.5 nA in bins with no tone. A netlist
       change that left the loops the same moved the readings at ff by
       up to 12 deg.
     - medium
     - Open. The floor is most likely the amplifier's 2.4 GHz gate
       current resampled on the 0.2 ns grid; averaging the currents over
       whole carrier periods before resampling, or a larger current
       injection, would lower it. Until then a loop row within about
       12 deg of its limit is not known to hold.
     - Loops notes, section 1.2 (scratch runs of the testbench,
       2026-12-24 and 2026-12-26).

5 Findings after sign-off
-------------------------

The table gives the faults found after the macro was signed off.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R5-1
     - First enable after a supply ramp: the vp driver's gate sat at vdd,
       so the full-scale anchor took 3.4 us at tt.
     - high
     - Gate held at vss in power-down, pre-charged by a driver copy.
     - ``startup`` and ``top`` testbenches.
   * - R5-2
     - Enable after a long power-down: the vg driver's gate floats, so
       the full-scale anchor took 2.41 us at ss_cold.
     - high
     - Gate held at vdd in power-down, pre-charge switch four times
       wider (core notes, entry 19).
     - ``wake`` testbench.
