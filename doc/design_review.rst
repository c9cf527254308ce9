..
   -------------------------------------------------------------------------
   design_review.rst  Findings of the plan's review and their cover
   -------------------------------------------------------------------------

=============================
lapzrect design review record
=============================

1. Scope
========

The plan was reviewed before any circuit was sized. The reviewers had no
part in the plan and read only the specification and the architecture. They
worked concrete cases by hand (headroom, timing, budgets and start-up at the
worst corner) and reported thirteen faults, each with its failing case. No
circuit simulation was run in the review. Every finding was fixed in the plan
without easing a limit of the specification.

2. Findings
===========

The table gives each finding, its severity, the fix now in the design, and
the run or test that covers it. "Not yet" means that no run covers it at this
first cut.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A tail bias rebuilt from S every half cycle reaches half its current
       32 ns after SP crosses VCC at ss_cold, against a 33 ns conduction
       window, so the switch closes late or never.
     - serious
     - The tail is held on a 1.7 pF MIM node charged from S and discharged
       through the 600 kOhm bias resistor (about 1 us). A pass pfet charges
       it with no drop while the switch conducts, and a diode starts it.
     - rectify at tt and ss_cold prints turnon_delay_ns and hs_share_pct.
   * - R2
     - The switch's own turn-off kick lifts SP 4 to 22 mV above VCC and a
       fast comparator closes it again into reverse current.
     - serious
     - While the switch is off a second sink of 1.5 times the tail loads the
       comparator output, which raises the turn-on threshold by about 30 mV.
     - rectify prints gate_pulses_max at every corner. The measurement test
       with a double gate pulse.
   * - R3
     - ctrl_current_ua left out the comparators' reference branches on the
       core's VCC port.
     - serious
     - ctrl_current_ua is the mean of the currents into the core's VDDC,
       VCC, SP, SN and EN ports, each read by a port probe.
     - active_current row. The measurement test with a known current on
       each control port.
   * - R4
     - Nothing ran the transistors at VCC 1.8 V, where turn-on delay and
       the passive crest can exceed the 01v8 rating of 1.95 V.
     - serious
     - rectify prints vmax_device_v at every point it runs, and the own
       row vmax_device holds it at each corner's own VCC.
     - vmax_device at every corner. The EN-low crossing at the 1.8 V drive
       misses (2.37 V after EN falls, 2.03 V settled) and stands in
       signoff/pending.
   * - R5
     - The CI time budget was 3 to 10 times short.
     - serious
     - Search transients start with VCC at its target and the plate's
       motional state and phase taken from the last zero crossing of the
       previous transient. At most six transients of 72 periods.
       coldstart stops at 1.0 V.
     - The CI run prints its elapsed time. The README records one
       transient and one search at tt.
   * - R6
     - A 6 uA control budget and a 3 ns turn-off cannot both hold.
     - serious
     - The reference sink is 1.2 times smaller than the output sink, a
       designed lead that opens the switch a few mV above VCC. Control
       current is 7.0 uA at tt.
     - rectify at tt (active_current) and ss_cold (turnoff_delay).
   * - R7
     - The passive path alone can plateau below the comparators' working
       VCC, where the bias collapses and turn-off runs late, so cold start
       stalls.
     - serious
     - The comparators and drivers run from VDDC, a rail held near the AC
       crest (at most VCC plus one pfet threshold) during a start, so the
       control switches from a VCC of about 0.1 V. See R14.
     - coldstart at every corner prints t_1v0_us, takeover_vcc_v and
       passive_plateau_v.
   * - R8
     - The idle budget left out the cold-path diodes.
     - serious
     - Every pfet that is off at idle has L 0.18 um or more. The pfet
       off-current at L 0.15 um is 30 times that at 0.18 um.
     - idle at tt.
   * - R9
     - The rectifier is bistable at low drive. A search that lands on the
       passive branch cannot converge.
     - serious
     - A transient whose gates never pulse is left out of the secant, and
       the next drive is bisected between it and the active points. Every
       search transient after the first starts its inner nodes where the
       last active one ended (see N1).
     - rectify at ss_cold, 1.0 V. The restart after silence is a recorded
       crossing.
   * - R10
     - A worst turn-off delay taken by magnitude hides a late switch behind
       an early one.
     - serious
     - The worst is the largest signed value, listed in as_printed.
     - turnoff_delay row. The measurement test with -4 ns on one switch and
       +3 ns on the other.
   * - R11
     - The turn-off arithmetic used 50 Ohm at tt. At ss_cold 10 ns of delay
       is 8.8% of reverse charge.
     - minor
     - The reverse_charge row at ss_cold binds together with the delay row.
     - reverse_charge row. The core's analog configuration comes with its
       layout.
   * - R12
     - reverse_charge_pct counts gate feedthrough at turn-on as backflow.
     - minor
     - Kept as the stricter reading. Every reverse charge through the
       switch in a period counts.
     - rectify.
   * - R13
     - The model's cold start needs comparator data below working VCC.
     - minor
     - The model's block benches will give the diode I-V and the lowest
       switching VCC, with "no switching" a defined state.
     - Not yet. The behavioural model is not built.

