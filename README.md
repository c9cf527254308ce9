<!--
  ----------------------------------------------------------------------------
  README.md  lapzrect datasheet and usage
  ----------------------------------------------------------------------------
-->

# lapzrect

lapzrect is a full-bridge active rectifier in SKY130 for a millimetre-scale
implant powered through one PZT-5A plate at 4 MHz. It charges a 1 nF MIM store
beside a 20 kOhm load, which stands for the next regulator, at VCC from 1.0 to
1.8 V and 0 to 70 C. Its two common-gate comparators draw their tail bias from
the AC node that each one senses, so they conduct only while the carrier is
present and the rectifier idles in leakage when the source is silent.

Every block is transistors on the kit's nfet_01v8, pfet_01v8, res_high_po and
cap_mim_m3_1. The core (comparators, drivers and the four switches) is drawn
by `layout/lapzrect_core.tcl` and every row of `signoff/lapzrect.toml` runs
on its extracted netlist. The cold-start block and the store stay schematic,
with junction areas and estimated wire loads. The behavioural model is not
built yet.

## 1. Block diagram

```
 PZT (BVD)        +------------------------- lapzrect_core (drawn) ------------------------+
 Vdrv Rm Lm Cm ACP+-SP-> CMP_P (SP against VCC, tail held from SP) -> DRV_P -GP-> HS_P      |
      || C0    ACN+-SN-> CMP_N (SN against VCC, tail held from SN) -> DRV_N -GN-> HS_N      |
                  |   LS pair  MLP (drain ACP, gate ACN)  MLN (drain ACN, gate ACP)          |
                  +-----------------------------------------------------------------------+
 lapzrect         SP, SN tied to ACP, ACN; VHP, VHN to VCC; VDDC and the wells VB to VDDC
 lapzrect_cold    PMOS diodes ACP, ACN to VCC; held rail VDDC from the AC crests, the
                  switch replicas and a leak from VCC, on 10 pF
 load             VCC to lapzrect_store (1 nF MIM) in parallel with 20 kOhm
```

Each comparator compares its sensed node S with VCC in a common-gate pair of
short pfets. The tail current is set by a 300 kOhm res_high_po from a hold
node H on 1.7 pF. H is charged from S only while S stands a pfet threshold
above VCC (the passive crest of a start) or while the switch conducts, and it
decays in about 0.5 us, so an AC node that rests at VCC in silence leaves the
comparator unbiased. The output sink is 1.4 times the reference sink, which
opens the switch while S is still about 8 mV above VCC. The output NAND trips above
half of VDDC, nearer the level that the first stage holds when S equals VCC,
and while the switch is off a fourfold sink holds the first stage low so that
the plate cannot close the switch twice in a half cycle. Each driver is a
three-stage tapered inverter chain.

The comparators and drivers run from VDDC, a rail of the cold-start block.
During a start each AC crest charges VDDC through a pfet gated by VCC, which
holds VDDC near VCC plus one pfet threshold (0.8 to 1 V) while VCC is still
near 0.1 V, so the switches take over from the first microseconds. Under
drive the switch gates also close two replica pfets from each AC node to
VDDC, and in silence a 0.5 MOhm pfet ties VDDC to VCC. VDDC is also the well
of every high-side pfet. EN is read on VDDC by an inverter ratioed about
3000:1, so EN tied to VCC reads high from about 0.4 V.

## 2. Results

