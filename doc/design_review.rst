Design review
=============

Before design work the plan for azohold was read against the specification from three
sides (ordinary operation, limits and mode changes, the budgets), and each finding below was
worked by hand with a failing case. The table keeps the result and the test or run that
covers each finding in this repository. A second reading of the plan added one case (S1).
Where the design departs from the plan, the change is listed under the table.
Figures in the table are from schematic runs, named there or in ``doc/failures.md``.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 26 22

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - R1
     - The common-mode loop was positive feedback: cmc drove the first-stage loads,
       so a rising output common mode raised itself and the outputs latched.
     - serious
     - cmc drives the second-stage PMOS loads. The first stage holds its own common
       mode through an rhigh average on its NMOS load gates.
     - ``stability`` prints ``cm_loop_sign`` (-1 for negative feedback) and its post
       fails on positive feedback. ``startup`` starts from a supply ramp with cmc and
       the refresh caps preset 0.3 V off, at every corner.
   * - R2
     - At 1.32 V and the positive input peak the bootstrap pull-down could drop its
       middle node faster than the gate, putting 1.6 to 1.9 V across the protection
       device for up to 400 ps.
     - serious
     - Long-channel protection NMOS and a pull-down that ends on the bottom plate, so
       the middle node falls with the gate. p2 waits 2 to 5 ns after p1.
     - ``stress`` at 1.32 V, input common mode 50 mV high, every corner, printing the
       worst device, pair and time. It scans power-up from a 10 ns supply ramp and the
       first ten holds, then, after 25 lead-in periods, three windows around two sampling
       edges and one track start with steps of at most 2.5 ps. ``tests/test_stress.py`` catches a
       30 ps spike and fails on a missing node.
   * - R3
     - With the transmission gate on the same clocks the comparison measured only the
       Ron curves, a gain of 2.5 to 5 dB.
     - serious
     - ``azohold_tg`` runs the transmission gate on p1e and the top-plate switches on
       p1, so the gate sets its own sampling instant.
     - Ron sweep with predicted HD3 in ``doc/switches.md``, then ``tgcompare`` at tt.
   * - R4
     - The noise budget left out the second stage and the flip switch.
     - serious
     - Hold noise budgeted in three terms, Cs 4 pF a side. The first-cut OTA has Cc
       5 pF with a 160 uA input pair, because 3 pF left the hold noise at 123 uV.
     - ``noise`` prints the input pair, loads, second stage and flip switch
       contributions at every corner, at 85 C.
   * - R5
     - The model had no nonlinear term that could match the transistors.
     - serious
     - The model takes the OTA static transfer, slew rate and pedestal, and compares
       SFDR with its noise off.
     - ``tests/test_model.py``: a known cubic in the OTA transfer gives its third harmonic
       within 0.02 dB, a flat switch and no pedestal leave every other bin below -180 dBc.
       The ``model`` bench at tt, in the clean-clone CI run named in the README, gives
       94.4 dB against 93.8 dB on the transistors, with the OTA transfer setting the third
       harmonic (-99.1 dBc alone).
   * - R6
     - The hold-phase .ac and .noise runs had no valid operating point.
     - serious
     - The benches close the charge-defined nodes at dc only. A 1 Tohm resistor was
       tried first and lost against the leakage of the open switches (operating point
       512 mV off at tt), so each tie is a 1 mS transconductance behind a 1e8 s
       low-pass, noiseless and gone below 1 Hz.
     - ``stability`` and ``noise`` compare the operating point with the transient
       (10 mV). ``tests/test_loopgain.py`` holds the 60 degree two-pole loop, its
       positive-feedback copy, a curve with no crossing and garbled output. The track
       .noise fails if the boosted VGS differs from the transient's by over 20 mV.
   * - R7
     - The flip and reset transmission gates at mid-rail and ss_cold sit below
       threshold, 5 to 50 kohm.
     - serious
     - ``passgate`` uses a 0.4 um NMOS and a 0.2 um PMOS sized for at most 300 ohm
       over 0.2 to 0.9 V at ss_cold.
     - ``ronsweep`` at tt and ss_cold, results in ``doc/switches.md``; ``stability``
       and ``fullscale`` at ss_cold.
   * - R8
     - Both planted circuit faults patched the block that is drawn later.
     - serious
     - The protection fault patches schematic and layout script; the second fault is
       the Miller cap a decade small.
     - ``fault-protection`` in ``signoff/bootswitch.toml`` (patch of schematic and layout
       script, GDS rebuilt, fails ``hd3``), ``fault-miller`` in ``signoff/azohold.toml``
       (fails ``pm_dm``), the same patch as ``fault-miller-model`` (fails
       ``model_agreement``, the model's f_unity moving from 28.6 to 84.9 MHz in that CI run) and
       ``fault-unit-cap`` in ``signoff/sampcap.toml`` (fails ``lvs``), each caught in CI.
   * - R9
     - Refresh caps half the sense caps leave 2/3 of the common-mode error a period.
     - minor
     - Refresh caps equal to the sense caps, 25 lead-in periods.
     - ``startup`` at every corner and the drift check in the ``fullscale`` post.
   * - R10
     - A small boost cap left the boosted VGS at 0.84 to 0.87 vdd.
     - minor
     - Boost cap 0.8 pF.
     - ``ronsweep`` prints the boosted VGS over 0.24 to 0.84 V at tt and ss_cold.
   * - R11
     - A single-ended Ron budget was out of reach and beside the point.
     - minor
     - The budget is the differential HD3 from the even part of the Ron change.
     - The Ron sweep of R3 with its predicted HD3.
   * - R12
     - A full-length stress run at every corner would take too long in CI.
     - minor
     - ``stress`` scans power-up and the first ten holds at the normal time step, and only
       three 9 ns windows at the fine step after its lead-in.
     - ``.ci/run`` prints each bench's run time.
   * - S1
     - The Miller caps keep the last sample through track, so the next hold starts
       from up to 0.6 V away and is not settled 60 ns after clk falls, while every
       bench reads at 98 ns.
     - serious
     - A switch on p1 shorts the first-stage outputs (d1, d2) in track, so every hold
       starts from the same state. A 3.2 us run of the first-cut circuit with the
       bin-61 input and that switch held off read at most 0.042 mV between 60 ns and the
       end of hold at ss_cold (0.004 mV at tt), so the case did not hold for the first-cut
       OTA, whose second stage carries 300 uA. The switch stays for the plan's margins.
     - The project row ``settled_early``: the held value 60 ns after clk falls within
       0.3 mV of the end of hold, every corner, from the ``fullscale`` post.

The first whole circuit was read again as netlists and run from a clean clone, and seven
more findings came out of that reading (D1 to D7).

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 26 22

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - D1
     - The drift check compared the first and last 8 held samples, which hold different
       differences, so it read how the held common mode follows the square of the
       difference and rejected the ss_cold and ss_hot records.
     - serious
     - At bin 61 of 128 sample k + 64 holds minus the difference of sample k. The drift is
       twice the change between the two halves' mean common modes, printed as
       ``cm_drift_mv``, limit 0.3 mV.
     - ``tests/test_fullscale.py``: even-only common mode passes, 0.4 mV drift fails in both
       signs, with and without the even part; too short a record fails. ``sfdr`` and
       ``settled_early`` at every corner in CI.
   * - D2
     - Power-up was not held to the stress limit. Runs started from the operating point
       showed outputs near ground in the first holds and 1.43 V on the top-plate switch.
     - serious
     - Started from a real supply ramp the outputs sit near mid-rail from the first hold and
       nothing exceeds 1.38 V (runs in ``doc/failures.md``), so the picture was the
       benches' starting state and no circuit change was needed. The architecture is
       unchanged.
     - ``stress`` scans a 10 ns supply ramp to 1.32 V and the first ten holds at every
       corner, feeding ``vstress``; ``tests/test_stress.py`` picks the worst of several
       records in both orders.
   * - D3
     - The stress bench's operating point converged only through ngspice's transient
       fallback.
     - minor
     - Every run of the stress bench starts from the supply ramp with ``uic``, so no
       operating point is solved.
     - ``stress`` at every corner in CI.
   * - D4
     - Thin margin for the drawn core: 1.390 V against 1.40 V in the clock generator.
     - serious
     - A 20 fF cap on the latch stack node track_x, a MIM since the power-down flip-flops
       were rebuilt. See the README for the figures
       reached on the extracted core.
     - ``vstress`` with the extracted core at every corner.
   * - D5
     - The differential SFDR relies on matching that only the offset row ran.
     - minor
     - ``make mismatch`` runs ``fullscale`` with ten fixed-seed mismatch samples at tt and
       ss_hot (``runs/mismatch.toml``).
     - Its recorded result in ``doc/corners.md``.
   * - D6
     - ``make sim`` and ``make test`` failed in a fresh clone, because only ``.ci/run``
       built the venv.
     - serious
     - The Makefile builds the pinned venv under ``build/`` as a prerequisite of both, and
       ``.ci/run`` only checks the machine's tools and calls ``make test``.
     - ``make sim`` and ``make test`` from a fresh clone with an empty HOME.
   * - D7
     - The track-phase noise ran with noiseless source resistors, below the 2kT/Cs floor.
     - serious
     - The 200 ohm source resistors are noisy. The OTA's hold noise was lowered to bring the
       row back under 130 uV (see ``doc/failures.md``).
     - ``noise`` at every corner at 85 C, printing the track and hold parts and the hold
       contributions.

The signed-off IP was read again as netlists and run, and the plan for the work beyond the
specification (the whole IP drawn, power-down and rate-scaled operation) was read against
the netlists. Four findings came from the first reading (E1 to E4) and five from the second
(P1 to P5). Those that belong to later work are marked as planned.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 26 22

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - E1
     - The bootswitch overstresses a device once p1b crosses more than about 40 ps away
       from p1, and nothing measures that skew, which the clock generator's drivers and
       wires set.
     - serious
     - The p1 and p1b drivers were rebalanced on their real loads (G1), and drawn side by
       side with p1's track as long as p1b's.
     - The project row ``clock_p1_skew``, at most 20 ps at both edges, read by the
       ``fullscale`` post in the whole circuit at every corner with all seven leaves
       extracted, and the row ``p1_skew`` of ``signoff/clkgen.toml`` on the extracted clock
       generator driving the extracted signal path, in the CI run named in the README.
   * - E2
     - SFDR was lowest at ss_hot (76.5 dB) and at the ff_hot_low crossing (74.0 dB), from
       the OTA's static transfer at low supply, and drawing the OTA can only take margin
       away.
     - minor
     - Second-stage loads twice as wide, first-stage loads, cascodes and second-stage NMOS
       twice as wide, a lower cascode bias. Two recorded attempts in
       ``doc/failures.md``. The second reached 84.5 dB at ss_hot and 80.5 dB at
       ff_hot_low on the schematic, and 85.0 and 81.0 dB with the OTA drawn and extracted.
     - ``fullscale`` at ss_hot in CI with the OTA extracted; ``make crossings`` for
       ff_hot_low and the ``model`` bench at ss_hot once, recorded in ``doc/corners.md``.
   * - E3
     - The model misses a term that grows with input frequency (0.65 dB lost by the
       transistors from bin 5 to bin 61, 0.05 dB by the model).
     - minor
     - The term is the bootstrapped switch's start of track: the boosted gate's charge is set
       as the track begins, so Ron also follows the input's move since then,
       Ron(v, m) = ron(v) + g(v) m + h(v) m^2, measured by ``benches/model_ron_start.sp``.
       The model is 0.65 dB from the transistors at tt (1.20 dB without the term), 0.53 dB at
       ss_hot and 0.18 dB at 1.25 MS/s. Two earlier attempts are in ``doc/failures.md``.
     - The ``model`` bench at ss_hot and tt_1m25 on commit 459dfb5, in the CI run of commit
       cd23186 at tt (0.65 dB), and the sweep with that run's model: 0.04 to 0.65 dB from the
       transistor points over frequency, 1.07 dB at -6 dBFS.
   * - E4
     - CI took 21 minutes with only the core extracted, and ``tgcompare`` ran its two
       full-scale decks one after the other.
     - minor
     - ``tgcompare`` runs its two decks side by side, one ngspice thread each.
     - The CI time printed by ``.ci/run``, given in the README.
   * - P1
     - Outputs pulled to vss with cmc at vdd in power-down would leave -vdd on the sense
       caps and push the top plates below vss in the first holds after wake-up.
     - serious
     - In power-down the top plates sit at vss through p1e and vcmi, the bottom plates go
       to vss, d1 and d2 low, and the outputs, cmc and every refresh-cap plate to vdd.
     - ``stress`` runs pd edges in both clock phases, with clk stopped high and low, and
       the first ten holds after wake-up, at 1.32 V and every corner.
   * - P2
     - An asynchronous pd edge can cut p1 into a runt pulse and part-boost the gate.
     - serious
     - pd is taken at rising clk edges by two flip-flops (Q1), so no pd edge cuts a phase,
       and the first track after power-down starts at a rising clk edge.
     - ``make pdsweep`` outside CI, run in full on commit 260ad79 (288 runs, worst
       1.3786 V at ff_hot, ``doc/corners.md``), and the pd runs of ``stress``.
   * - P3
     - At a quarter of the current the fixed nulling resistor puts the zero in the right
       half plane and ``pm_dm`` near 50 degrees.
     - serious
     - The scaled points meet 55 degrees with the fixed resistor, so it stays. ``pm_dm`` is
       66.2 degrees at its worst (ff_hot, 1.25 MS/s), 6 to 11 degrees below the same corner at
       5 MS/s, and ``pm_cm`` at least 119.3 degrees.
     - ``make rates`` on commit 262278e, ``pm_dm`` and ``pm_cm`` at 2.5 and 1.25 MS/s at every
       corner (``doc/corners.md``), and the row ``pm_dm_1m25`` at ff_hot in CI.
   * - P4
     - Wake-up from -vdd on the sense caps would take about 11 CMFB periods on top of the
       bias restart.
     - serious
     - The sense and refresh caps hold 0 V in power-down against about 0.1 V in operation,
       and the bias wakes one period before the first track.
     - The project row ``wakeup``, at most 5 us at every corner, from the ``powerdown``
       bench; the scaled rates come with the rate-scaled work.
   * - P5
     - The clock generator already holds the worst device (1.377 V), and pd gating goes
       into its small stack nodes.
     - serious
     - The flip-flops are transmission-gate latches with weak keepers, so they add no
       stack node, and every latch node has a 10 fF MIM cap (20 fF on master1_n and
       master2_n). Every new stack node outside them has a keeper, drawn in the column of
       its pull-up, and early_x, early_z, track_en, track_x and pde_n carry 20 fF MIM caps
       (``doc/failures.md``). On the schematic the worst device read 1.376 to 1.381 V over
       the corners at 1.32 V, short of the 1.34 V aim. Drawn, the first layouts put up to
       1.427 V across a device through wire coupling into weakly held nets; with four
       pairs of tracks kept apart in the clock generator, two moves in the bias and the
       larger master caps, the CI run named in the README reads 1.363 V at tt, 1.368 V at
       ss_cold, 1.364 V at ss_hot and 1.365 V at ff_hot, within the 1.37 V aimed at for
       the drawn blocks.
     - ``vstress`` with the pd runs at every corner, with all seven leaves extracted; the
       planted fault ``fault-keeper-open`` (a keeper drawn with its drain on a net of its
       own) fails LVS in ``signoff/clkgen.toml``.


The drawn signal path was read again as netlists and run, and one finding came out (G1).

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 26 22

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - G1
     - The clock generator's bench loaded p1 and p1b with lumped capacitors and read 2 to
       11 ps of crossing skew, while in the whole circuit p1b rose 38 to 41 ps before p1
       fell at ss_cold.
     - serious
     - The clkgen bench times the phases in the whole circuit, so every phase drives the
       blocks it drives in the circuit. The p1b inverter went from 3u/6u to 2u/5u.
     - ``clock_p1_skew`` from ``fullscale`` at every corner, the clkgen bench's own
       ``p1_skew_ps`` beside it (README), and ``p1_skew`` of ``signoff/clkgen.toml``, whose
       bench loads the extracted clock generator with the extracted blocks it drives.

The concrete power-down change (the pd pin, the clock generator logic that times it and the
power-down devices of each block) was read by one reviewer against the specification and
the architecture before it was built. It found six faults (Q1 to Q6), each worked through a
unit-delay model of the logic or by hand.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 26 22

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - Q1
     - The first plan set power-down asynchronously once no phase was starting. The check
       ran on the gated enables, so a pd edge within about six gate delays of hold_en rising
       still cut p2 to a 230 to 590 ps runt, and a pdt latch left at mid-rail could pass a
       runt p1.
     - serious
     - pd is taken at rising clk edges by two flip-flops. Entry comes at the rise after pd
       rises, 1.5 ns before track_en could rise, and exit one rise after the bias wakes.
       With clk stopped the IP enters power-down at the first rise after it restarts
       (datasheet).
     - ``make pdsweep`` at ss_cold and ff_hot at 1.32 V, pd in 0.2 ns steps around each clk
       edge; the pd runs of ``stress``.
   * - Q2
     - The sense caps hold 0 V in power-down, but the second-stage load gates on cmc hold
       0 V against VSG, so the first hold after wake-up starts with the output common mode
       near vdd - VSG (1 + r).
     - serious
     - No reset phase was added. The refresh caps hold 0 V too and join cmc in the first
       track, which was expected to bring r near 0.18 and the error near 0.1 V. The start-up
       run at ss_cold shows the case as found: the first holds sit 0.27 V low, while the
       held difference settles in under 1 us. The common mode then settled slowly because
       the refresh caps dragged vcm with them (``doc/failures.md``, start-up margin). With
       the vcm divider at 30 uA the error falls to 0.65 of itself a period, and the
       outputs come within 1 mV 3.95 us after pd falls at ss_cold (CI run named in the
       README). The stress scan through
       the first ten holds after wake-up stays within 1.40 V, so the finding is left as a
       common-mode wake-up slower than the held difference, in the datasheet.
     - ``wakeup`` (held difference) and ``outputs_wake_us`` (each output within 1 mV) from
       ``powerdown`` at every corner; the first ten holds after wake-up in ``stress``.
   * - Q3
     - At wake-up each bottom plate charges from vss in the first track, so at the positive
       input peak (1.01 V at 1.32 V) the bootstrapped gate sees up to 1.37 V to the plate.
     - minor
     - Kept at vss. Bottom plates at vdd would instead push the top plates and vcmi about
       0.5 V below vss at wake-up. The first track after wake-up in ``stress`` starts near
       the positive input peak.
     - ``stress``, run with pd rising in a track.
   * - Q4
     - The change said the boosted gate is pulled to the bottom plate in hold.
     - minor
     - Wording only: XMPD ends on the boost cap's lower plate, which XMBG holds at vss in
       hold.
     - none needed
   * - Q5
     - When pd rises in a track, p1e dips for 120 to 300 ps before its power-down term
       takes over.
     - minor
     - Entry now comes at a clk rise, when p1e is low, so it rises once. On exit pde lets go
       three inverters after pdt, after track_en has taken p1e over (``doc/failures.md``).
     - clkgen bench; the pd runs of ``stress``.
   * - Q6
     - In azohold_tg during power-down the transmission gate conducts and p1eb is deeper than
       p1e.
     - minor
     - azohold_tg is the comparison sampler and is never powered down; ``tgcompare`` ties its
       pd low. p1eb stays one complex gate from clk, as p1e is two.
     - ``tgcompare`` at tt.

Changes to the plan
-------------------

- ``ota`` has a fifth signal pin, ``track`` (p1), for the Miller reset of S1.
- The flip and reset switches are one cell, ``passgate``, listed as a leaf beside the
  others, so that its Ron sweep and the top level use the same devices.
- ``circuits/azohold.sp`` holds ``azohold_loop``, the whole circuit with the OTA
  inputs and cmc brought out. ``azohold`` is that cell with the loops closed. The
  stability and noise benches open the loops there, so they simulate the same netlist.
- The planted fault on the protection device (``fault-protection``) is aimed at the
  ``hd3`` row of ``signoff/bootswitch.toml``, a 3 s bench on the drawn switch alone. With
  XMPR's gate on the boosted gate, XMPR conducts from the gate into ``mid`` in track and the
  boost collapses, so the predicted HD3 rises to between -62 and -26 dBc at every corner.
  The stress row caught the same fault on the extracted core only at ss_cold, by 12 mV, so
  it was not chosen.
- ``clkgen`` has a 20 fF MIM capacitor on the latch stack node track_x (D4).
- The power-down pin pd reaches only the clock generator. It gives the analog blocks pdi
  (bias and the OTA's first stage, from the first flip-flop) and pdp (the OTA's outputs,
  cmc, the refresh caps and the bottom plates, one period later on wake-up), each with
  its complement. The bottom-plate pull-downs are two small NMOS in the top level.
- The clkgen bench times the phases in the whole circuit (G1).
- The whole circuit is simulated from the extracted netlists of ``bootswitch``, ``passgate``,
  ``ota`` and ``clkgen`` with each device's fingers joined (``layout/merge_parallel.py``), because
  Magic lists every finger as a device and the full-scale run took four times as long.
- ``signoff/azohold.toml`` gives every node 1 Tohm to ground, because the extraction leaves
  each drawn resistor's body as a node held only by capacitors.
- The model measures its OTA terms from a dc staircase of the whole circuit
  (``benches/model_transfer.sp``) rather than from the OTA alone, because the held value
  depends on the charge that the top plates keep, which only the whole circuit has. The
  pedestal is the change of that charge as p1e opens, and the static transfer maps the
  sampled charge, as volts, to the output at the end of a 143 ns hold.