3. Findings on the first cut
============================

The first cut was read as netlists and waveforms, and its benches were run
again at single corners. The table gives each finding with the fix now in
the design and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - Cold start stalls at the passive plateau, 0.66 V at tt and 0.48 V
       at ss_cold, where the control path supplied from VCC is about 110 ns
       late.
     - serious
     - VDDC is a rail of its own, charged from each AC crest through a
       pfet gated by VCC and held on 10 pF, so the control runs at 0.8 to
       1 V from a VCC of 0.1 V. Design notes 9 and 10.
     - cold_start row, coldstart at every corner.
   * - R15
     - The shared well VB fights itself, and a p+ node on ACP sits up to
       0.5 V above its well.
     - minor
     - The wells of the switches and the cold path are the held rail VDDC,
       which sits at or above every AC crest during a start and within the
       switch drop of VCC under drive.
     - Own rows well_forward and well_forward_start, at most 0.6 V at tt
       and ff_hot, printed at ss_cold. Guard rings round the switches in
       the layout.
   * - R16
     - In a latched silence one AC node rests at VCC and keeps its
       comparator biased, 15.4 uA at ff_hot.
     - serious
     - H is charged only while S stands a pfet threshold above VCC or while
       the switch conducts. A 1.4x lead and a raised NAND trip keep the
       switch open with S at VCC. Design note 11.
     - idle at every corner from a stopped burst and both latched states,
       idle_current and the own row idle_every_corner (100 nA).
   * - R17
     - Turn-off lateness moves with the corner, 15.6 ns at ss_cold and
       48.8 ns at ff_hot, 1.8 V.
     - serious
     - Tail doubled, NAND trip raised toward the reference level, lead
       1.4x, hysteresis sink 4x. Met on the schematic; the extracted core
       still opens 11.3 ns late with 8.9% reverse charge at ss_cold, 1.0 V.
       Five attempts are recorded in design notes 8 and 14, and both rows
       stand in signoff/pending.
     - reverse_charge and turnoff_delay at ss_cold; own rows at each
       corner's own VCC (PCE, reverse charge, turn-off delay); cmp rows.
   * - R18
     - The reverse charge depends on integration, 1.3% against 2.2% on the
       same samples.
     - minor
     - The measurement averages adjacent samples, which cancels the
       trapezoidal rule's alternation. The spread over step and method
       fell from 0.57 to 0.11 points. Design note 12.
     - Convergence runs at tt and ss_cold, and the measurement test with
       step-to-step ringing.
   * - R19
     - The benches rewrote the top level's wiring.
     - minor
     - The rectify and coldstart benches lift the body of lapzrect out of
       its file, and the idle bench places lapzrect itself.
     - Every bench.

4. Findings on the revised plan
===============================

