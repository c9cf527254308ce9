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
     - rectify prints vmax_device_v at every point it runs.
     - Not yet. The own rows at each corner's own VCC and the EN-low
       crossing at the 1.8 V drive are still to be added.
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