The table lists the figures of the rows of the specification and of the
project's own rows, from one run of `signoff run signoff/lapzrect.toml`
(the core's analog configuration is in section 2.2). Rows marked "open"
stand in `signoff/pending` with their reason. The three figures of a row
are given in the order tt, ss_cold, ff_hot.

The core is the extracted netlist in every run. signoff prints "on the
schematic" beside these rows because the cold path and the store have no
layout. The run took 33 minutes of wall time on 8 cores that were shared
with other simulations.

| row | bench, corner | limit | figure (extracted core) | status |
|---|---|---|---|---|
| pce_typical | rectify, tt, VCC 1.2 V | at least 65% | 80.2% | met |
| pce | rectify, tt / ss_cold / ff_hot, VCC 1.2 V | at least 65% | 80.2% / 80.6% / 78.8% | met |
| pce_mismatch | rectify, tt, VCC 1.2 V, worst of 30 samples | at least 60% | 79.7% (sample 21) | met |
| reverse_charge | rectify, ss_cold, VCC 1.0 V | at most 5% | 8.86% | open |
| turnoff_delay | rectify, ss_cold, VCC 1.0 V | at most 10 ns | 11.3 ns | open |
| idle_current | idle, tt, 27 C, worst of three silences | at most 5 nA | 0.10 nA | met |
| active_current | rectify, tt, VCC 1.2 V | at most 20 uA | 10.2 uA | met |
| cold_start | coldstart, drive for 1.2 V, every corner | at most 500 us | 5.0 / 7.7 / 3.6 us (tt / ss_cold / ff_hot) | met |
| model_gap | model, tt | at most 3 pp | no model yet | open |
| pce_stretch | rectify, tt, VCC 1.2 V | at least 80% (stretch) | 80.2% | met |
| model_sweep_pce | model | at least 60% (stretch) | no model yet | open |
| vmax_device (own) | rectify, each corner's own VCC | at most 1.95 V | 1.45 / 1.35 / 1.97 V | open |
| gate_pulses (own) | rectify, each corner's own VCC | exactly 1 | 1 | met |
| pce_own_vcc (own) | rectify, each corner's own VCC | at least 65% | 80.2 / 74.4 / 74.9% | met |
| reverse_charge_own_vcc (own) | rectify, each corner's own VCC | at most 5% | 0.65 / 8.86 / 0.77% | open |
| turnoff_delay_own_vcc (own) | rectify, each corner's own VCC | at most 10 ns | -5.3 / 11.3 / -16.4 ns | open |
| well_forward (own) | rectify, tt and ff_hot | at most 0.6 V | 0.27 / 0.24 V | met |
| well_forward_start (own) | coldstart, tt and ff_hot | at most 0.6 V | 0.69 / 0.60 V | open |
| idle_every_corner (own) | idle, every corner | at most 100 nA | 0.10 / 0.06 / 13.1 nA | met |
| cmp_turnoff_delay (own) | cmp, every corner (schematic cells) | at most 10 ns | -8.4 / 5.2 / -6.4 ns | met |
| cmp_trip_offset (own) | cmp, every corner (schematic cells) | -15 to 15 mV | 8.1 / -9.8 / 3.4 mV | met |

The ss_cold rows are met on the schematic (7.4 ns and 3.6% reverse charge in
`signoff sim signoff/lapzrect.toml rectify --corner ss_cold --schematic`) and
missed on the extracted core. The planted fault of this configuration (the
comparator's sinks swapped) is caught by cmp_turnoff_delay.

### 2.1 Figures at tt

The rectify bench prints the following figures at tt with VCC settled at
1.2 V, from the same run (extracted core).

| figure | value |
|---|---|
| pce_pct | 80.2% |
| pin_uw, pout_uw | 90.0 uW, 72.2 uW |
| drive_v (amplitude of the BVD source) | 1.441 V |
| reverse_charge_pct | 0.65% |
| hs_share_pct | 106% |
| turnoff_delay_ns | -5.3 ns |
| turnon_delay_ns | 10.1 ns |
| ctrl_current_ua | 10.2 uA |
| vmax_device_v | 1.45 V |
| well_forward_v | 0.27 V |

The cold-start bench at the drive that settles 1.2 V gives net forward
charge from the first period (takeover_vcc_v below 1 mV at every corner,
because the switch gates rest near 0 V with VDDC), and passive plateaus with
EN low of 0.45 V (tt), 0.38 V (ss_cold) and 0.56 V (ff_hot), from the same
run. The idle bench reads the same current from the stopped burst and from
both latched states at every corner (0.10 nA at tt, 13.1 nA at ff_hot).

The figure shows two carrier periods of the final transient of the same run
(`doc/rectify_tt.png`, written by `doc/plot_rectify.py` from the rectify
record). Each switch conducts for about 25 ns after a turn-on spike of
2.8 mA and opens about 5 ns before its current reverses.

![Two carrier periods at tt](doc/rectify_tt.png)

### 2.2 Drawn core

The core measures 75.8 x 96.7 um (7330 um2) and carries 686 fF of extracted
wiring capacitance. `signoff run signoff/lapzrect_core.toml` runs the kit's
KLayout deck and Magic's full rules (no violation), LVS (62 devices and 13
ports match) and a capacitance-only extraction, and it judges the reverse
charge at ss_cold on the extracted core. In `signoff run signoff/lapzrect_core.toml` DRC, LVS, extraction and the
planted layout fault (a missing via to the low-side gates, caught by LVS)
pass, and the reverse charge at ss_cold reads 8.86%, the figure of the
rectify row above, so the row stands in `signoff/pending`.

![The drawn core](doc/layout.png)

The first-stage output of each comparator is a high-impedance node driven by
about 1 uA, so its wiring sets the turn-off delay. The first drawing gave it
21.4 fF and opened the switch 26 ns later than the schematic at tt. The
drawing now keeps it at 6.1 fF, but the extracted core still opens the
switch about 4 ns later than the schematic at ss_cold, which is why the
ss_cold rows are met on the schematic and missed on the extracted core
(design notes 8 and 14).

## 3. Ports

The table lists the cells and their ports in order.

| cell | ports | content |
|---|---|---|
| `lapzrect_lsw` | ACP ACN VSS | cross-coupled nfet pair, 60 um each |
| `lapzrect_hsw` | AC VH G VB | one pfet switch, 160 um at L 0.18 um, placed twice |
| `lapzrect_cmp` | S VCC VDDC EN OUT VSS | common-gate comparator, tail held from S |
| `lapzrect_drv` | IN OUT VDDC VSS | three-stage tapered inverter chain |
| `lapzrect_cold` | ACP ACN VCC VDDC GP GN VSS | PMOS diodes and the held rail VDDC |
| `lapzrect_core` | ACP ACN SP SN VCC VHP VHN VDDC VB EN GP GN VSS | comparators, drivers and switches (drawn) |
| `lapzrect` | ACP ACN VCC VSS EN | top level, core and cold path |
| `lapzrect_store` | VCC VSS | 1 nF of cap_mim_m3_1, 556 units of 30 x 30 um |

EN is active high and is tied to VCC for autonomous start. With EN low the
comparator bias is cut and each switch gate is held at VDDC, so the
rectifier runs passive.

## 4. Source model

`bench/pzt_bvd.spice` is a Butterworth-Van Dyke model of a 1 x 1 mm PZT-5A
plate, 0.47 mm thick, with series resonance at 4.0 MHz. The table gives its
derived values.

| element | value | source |
|---|---|---|
| C0 | 15.64 pF | clamped permittivity of 830 e0 over 1 mm2 and 0.47 mm |
| Cm | 4.018 pF | C0 ((fp/fs)^2 - 1), with fp = 4.485 MHz from kt = 0.49 |
| Lm | 0.3941 mH | 1 / ((2 pi fs)^2 Cm) |
| Rm | 456.6 Ohm | 2 pi fs Lm / Qm, Qm = 21.7 |

Qm combines the material's mechanical Q of 75 with radiation from one face
into tissue (1.5 MRayl), pi Zp / (2 Zt) = 30.5, where Zp = 29.1 MRayl follows
from a density of 7750 kg/m3 and a thickness-mode velocity of 2 fs t =
3760 m/s. The other face is in air.

## 5. Benches

The table lists the benches and the rows they serve.

| bench | kind | rows |
|---|---|---|
| `bench/rectify` | command | pce_typical, pce, pce_mismatch, reverse_charge, turnoff_delay, active_current, pce_stretch, and the own rows at each corner's own VCC |
| `bench/idle` | command | idle_current, idle_every_corner |
| `bench/coldstart` | command | cold_start, well_forward_start |
| `bench/cmp.sp` | deck | cmp_turnoff_delay, cmp_trip_offset |

`bench/rectify` searches the drive amplitude by secant steps until VCC settles
at the corner's target: mean VCC within 0.5% and store power within 1% of the
load's over the last 20 periods. The first amplitude comes from a trapezoid
model of the clamped terminal, every transient starts with VCC at its target,
and a transient whose gates stop or whose VCC collapses below 70% of the
target is kept out of the secant. Each transient after the first starts the
plate with the drive phase, motional current and Cm voltage, and every inner
node of the rectifier, where the last active transient crossed zero, so the
comparators hold their bias from the first period. The search stops after six
transients.

`bench/coldstart` finds the same drive, starts from rest with EN tied to VCC
and stops when VCC reaches 1.0 V. It prints t_1v0_us, takeover_vcc_v (the
mean VCC of the first period in which the switches pass net forward charge)
and passive_plateau_v (VCC with EN low at the same drive). `bench/idle`
rings the plate down from full drive and then holds three copies of the
rectifier in silence for 60 s, from the rung-down state and from both latched
states of the low-side pair, and prints the worst mean current from VCC.
`bench/cmp.sp` drives one comparator, loaded by its driver and switch, through
100 Ohm at the corner's VCC and at a plateau point (VCC 0.5 V, VDDC 0.95 V);
it simulates the schematic cells of `ip/`, not the extracted core.

The figures are computed in `meas/` from waveforms written by ngspice. The
reverse charge averages adjacent samples before it splits the switch current,
which cancels the step-to-step alternation of the damped trapezoidal rule;
design note 12 gives its convergence. One extracted rectify transient of 72 periods takes about 1 to 2 minutes
of CPU at tt. `make check` runs both configurations one after the other.
A run of `.ci/run` on a clean clone took 36 minutes (2145 s) on 8 cores,
over the 30 minutes that CI aims at, and the 30 mismatch searches take most
of it.

## 6. Usage

The project needs ngspice 45, Magic, Netgen and KLayout, the SKY130 kit under
`$PDK_ROOT`, Python 3 with numpy and pytest (matplotlib only for the plots),
and `signoff`, the sign-off command that judges every row. Only a run of
`signoff` whose last line is SIGNOFF PASS is signed off.

```
make sim        # rectify at tt, every figure
make layout     # the drawn core, GDS in build/layout
make check      # measurement tests, the layout, then signoff run on each configuration
make crossings  # the crossings of doc/crossings.md, outside CI
```

`make check` is the test command that `.ci/run` calls. It prints
`signoff/pending`, the list of rows, cells and faults not met or not built.

## 7. Not yet run

The following are not built or not met, and each stands in `signoff/pending`:

- the behavioural model, its figures (model_gap, model_sweep_pce) and the
  planted fault that moves a model figure;
- the restart of the comparator bias after a silence with the store charged
  (finding N1 of `doc/design_review.rst`), recorded in `doc/crossings.md`;
- reverse_charge and turnoff_delay at ss_cold on the extracted core, with
  five recorded attempts (design notes 8 and 14), and the project's own
  rows with the same figures;
- vmax_device at ff_hot with VCC at 1.8 V (1.971 V) and well_forward_start
  at tt (0.69 V), on the extracted core;
- the crossings that miss (`doc/crossings.md`): EN falling at the drive that
  settles 1.8 V (2.37 V across the core), mismatch at ss_cold and the well
  bias of the cold start at ss_hot and ff_cold.