One reviewer read the specification and the revised plan, with VDDC taken
from the highest node. Each finding binds the rail that was built.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R20
     - EN tied to VCC reads as a mid level in the VDDC domain at the
       ss_cold plateau.
     - serious
     - Each comparator reads EN with an inverter ratioed about 3000:1
       (pull-up two 0.42/8 pfets in series, pull-down 12/0.15), whose
       pull-up is off once VDDC settles at VCC.
     - coldstart at every corner with EN tied to VCC. The EN crossings.
   * - R21
     - A held VDDC sags below VCC in a latched silence and opens the
       switches.
     - serious
     - A 0.42/8 pfet from VCC ties VDDC to VCC in silence.
     - idle from both latched states, which start with VDDC at VCC.
   * - R22
     - With VDDC above VCC the off switches no longer conduct as diodes,
       so the passive plateau falls.
     - minor
     - Counted. The control works from a VCC of about 0.1 V, far below
       the plateau.
     - coldstart passive_plateau_v and takeover_vcc_v.
   * - R23
     - EN falling under the drive that settles 1.8 V lifts the crest
       above the 1.95 V rating for about 2 us.
     - serious
     - No change. The fall is a crossing run with its device voltage over
       the whole transient.
     - The EN crossing at the 1.8 V drive (crossing record).

5. Findings on the rail and comparator revision
===============================================

A fresh reviewer read only the specification and the revised plan for the
held rail, the EN reader, the comparator bias and its output stage (then with
a held-state latch), worked cases by hand and stopped at five findings.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - After a silence with the store charged, the open-circuit crest is
       only about 1.15 times VCC, short of VCC plus a pfet threshold, so the
       comparator bias cannot restart until the store has decayed (about
       6 us at tt, 16 us at ss_cold). The same fault stopped the drive
       search at ss_cold, 1.0 V.
     - serious
     - Still open for the silence. A wake taken from the opposite node's
       swing through a MIM was tried; its blocking diode dropped 0.6 V and
       it did not start at ss_cold. The drive search carries the inner
       nodes between transients (design note 10).
     - The silence and restart crossing at the 1.0 V drive at ss_cold: after
       10 us VCC had fallen to 0.63 V and recovered in 11 us. A shorter
       silence, which leaves VCC near 1.0 V, was not run. Listed in
       signoff/pending.
   * - N2
     - The EN reader, then ratioed 0.42/4 against 4/0.15, reads EN at VCC
       as low at the ss_cold plateau.
     - serious
     - Ratio raised about 12 times, to the inverter of R20.
     - coldstart at ss_cold with EN tied to VCC.
   * - N3
     - An early opening at tt and ff_hot moves the lobe's end through the
       cold-path diode, and untrimmed offset adds to it; PCE may fall
       below 65%.
     - serious
     - Measured rather than changed. On the extracted core the opening is
       5 ns early at tt and 16 ns early at ff_hot, 1.8 V, and PCE is 80%
       and 75% there; 30 mismatch samples at tt are judged by
       pce_mismatch.
     - pce, pce_mismatch and the own PCE row at each corner's own VCC.
   * - N4
     - The held-state latch's kick can re-close the switch in the same
       half cycle.
     - serious
     - The latch was removed (design note 8, attempt 3). A 4x hysteresis
       sink holds the switch open after each opening.
     - gate_pulses at every corner's own VCC.
   * - N5
     - The plan counts one inversion after the NAND, so the gate would be
       low while S is below VCC.
     - wrong
     - The comparator has an output inverter after the NAND, which the
       plan left out. B high closes the switch.
     - rectify at every corner.

6. Cases of the second plan review
==================================

One case was sent from a second reading of the plan. It held.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - Case
     - Failing case
     - Outcome
   * - 1
     - The idle bench settles in a balanced state that a real silence does
       not keep, so a comparator biased by a latched AC node is never seen.
     - Fixed. The idle bench starts from a stopped burst and from both
       latched states, runs 60 s until both AC nodes are constant, and the
       locked row takes the worst (R16).

7. Findings on the extracted core
=================================

The landing with the drawn core and the behavioural model was read as
netlists, records and waveforms, its CI was rerun on a clean clone, and
single benches were rerun at single corners. The table gives each finding
with the fix now in the design, or the reason for none, and the run that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R24
     - The comparator's current, and with it its delay and lead, follows VCC
       and the corner: 2.4 uA at ss_cold, 1.0 V to 13.8 uA at ff_hot,
       1.8 V on the comparator bench, and no single lead ratio held both.
     - serious
     - Not fixed. A constant-gm reference on the held node failed its
       headroom and droop (C1, C5, design note 21). The turn-off lead is now switched
       by the comparator's overdrive instead (design note 24), so the bias
       spread no longer sets the turn-off lead at ss_cold, but the current at 1.8 V
       is still about twice the 15 uA budget.
     - Own rows ctrl_current_typical and ctrl_current_own_vcc, listed in
       signoff/pending while unmet; cmp prints bias_ua.
   * - R25
     - Control power is most of the loss at tt (12.61 of 17.85 uW).
     - serious
     - The rectify bench prints the loss split (loss_ctrl_uw, loss_hs_uw,
       loss_rest_uw). The budget of 8 uA at tt is an own row.
     - rectify at every corner; ctrl_current_typical.
   * - R26
     - The hold raised the turn-on threshold for the whole off time, so
       turn-on was 10.1 ns late at tt and the crest reached 1.968 V at
       ff_hot, 1.8 V.
     - serious
     - The latch HL arms the hold while the switch conducts and releases it
       once S has fallen (design note 23). On the extracted core turn-on at
       ff_hot and 1.8 V takes 2.9 ns and 1.91 V stands across a device.
     - vmax_device and crest at ff_hot; rectify prints turnon_delay_ns.
   * - R27
     - B is loaded mostly by the output gate's 0.42/2 input, and that device
       also sets the trip.
     - serious
     - Tried and not kept (design note 22, attempt 6): moving the length to
       the series device made ff_hot turn off 9.3 ns late. B keeps its
       loading, and the turn-off lead at low overdrive covers ss_cold.
     - cmp at every corner; rectify on the extracted core.
   * - R28
     - VCC inside its range is not covered by the sign-off points.
     - serious
     - `make sweep` runs rectify on the extracted core at tt, ss_cold and
       ff_hot from 1.0 to 1.8 V, and `doc/sweep.py` writes its record.
     - doc/sweep.md; every missed point stands in signoff/pending.
   * - R29
     - Mismatch eats the ss_cold margin (worst of 30 at 7.47 % on the
       schematic against 3.46 % nominal).
     - serious
     - The nominal figures at ss_cold are 3.42 ns and 1.13 % on the
       extracted core. `make mismatch` runs 30 samples on the extracted core
       at ss_cold, 1.0 V, because 30 extracted searches do not fit the
       30-minute CI. Its worst sample reads 3.19 % and 6.61 ns.
     - doc/mismatch.md.
   * - R30
     - The plot tests and the model's simulation tests skipped when a tool
       was missing.
     - minor
     - CI installs matplotlib, and a missing module or simulator fails its
       tests.
     - .ci/run; tests/test_plots.py and tests/test_model_sim.py.
   * - R31
     - At ss_cold under the drive that settles 1.0 V, a start with the store
       charged and the plate at rest ends on the passive branch at 0.29 V.
     - serious
     - Fixed with R37. The case recovers in 41 us.
     - restart_charged in the restart crossings of doc/crossings.md.
   * - R37
     - A drive ramped over 60 us or dipped 15 % for 8 us leaves VCC at 0.27
       to 0.46 V, with VDDC near 0.8 V.
     - serious
     - Wider crest pfets, blocked by the opposite AC node (design note 26).
     - ramp_recovery, dip_recovery.
   * - R38
     - ss, 70 C, 1.0 V was stated met from a run with the earlier
       comparator; the shipped one exceeds 5 % reverse charge there.
     - minor
     - Both records name the earlier comparator.
     - None; the specification binds it at 0 C only.

8. Findings on the revision after the extracted core
====================================================

One fresh reviewer read the specification and section 10 of the plan and
worked cases by hand.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R32
     - A 5 ns turn-on does not hold the crest at 1.8 V (40 mV/ns).
     - serious
     - The crest is budgeted at 0.12 V from 1.6 V up, and the released hold
       brings turn-on at ff_hot, 1.8 V to about 3 ns.
     - Own row crest at ff_hot; the VCC sweep.
   * - R33
     - The held node may starve a bias once turn-on is early.
     - minor
     - Wrong for the design as built, where the pass pfet charges H while
       the switch conducts. The bias kept its form.
     - cmp at ss_cold prints bias_ua.
   * - R34
     - A reference that senses the level of S or H fires in silence.
     - serious
     - No new reference was built. H is still charged only by the swing of
       S, and the idle bench starts from every silent state.
     - idle at every corner; idle_vcc_range at tt.
   * - R35
     - The two mismatch margins contradicted each other.
     - serious
     - The budget is 5.4 ns and 2 % nominal at ss_cold, 1.0 V.
     - rectify at ss_cold; doc/mismatch.md.
   * - R36
     - Idle at 1.8 V had no budget.
     - minor
     - Idle at tt is run at 1.0, 1.2 and 1.8 V.
     - idle_vcc_range and idle_typical_budget.

9. Findings on the constant-gm comparator plan
==============================================

One fresh reviewer read only the specification and a revised comparator
plan (a constant-gm reference supplied from H, a replica output stage, a
fixed voltage lead and a latch hold), worked cases by hand and with small
decks of its own, and stopped at five findings. The plan was dropped.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - H droops between recharges: at ss_cold, 1.0 V it peaks at 1.008 V
       against the reference's 1.05 V headroom, and the reference falls to
       0.24 uA at turn-on.
     - serious
     - The reference on H was dropped. The held resistor tail stays, whose
       current follows H without a headroom step.
     - cmp at ss_cold (bias_ua); design note 21.
   * - C2
     - Class-A nodes on sub-microampere sinks switch in 13 to 21 ns at
       ss_cold.
     - serious
     - The output gate stays a NAND driven by B, and the turn-off lead at low
       overdrive absorbs the remaining lateness at ss_cold.
     - rectify on the extracted core at ss_cold.
   * - C3
     - A fixed lead of 8 to 12 mV cannot follow a ninefold spread of the
       switch resistance: at ff_hot the switch opened 18 ns early and closed
       twice.
     - serious
     - The turn-off lead is switched by the comparator's overdrive, 2x only where it
       is slow. A lead taken from a switch replica lost half the first
       stage's gain (design note 22, attempt 2).
     - gate_pulses at every corner; the VCC sweep.
   * - C4
     - The control-current budget is out of reach with that plan (9.7 uA at
       tt, 17.4 uA at ff_hot).
     - minor
     - The budget stands as own rows, listed in signoff/pending while unmet.
     - ctrl_current_typical and ctrl_current_own_vcc.
   * - C5
     - The pass pfet returns H to S at the end of every conduction, and the
       stacked Vsg + Vgs reference starves at the passive plateau (0.10 uA
       at VCC 0.7 V).
     - serious
     - The reference was dropped. The resistor tail needs one Vgs of H.
     - coldstart at every corner.

10. Findings on the released hold and the switched lead
=======================================================

One fresh reviewer read only the specification and the second comparator
plan (the held resistor tail kept, the hold released once S has fallen, the
lead raised to 2x at low overdrive), worked cases by hand and with decks of
its own whose driver, EN reader and source it sized itself, and stopped at
five findings. The keeper of D4 had already been changed when the findings
arrived. The others stand as open items.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - At 1.8 V on the slow and typical corners the switch opens 11 to
       13 ns before the current's zero, because the 1.4x lead (8.5 to 13 mV
       there) is near the switch's drop at the lobe's peak (about 16 mV).
       S then rises 120 to 140 mV, past the hold, which moves the threshold
       by only 0.1 to 7 mV at most corners because XM2's output conductance
       absorbs the extra sink, and the switch closes a second time (3.8 %
       and 6.5 % reverse charge).
     - serious
     - Not fixed in this revision. The fix needs a lead that falls at high
       VCC and a hold that blocks the output as a logic state, and the
       latch's held block then meets the diode crest of design note 22,
       attempt 1. The schematic rectify run at ss_cold and 1.8 V showed the
       same second pulse (design note 24).
     - The VCC sweep (doc/sweep.md); crossing_tt_vcc_1v8 and the sweep's
       missed points in signoff/pending.
   * - D2
     - Turn-on takes 7 to 14 ns at 1.0 to 1.2 V, and from 1.65 V up the
       crest at ss and tt is 131 to 149 mV, over the 0.12 V budget.
     - serious
     - Not fixed. At ff_hot and 1.8 V the released hold gives turn-on of
       about 3 ns and the crest stays within budget.
     - Own row crest at ff_hot; the VCC sweep.
   * - D3
     - The control-current budgets are out of reach with this bias (about
       8.7 uA at tt before M2 and the drivers, 19.7 uA at ff_hot and 1.8 V).
     - minor
     - The budgets stand as own rows and are listed as unmet. The
       specification's 20 uA at tt is met.
     - ctrl_current_typical, ctrl_current_own_vcc, active_current.
   * - D4
     - In a latched silence the AC node rests below VCC, and an armed latch
       then draws from VDDC through its reset pfet and keeper (4.8 nA at
       tt and 1.2 V, 3.9 uA at 1.8 V).
     - serious
     - Fixed (design note 25). The keeper's low side holds only while the
       tail is biased, and a pfet gated by H resets the latch once H has
       discharged.
     - idle at every corner; idle_vcc_range and idle_typical_budget at tt.
   * - D5
     - The static trip spreads by 4.7 to 5.0 mV sigma over 30 samples, so
       the latest sample at ss_cold turns off about 4 ns after the nominal
       and the budget's 3.3 ns spread is too small.
     - minor
     - Measured on the extracted core by `make mismatch`: the worst of 30
       samples at ss_cold turns off 6.61 ns late (3.19 %), 3.2 ns after the
       nominal 3.42 ns, within the 5 % limit. The pair is not resized.
     - doc/mismatch.md.

11. Findings on the EN reader read against VCC
==============================================

One fresh reviewer read only the specification and the plan of the EN
reader that compares EN with VCC through two matched pfets on the clamped
rail VM. It built the reader from the plan's table in decks of its own,
with VCC and VDDC as sources and without the rectifier, swept the five
process corners at 0, 27 and 70 C, and stopped at four findings. An
earlier plan for the same fault, an inverter supplied from VM, had its own
fresh review, whose two findings recur here as E1 and E3. That plan was not
built.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - With EN low under the drive that settles 1.8 V at ff, 70 C, VDDC
       stands at 2.03 V, and the feed, the second-stage pull-up, the ENB
       inverter, the NAND pfet and XMEN see 2.03 V against the 1.95 V
       rating.
     - serious
     - Not fixed. The reader adds devices to a stress that the EN-low
       state already puts on the core.
     - crossing_en_fall_1v8 on the pending list.
   * - E2
     - With VDDC within 0.05 to 0.4 V of VCC the mirror carries only
       leakage, and ENR took 0.5 to 1.8 ms to fall after EN returned to
       VCC, so a short EN-low pulse let VCC sag to near the passive
       plateau before the switches ran again.
     - serious
     - Fixed. XMEL, an nfet gated by EN, pulls ENR down beside the mirror
       and is off while EN is low.
     - The EN cycle crossing at tt (datasheet, section 6.3).
   * - E3
     - EN at 0 V reads as enabled while VCC is below 0.08 to 0.21 V (VDDC
       0.8 to 1.2 V) and 0.22 to 0.36 V (VDDC 2.0 V), because a reader
       referred to VCC cannot tell EN low from VCC near 0 V.
     - minor
     - Not fixed. The datasheet states the VCC above which EN low holds
       the rectifier passive. The EN-low plateaus of the coldstart bench
       lie above it.
     - coldstart (passive plateau with EN low) at every corner.
   * - E4
     - At sf, 70 C with VCC at 0 V and VDDC at 0.45 to 0.50 V the
       off-current of XMEJ2 beats the long pull-up XMEJ3, and ENH and ENB
       sit at mid levels.
     - minor
     - Not fixed. It clears once VDDC passes 0.55 V, early in a cold start.
     - coldstart at every corner.
