<!--
  ----------------------------------------------------------------------------
  datasheet.md  Datasheet of the lapzrect active rectifier
  ----------------------------------------------------------------------------
-->

# lapzrect datasheet

## 1. Design and block diagram

lapzrect is a full-bridge active rectifier in SKY130 for a millimetre-scale
implant powered through one PZT-5A plate at 4 MHz. It charges a 1 nF MIM
store beside a 20 kOhm load. Two cross-coupled nfets form the low side, and
each high-side pfet switch is closed by its own comparator and driver. Every
block is transistors on the kit's nfet_01v8, pfet_01v8, res_high_po and
cap_mim_m3_1. The core (comparators, drivers and the four switches) is drawn,
and the rectifier benches of the sign-off runs use its extracted netlist. The
cold-start block and the store stay schematic, with junction areas and
estimated wire loads.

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
above VCC (the passive crest of a start) or while the switch conducts, and
it decays in about 0.5 us. An AC node that rests at VCC in silence therefore
leaves its comparator unbiased, and the comparators conduct only while the
carrier is present. The output sink is 1.4 times the reference sink, which
opens the switch while S is still about 8 mV above VCC. A second sink of
0.6 times raises this lead to 2x while the comparator's own overdrive is
small: an inverter on the reference node A (VCC minus the pair's Vsg)
switches it in when A is low against VDDC, which happens at slow, cold
corners near VCC 1.0 V, where the comparator is slowest. The output NAND
trips above half of VDDC, nearer the level that the first stage holds when S
equals VCC. After each opening a fourfold sink holds the first stage low so
that the plate cannot close the switch twice in a half cycle. A latch arms
that hold while the switch conducts and releases it once S has fallen a
threshold below VDDC, so the next rise of S meets the comparator's own
threshold. Each driver is a three-stage tapered inverter chain.

The comparators and drivers run from VDDC, a rail of the cold-start block.
Each AC crest charges VDDC through a 64 um pfet gated by VCC in series with
one gated by the opposite AC node. The second pfet is off while the opposite
node is high, so VDDC is not drained back into its own AC node and holds
near the crest while VCC is low, from rest and on the passive plateau. The
switches therefore take over from the plateau however the drive arrives.
Under drive the crest stands less than a threshold over VCC and this path
is off, while the switch gates close two replica pfets from each AC node to
VDDC. In silence a 0.5 MOhm pfet ties VDDC to VCC. VDDC is also the well
of every high-side pfet. EN is read against VCC, not against VDDC, because
with EN low VDDC charges to near the crest, up to 0.9 V above VCC. Two
matched pfets on a rail VM, one gated by EN and one by VCC, are compared by
a 1:10 mirror, and an nfet gated by EN speeds the return to enabled. VM is
fed from VDDC by a long pfet gated by EN and held above VCC by a pfet
diode.

## 2. Pins

The top level `lapzrect` has the following pins.

| pin | type | function |
|---|---|---|
| ACP, ACN | analog | plate terminals |
| VCC | supply out | rectified output, to the store and the load |
| VSS | ground | ground |
| EN | input | enable, active high, read against VCC |

EN is tied to VCC for autonomous start. With EN low the comparator bias is
cut and each switch gate is held at VDDC, so the rectifier runs passive
through the cold-path diodes. EN tied to VCC reads high at every VCC from 0
to VDDC and every VDDC from 0.6 to 2.0 V. EN at 0 V reads low once VCC
exceeds 0.08 to 0.21 V with VDDC at 0.8 to 1.2 V, and 0.22 to 0.36 V with
VDDC at 2.0 V. Below that VCC the comparators stay enabled with EN low.
These figures come from DC sweeps of the EN reader alone over the five
process corners at 0, 27 and 70 C (finding E3 of the design review,
schematic). Every EN-low plateau of the coldstart bench lies above that
VCC (section 6.1).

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

## 3. Operating conditions

The rectifier is specified over the following conditions.

| quantity | value |
|---|---|
| VCC | 1.0 to 1.8 V |
| temperature | 0 to 70 C |
| carrier | 4 MHz, the plate's series resonance |
| source | one PZT-5A plate (section 5) |
| load | 1 nF store (`lapzrect_store`) beside 20 kOhm |
| comparator offsets | untrimmed |

The 20 kOhm load stands for the next regulator. No source holds VCC. The
drive amplitude is searched at each corner until VCC settles at the
corner's value, and it is never above the amplitude that settles 1.8 V.
Mismatch is judged on 30 samples, with no trim.

The sign-off corners pair a process with one end of the temperature range
and one VCC, as the table gives.

| corner | process | temperature | VCC | res, cap |
|---|---|---|---|---|
| tt | tt | 27 C | 1.2 V | typical |
| ss_cold | ss | 0 C | 1.0 V | high |
| ff_hot | ff | 70 C | 1.8 V | low |

Rows marked "VCC 1.2 V" settle VCC at 1.2 V at every corner, and rows marked
"own VCC" settle it at the corner's value.

## 4. Electrical characteristics

Every figure on this page names the run that made it. The table lists those
runs.

| run | command | view |
|---|---|---|
| S1 | `signoff run signoff/lapzrect.toml` by `make check` on commit 02213f4, in the work tree on 8 cores | core extracted, cold path and store schematic |
| S2 | `signoff run signoff/lapzrect_core.toml` beside S1 | layout checks, core extracted |
| C1 | `signoff sim signoff/lapzrect.toml coldstart --corner C --samples 0 --out build/cs_C` with C = tt, ss_cold, ff_hot, with the coldstart bench of the present commit | core extracted |
| D1 to D3 | `signoff sim signoff/lapzrect.toml drive_change --corner C --samples 0 --at vdd=... --out build/dcs_C`, VCC 1.4, 1.6 and 1.8 V at tt and ss_cold and 1.0 to 1.8 V at ff_hot, commit 02213f4 | core extracted |
| X2 | `signoff sim signoff/lapzrect.toml drive_change --corner ss_cold --samples 3 --at vdd=1.0 -j 3 --out build/dcm_ss`, commit 02213f4 | core extracted |
| K1 | `signoff sim bench/crossings.toml restart_charged --corner ss_cold --schematic --samples 0 --out build/w_r31`, commit 02213f4 | schematic |
| W1 to W3 | `signoff sim signoff/lapzrect.toml rectify --corner C --samples 0 --at vdd=1.0,...,1.8 -j 2 --out build/sweep/C` with C = tt, ss_cold, ff_hot (`make sweep`), commit 5e3fa83 | core extracted |
| X1 | `signoff sim signoff/lapzrect.toml rectify --corner ss_cold --samples 30 --at vdd=1.0 -j 4 --out build/mismatch` (`make mismatch` runs it with `-j 2`), commit 5e3fa83 | core extracted |
| M1 | `signoff sim signoff/lapzrect.toml model --corner tt --samples 0 --out build/try_model`, commit 43b8f0e | model, block benches and transistor search on the earlier extracted core |
| M2 | `signoff sim signoff/lapzrect.toml model --corner ss_cold --samples 0 --out build/try_model_ss`, commit 43b8f0e | model, block benches on the earlier extracted core |
| M3 | `signoff sim signoff/lapzrect.toml model --corner ff_hot --samples 0 --out build/try_model_ff`, commit 43b8f0e | model, block benches on the earlier extracted core |
| A1 | `signoff sim signoff/lapzrect.toml rectify --corner tt --samples 0 --at vdd=1.0,1.8 --out build/try_at`, commit 43b8f0e | earlier core, extracted |
| V1 | `signoff sim signoff/lapzrect.toml B --corner C --samples 0 --out build/...` on commit 2031a7d: rectify at tt and ss_cold, coldstart at tt, ss_cold and ff_hot, idle and cmp at tt, drive_change at ss_cold with `--at vdd=1.0` | core extracted (cmp: schematic cells) |
| E1 | `signoff sim signoff/lapzrect.toml enable_hold --corner C --samples 0 --at vdd=1.0,1.2 -j 2 --out build/e1_C` with C = tt, ss_cold, ff_hot, commit 2031a7d | core extracted |
| E2 | `signoff sim signoff/lapzrect.toml enable_hold --corner ss_cold --samples 0 --at vdd=1.4,1.6,1.8 -j 3 --out build/e2_ss_cold`, commit 2031a7d | core extracted |
| E3 | `signoff sim signoff/lapzrect.toml enable_hold --corner ss_cold --samples 3 --at vdd=1.0,1.8 -j 3 --out build/e3_ss_cold`, commit 2031a7d | core extracted |
| E4 | `signoff sim bench/crossings.toml enable_cycle --corner tt --schematic --samples 0 --out build/w_ec`, commit 2031a7d | schematic |
| R2 | `.ci/run` on a clean clone of commit 5a4274c with an empty HOME, its `signoff run signoff/lapzrect.toml` (failed: idle_every_corner at ff_hot and the planted cold-path fault, section 9.6) | core extracted |
| R1 | the earlier `.ci/run` on a clean clone of commit 43b8f0e, its `signoff run signoff/lapzrect.toml` | earlier core, extracted |

S1 and S2 are the whole of `make check`'s sign-off on the commit that
widened the crest pfets of the held rail. In S1 the coldstart bench's
passive-plateau search failed to settle at ss_cold, because it did not
carry VDDC from one transient to the next, so the cold-start figures come
from C1 with the bench that does. W1 to W3 and X1 ran on commit 5e3fa83,
before that change. M1 to M3 ran on the earlier comparator (commit 43b8f0e)
and give the model's detailed tables of section 9; S1 gives the model's rows
on the present core.

The comparator's EN reader was revised after S1 (commit 2031a7d), and V1
and E1 to E4 ran on the revised core. On it, PCE at tt is 80.4%, the
control current at tt is 10.6 uA, reverse charge and turn-off delay at
ss_cold with VCC at 1.0 V are 1.16% and 3.56 ns, the idle current at tt is
0.15 nA (0.12 and 0.30 nA at VCC 1.0 and 1.8 V), the comparator bench reads
the same figures as in S1, and the dip at ss_cold with VCC at 1.0 V ends at
89.3% (V1). The other rows of the table keep the figures of S1.

The core is the extracted netlist in S1 and in every run after it. The
sign-off tool still labels the transistor rows "on the schematic", because
the cold path and the store have no layout. The cmp rows simulate the
schematic cells of `ip/`, not the extracted core.

The table gives each row of the specification and of the project's own rows
(marked own), with the typical figure at tt and the worst figure over the
corners at which the row is judged. Rows marked open stand in
`signoff/pending` with their reason (section 11).

| row | conditions | tt | worst (corner) | view | limit (source) | status | run |
|---|---|---|---|---|---|---|---|
| pce_typical | rectify, VCC 1.2 V | 80.4% | tt only | core extracted | at least 65% (specification) | met | S1 |
| pce | rectify, VCC 1.2 V, every corner | 80.4% | 78.8% (ff_hot) | core extracted | at least 65% (specification) | met | S1 |
| pce_mismatch | rectify, VCC 1.2 V, worst of 30 samples | 80.2% (sample 20) | tt only | core extracted | at least 60% (specification) | met | S1 |
| pce_stretch | rectify, VCC 1.2 V | 80.4% | tt only | core extracted | at least 80% (specification, stretch) | met | S1 |
| reverse_charge | rectify, VCC 1.0 V | not judged | 1.15% (ss_cold) | core extracted | at most 5% (specification) | met | S1, S2 |
| turnoff_delay | rectify, VCC 1.0 V | not judged | 3.56 ns (ss_cold) | core extracted | at most 10 ns (specification) | met | S1 |
| idle_current | idle, worst of three silences | 0.13 nA | tt only | core extracted | at most 5 nA (specification) | met | S1 |
| active_current | rectify, VCC 1.2 V | 10.6 uA | tt only | core extracted | at most 20 uA (specification) | met | S1 |
| cold_start | coldstart, drive that settles 1.2 V | 4.7 us | 6.9 us (ss_cold) | core extracted | at most 500 us (specification) | met | V1 |
| model_gap | model against rectify, VCC 1.2 V | 0.08 pp | tt only | model | at most 3 pp (specification) | met | S1 |
| model_sweep_pce | model, VCC 1.0 to 1.8 V | 74.4% | 74.4% (tt) | model | at least 60% (specification, stretch) | met | S1 |
| model_cold_start (own) | model, drive that settles 1.2 V | 5.92 us | 10.3 us (ss_cold) | model | at most 500 us (own) | met | S1 |
| vmax_device (own) | rectify, own VCC | 1.43 V | 1.91 V (ff_hot) | core extracted | at most 1.95 V (own, device rating) | met | S1 |
| gate_pulses (own) | rectify, own VCC | 1 | 1 | core extracted | exactly 1 (own) | met | S1 |
| pce_own_vcc (own) | rectify, own VCC | 80.4% | 74.7% (ff_hot) | core extracted | at least 65% (own) | met | S1 |
| reverse_charge_own_vcc (own) | rectify, own VCC | 0.69% | 1.15% (ss_cold) | core extracted | at most 5% (own) | met | S1 |
| turnoff_delay_own_vcc (own) | rectify, own VCC | -8.5 ns | 3.6 ns (ss_cold) | core extracted | at most 10 ns (own) | met | S1 |
| well_forward (own) | rectify, own VCC, tt and ff_hot | 0.24 V | 0.24 V (tt) | core extracted | at most 0.6 V (own) | met | S1 |
| well_forward_start (own) | coldstart, tt and ff_hot | 0.61 V | 0.61 V (tt) | core extracted | at most 0.6 V (own) | open | V1 |
| idle_every_corner (own) | idle, every corner | 0.15 nA | 56.6 uA (ff_hot) | core extracted | at most 100 nA (own) | open | R2 |
| idle_vcc_range (own) | idle, tt, VCC 1.0 and 1.8 V | 0.52 and 0.27 nA | tt only | core extracted | at most 5 nA (own) | met | S1 |
| idle_typical_budget (own) | idle, tt, VCC 1.2 V | 0.13 nA | tt only | core extracted | at most 2.5 nA (own) | met | S1 |
| crest (own) | rectify, ff_hot, VCC 1.8 V | not judged | 0.117 V (ff_hot) | core extracted | at most 0.12 V (own) | met | S1 |
| ctrl_current_typical (own) | rectify, tt, VCC 1.2 V | 10.6 uA | tt only | core extracted | at most 8 uA (own) | open | S1 |
| ctrl_current_own_vcc (own) | rectify, own VCC, ss_cold and ff_hot | not judged | 28.4 uA (ff_hot) | core extracted | at most 15 uA (own) | open | S1 |
| ramp_recovery (own) | drive_change, drive that settles 1.0 V ramped from rest over 60 us, VCC 60 us later over its settled value | 100.0% | 100.0% (ss_cold) | core extracted | at least 95% (own) | met | S1 |
| dip_recovery (own) | drive_change, drive 15% low for 8 us, VCC 30 us later over its settled value, VCC 1.0 and 1.2 V | 100.0% | 89.0% (ss_cold, 1.0 V) | core extracted | at least 95% (own) | open | S1 |
| enable_hold_recovery (own) | enable_hold, EN low from rest for 35 us then tied to VCC, VCC at the end over its settled value, VCC 1.0 and 1.2 V | 100.0% | 100.0% (every corner) | core extracted | at least 95% (own) | met | E1 |
| cmp_turnoff_delay (own) | cmp, own VCC | -8.4 ns | -3.8 ns (ss_cold) | schematic cells | at most 10 ns (own) | met | S1 |
| cmp_trip_offset (own) | cmp, own VCC | 8.1 mV | 8.1 mV (tt) | schematic cells | -15 to 15 mV (own) | met | S1 |

A negative turn-off delay means that the switch opens before S falls through
VCC. The device rating of vmax_device is that of the 01v8 devices. The
own-VCC rows carry the specification's limits to every corner.

The ss_cold rows are met on the extracted core with the margin that the
design budget sets (at most 5.4 ns and 2% nominal). The turn-off lead rises to 2x
where the comparator's overdrive is small, and the hold after each opening
is released once S has fallen (design notes 20 to 25). The control current
follows VCC and misses its own budgets at tt and at ff_hot.

### 4.1 Figures at tt

The rectify bench prints the following figures at tt with VCC settled at
1.2 V, in S1 on the extracted core.

| figure | value |
|---|---|
| PCE (pce_pct) | 80.4% |
| input and output power (pin_uw, pout_uw) | 90.4 uW, 72.7 uW |
| drive amplitude of the BVD source (drive_v) | 1.445 V |
| reverse charge (reverse_charge_pct) | 0.69% |
| high-side forward charge over the charge delivered (hs_share_pct) | 106% |
| turn-off delay (turnoff_delay_ns) | -8.5 ns |
| turn-on delay (turnon_delay_ns) | 8.9 ns |
| control current (ctrl_current_ua) | 10.6 uA |
| loss in the control ports, the high-side switches and the rest (loss_ctrl_uw, loss_hs_uw, loss_rest_uw) | 13.0, 2.8 and 1.9 uW |
| highest AC node over VCC (crest_v) | 0.224 V |
| highest voltage across a core device (vmax_device_v) | 1.43 V |
| forward bias of a p+ node over its well (well_forward_v) | 0.24 V |

The figure shows two carrier periods of the final rectify transient of S1 at
tt, drawn by `doc/plot_rectify.py` from that run's rectify record. Each
switch conducts for about 25 ns after a turn-on spike of about 2.3 mA and opens
about 9 ns before its current reverses.

![Two carrier periods at tt, S1, extracted core](rectify_tt.png)

The next figure shows the turn-off delay and reverse charge of each corner
at its own VCC. `make corners` draws it with `doc/plot_corners.py` from
`build/signoff/lapzrect/spec/values.csv`, the values of the last full run of
`signoff run signoff/lapzrect.toml` in the checkout (S1 for this page,
extracted core).

![Turn-off delay and reverse charge per corner, S1, extracted core](corners.png)

## 5. Source model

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

The subcircuit can start with a given drive phase, motional current and Cm
voltage, so that a transient starts where the last one crossed zero. A
decaying kick in phase with the drive lifts the first crests of a transient
that starts with cold comparators (design note 15). The drive's envelope can
also rise linearly from a given time over a given length, which the ramp
case of section 6.4 uses, and it is flat by default.

## 6. Start-up, idle and silence

### 6.1 Cold start

The coldstart bench finds the drive that settles 1.2 V, starts from rest
with EN tied to VCC and stops when VCC reaches 1.0 V. The table gives its
figures at each corner, with the model's time beside them.

| corner | time to 1.0 V, V1 | time to 1.0 V, model, S1 | passive plateau, EN low, V1 | well forward bias, V1 |
|---|---|---|---|---|
| tt | 4.7 us | 5.92 us | 0.41 V | 0.61 V |
| ss_cold | 6.9 us | 10.3 us | 0.33 V | 0.66 V, printed, not judged |
| ff_hot | 3.4 us | 4.04 us | 0.51 V | 0.52 V |

The switches pass net forward charge from the first carrier period at every
corner (takeover_vcc_v below 1 mV), because the switch gates rest near 0 V
with VDDC and the control works from a VCC of about 0.1 V. The passive
plateau is VCC with EN low at the same drive, where the rectifier runs
passive. In the first microsecond the AC crest rises faster than the
held rail VDDC, which lifts a p+ node over its well by more than the own
bound at tt. This is open as well_forward_start and has not yet been
attempted.

### 6.2 Idle

The idle bench rings the plate down from full drive and then holds three
copies of the rectifier in silence for 60 s, from the rung-down state and
from both latched states of the low-side pair. It takes the worst mean
current from VCC, with the load and store excluded. S1 gives 0.13 nA at tt
(0.52 and 0.27 nA with VCC at 1.0 and 1.8 V), 0.07 nA at ss_cold and
18.8 nA at ff_hot. The rung-down state and both latched states read the
same current at every corner. The hold latch of each comparator is reset
while its held node is discharged, so it draws nothing in silence (design
note 25).

On the revised EN reader the clean-clone CI run of commit 5a4274c read
56.6 uA at ff_hot in both latched copies. Their operating point starts with
VDDC 0.4 V below VCC, the held node H charges from the latched AC node
through the pass pfet XMHS, and the first stage rests at a mid level for the
whole 60 s. The same deck started with VDDC at VCC settles at 22.3 nA
(extracted core, ngspice with the sign-off's start-up file). The silent
core therefore has a second state in which VDDC stays below VCC, and
idle_every_corner stands open in `signoff/pending`.

### 6.3 EN cycle and silence

With EN held low for 10 us from the settled state at tt and then raised,
VCC falls to 0.741 V and recovers to 99% of its settled value in 4.0 us.
The gates pulse again in the first carrier period after EN rises. This is
crossing 5 of `doc/crossings.md`, run again on the revised EN reader (E4,
schematic).

The enable_hold bench starts the plate, the store and every node at rest
under the drive that settles VCC at the row's value, with EN held low
through 1 kOhm for 35 us. VCC then rests on its EN-low plateau, where VDDC
stands near the crest. EN is then tied to VCC with a 10 ns edge, and the
record runs until 80 periods after VCC is back within 1% of its settled
value, or for 100 us. The row enable_hold_recovery takes the mean VCC of the
last 20 periods over the settled value. The table gives the figures of E1.

| corner, VCC | drive | back within 1% after EN rises | VCC at the end | device voltage |
|---|---|---|---|---|
| ss_cold, 1.0 V | 1.248 V | 32.25 us | 100.0% | 1.384 V |
| ss_cold, 1.2 V | 1.437 V | 17.0 us | 100.0% | 1.629 V |
| tt, 1.0 V | 1.228 V | 16.5 us | 100.0% | 1.500 V |
| tt, 1.2 V | 1.445 V | 7.5 us | 100.0% | 1.806 V |
| ff_hot, 1.0 V | 1.202 V | 7.75 us | 100.0% | 1.566 V |
| ff_hot, 1.2 V | 1.454 V | 3.75 us | 100.0% | 1.872 V |

EN is read against VCC (section 2), so EN tied to VCC reads high on the
plateau however far VDDC stands above it.

At ss_cold the case was run across the rest of the VCC range (E2) and with
three mismatch samples at each end of it (E3). VCC is back at 100.0% of its
settled value at 1.4, 1.6 and 1.8 V, within 5.75 us of EN rising, and in
every sample, within 34.25 us at 1.0 V and 3.75 us at 1.8 V. With EN held
low under the drives that settle 1.6 and 1.8 V, VDDC follows the crest and
a core device sees 2.07 and 2.21 V (up to 2.22 V over the samples), over
its 1.95 V rating, as in crossing_en_fall_1v8 on the pending list. At 1.6
and 1.8 V the gates close twice in a half cycle, as in the VCC sweep.

The comparator bias restarts only once the AC crest exceeds VCC by a pfet
threshold. After a silence with the store charged, the open-circuit crest is
about 1.15 times VCC, so VCC must decay before the gates pulse again
(finding N1 of `doc/design_review.rst`). In 10 us of silence at ss_cold,
with the plate's motional state left as it is, VCC falls to 0.632 V, and the
rectifier recovers in 11.25 us after the drive returns. This is crossing 6,
on the schematic, in `signoff sim bench/crossings.toml silence --corner
ss_cold --schematic --samples 0 -j 2 --out build/crossings/silence`. A
shorter silence was run later with the revised comparator: silences of 1,
3 and 10 us recover in 1.25, 4.0 and 12.0 us at ss_cold and in 1.25, 2.75
and 6.75 us at tt (section 12 of `doc/crossings.md`, schematic). A start
with the store charged and the plate at rest at ss_cold, which stayed near
0.26 V before the crest pfets of the held rail were widened, now falls to
0.364 V and is back at 99% of its settled value in 41 us (K1, schematic).

### 6.4 Drive ramp and dip

The drive_change bench finds the drive that settles VCC at the row's value
and runs two cases with it. In the ramp the drive rises linearly from 0 over
60 us with the plate, the store and every node at rest, and VCC is read
60 us after the ramp ends. In the dip the settled drive is lowered by 15%
on a zero of the drive, restored 8 us later, and VCC is read 30 us after
that. Each case stops 80 periods after VCC is back within 1% of its settled
value. The figure of each row is the mean VCC of the last 20 periods over
the settled value, which must be at least 95%. The table gives the figures
of S1, where "back within 1%" counts from the end of the ramp or the dip.

| corner, VCC | drive | ramp: VCC at the end | ramp: back within 1% | dip: lowest VCC | dip: VCC at the end | dip: back within 1% |
|---|---|---|---|---|---|---|
| ss_cold, 1.0 V | 1.248 V | 100.0% | 21 us | 0.427 V | 89.0% | not within 30 us |
| ss_cold, 1.2 V | 1.437 V | 100.0% | 7.75 us | 0.783 V | 100.0% | 12.75 us |
| tt, 1.0 V | 1.228 V | 100.0% | 5.25 us | 0.629 V | 100.0% | 9.25 us |
| tt, 1.2 V | 1.445 V | 100.0% | 1.75 us | 0.996 V | 100.0% | 4.0 us |

Every ramp and every dip passes through the passive plateau, where VCC is
below a pfet threshold and the comparators trip only near the crest. The
held rail VDDC stays near the crest there, so the gates close while the AC
node is still above VCC and the switches take over. At ss_cold with VCC
settled at 1.0 V the dip takes longer than the row allows. The lowered drive
leaves the crest below VCC, the comparators lose their bias, and the crest
pfets recharge VDDC only once VCC has fallen to about 0.45 V, a threshold
below the crest. VCC is then back at 89.0% of its settled value 30 us after
the drive returns, still climbing, and a dip of this kind leaves VCC below
the specified range for longer than 30 us. dip_recovery stands open in
`signoff/pending`.

The same bench was run across the rest of the VCC range (D1 to D3). The
table gives VCC at the end of each case over its settled value and the
highest voltage across a core device over both records.

| corner, VCC | drive | ramp: VCC at the end | dip: lowest VCC | dip: VCC at the end | device voltage |
|---|---|---|---|---|---|
| tt, 1.4 V | 1.728 V | 99.5% | 1.221 V | 100.0% | 1.625 V |
| tt, 1.6 V | 1.922 V | 100.0% | 1.344 V | 100.0% | 1.789 V |
| tt, 1.8 V | 2.160 V | 100.0% | 1.498 V | 100.0% | 1.978 V |
| ss_cold, 1.4 V | 1.703 V | 100.0% | 1.204 V | 100.0% | 1.631 V |
| ss_cold, 1.6 V | 1.939 V | 100.0% | 1.370 V | 100.0% | 1.813 V |
| ss_cold, 1.8 V | 2.158 V | 100.0% | 1.506 V | 100.0% | 1.991 V |
| ff_hot, 1.0 V | 1.201 V | 100.0% | 0.779 V | 100.0% | 1.237 V |
| ff_hot, 1.2 V | 1.453 V | 100.0% | 1.021 V | 100.0% | 1.404 V |
| ff_hot, 1.4 V | 1.712 V | 100.0% | 1.203 V | 100.0% | 1.575 V |
| ff_hot, 1.6 V | 1.947 V | 100.0% | 1.355 V | 100.0% | 1.765 V |
| ff_hot, 1.8 V | 2.169 V | 100.0% | 1.502 V | 100.0% | 1.948 V |

Every case recovers within 4 us of the end of the ramp or the dip. At
1.8 V on tt and ss_cold a core device sees 1.98 and 1.99 V, over its
1.95 V rating, as in the VCC sweep of the settled state (sweep_tt and
sweep_ss_cold in `signoff/pending`). Three mismatch samples at ss_cold with
VCC at 1.0 V (X2) gave two results, a ramp back at 100.0% and a dip at
90.8% and 90.7%, and the drive search of the third did not settle in six
transients because its first transient fell to the passive branch.

## 7. Crossings

The signal-biased comparators, the held rail and the passive path depend on
process, temperature, VCC and the passives in different ways, so a block can
fail between the sign-off corners while every corner passes. `doc/crossings.md`
moves one axis of a sign-off corner at a time, or changes the mode under
drive, and gives every figure with its run. Its sections 3 to 8 are on the
schematic and are repeated by `make crossings`, outside CI. Its section 9 is
on the extracted core. Sections 3 to 9 ran with the earlier comparator,
whose hold lasted the whole off time, and section 12 with the revised one.
The VCC sweep and the mismatch run of the revised comparator are records of
their own (`doc/sweep.md`, `doc/mismatch.md`). The table summarises the
results.

| crossing | view | result |
|---|---|---|
| ss at 70 C, VCC 1.0 V | schematic, earlier comparator | every specification row met, well forward bias 0.654 V in the cold start (own bound missed); with the shipped comparator, reverse charge there exceeds 5% (the specification binds it at 0 C only) |
| ff at 0 C, VCC 1.0 V | schematic | every specification row met, well forward bias 0.698 V in the cold start (own bound missed) |
| ff at 70 C, VCC 1.8 V, passives high | schematic | every specification row met, device voltage 1.939 V |
| ss at 0 C, VCC 1.0 V, passives low | schematic | every specification row met, comparator trip 5.9 mV below VCC |
| EN falling at the drive that settles 1.8 V, ff_hot | schematic | 2.37 V across the core after EN falls and 2.03 V in the EN-low state (rating missed) |
| EN low for 10 us, then high, tt | schematic | recovery in 4.25 us |
| silence for 10 us, then restart, ss_cold | schematic | recovery in 11.25 us from 0.63 V |
| 30 mismatch samples, ss_cold, VCC 1.0 V, earlier comparator | schematic | worst reverse charge 7.47% and turn-off delay 10.7 ns (missed), nominal 3.46% and 7.4 ns |
| tt, VCC 1.0 V, earlier comparator | core extracted | every row met, reverse charge 4.65% |
| tt, VCC 1.8 V, earlier comparator | core extracted | two gate pulses in a half cycle and 1.998 V across a core device (missed) |
| 30 mismatch samples, ss_cold, VCC 1.0 V, revised comparator (X1) | core extracted | worst reverse charge 3.19% and turn-off delay 6.61 ns (sample 19), met; mean 1.74% and 4.45 ns |
| restarts at the drive that settles 1.0 V, ss_cold and tt | schematic | every case recovers but the start with the store charged at ss_cold (0.26 V after 200 us, missed) |
| VCC 1.0 to 1.8 V at tt, ss_cold and ff_hot (W1 to W3) | core extracted | two gate pulses from 1.5 to 1.8 V at tt, 1.6 to 1.8 V at ss_cold and 1.5 to 1.6 V at ff_hot (missed); control current above 15 uA from 1.3 to 1.5 V up |

The tt runs at 1.0 and 1.8 V were made because the model's control block
bench showed a second gate pulse at 1.8 V (section 9.4). At 1.8 V the
comparator opens the switch about 20 mV above VCC, the terminal rises again
and the switch closes a second time in the same half cycle. The revised
comparator keeps this fault from 1.5 V up: the 1.4x lead there is close to
the switch's drop at the lobe's peak, so it opens 10 to 20 ns early, and
the hold's 4x sink moves the threshold too little to keep the rising node
from closing it again (finding D1 of `doc/design_review.rst`). Every missed
crossing stands in `signoff/pending`. The crossings did not run the
extracted core at the four crossing corners, the idle bench at any
crossing, or mismatch away from ss_cold.

## 8. Layout

The core is drawn by `layout/lapzrect_core.tcl`, and `make layout` writes
its GDS to `build/layout`. `signoff/lapzrect_core.toml` runs the kit's
KLayout deck and Magic's full rules, LVS and a capacitance-only extraction,
and it judges the reverse charge at ss_cold on the extracted core. The table
gives the results of S2, and the size, DRC and LVS of the revised EN reader
from `signoff run signoff/lapzrect_core.toml --only drawn` on commit
2031a7d.

| check | result |
|---|---|
| size | 75.8 x 96.7 um (7330 um2) |
| DRC, KLayout and Magic | no violation |
| LVS | 102 devices and 13 ports match |
| planted layout fault (a missing via to the low-side gates) | caught by LVS |
| reverse_charge at ss_cold, VCC 1.0 V | 1.15%, met on the extracted core, held open because the cold path and the store have no layout |

![The drawn core](layout.png)

The first-stage output B of each comparator is a high-impedance node driven
by the difference of two sink currents near 1 uA, so its wiring sets the
turn-off delay. The first drawing gave B 21.4 fF and opened the switch
26 ns later than the schematic at tt. The comparator was redrawn with the
devices on B beside each other, which cut B to 6.1 fF and its complement BN
from 19 to 5 fF. The extracted core still opens the switch about 4 ns later
than the schematic at ss_cold (design notes 8 and 14). The remaining 6 fF
on B is mostly the drain and gate metal of the devices themselves. The
revised comparator adds eleven small devices per side: the hold latch and
the LO inverter beside the EN logic, the switch of the extra lead just above the output
sink on B's riser (B grows by 0.4 fF), and the 1.2/2 lead sink in the sink
row beside the hold sinks, on the shared gate strap, though not in common
centroid with the reference and output sinks.

The EN reader fills the rows that the earlier EN inverter held, inside the
same footprint. The matched pfets of the reader and the diode of VM stand
side by side in an n-well of their own, tied to VM. The 1:10 mirror is one
row of 1 um fingers with the reference device between the two halves of
the output device, on shared rings.

## 9. Behavioural model

### 9.1 Structure

`model/lapzrect_model.sv` and `model/lapzrect_tb.sv` are a real-valued
SystemVerilog model of the plate, the bridge and the store, compiled by
Icarus Verilog (`iverilog -g2012`) and run with `vvp`. Each `vvp` run
simulates one chunk of whole carrier periods and writes one record line per
period. The state of the plate, the store and the switch events is carried
from chunk to chunk through a state file. Every real is written with 17
digits, so a chain of chunks repeats one long run exactly.

The model integrates the following equations at a fixed step, rounded to a
whole number of steps per carrier period.

```
Lm di/dt        = A sin(2 pi f t) - Rm i - vCm - v        plate
Cm dvCm/dt      = i
C0 dv/dt        = i - ib                                  terminal
vd              = |v| - VCC
ib              = sgn(v) (iin(VCC, vd) + s iclosed(VCC, vd))   bridge
Cstore dVCC/dt  = iout - VCC / Rload - ictrl              store
ictrl           = 2 f qctrl(VCC) while VCC >= vmin, else 0
```

The motional current is stepped with Rm implicit, then the Cm voltage, and
the terminal v by a backward-Euler step linearized in v. The bridge is the
passive path, which always conducts, with the current iin from the terminal
and iout into VCC taken from a table over VCC and the terminal's drop vd
above VCC. While the high side's switch is closed (s = 1), the closed-switch
current of a second table on the same grid is added to both. Below vmin
both switches are open.

A comparator closes its side t_on after the high terminal rises through
VCC. It opens t_off after the terminal falls through VCC, or, where the
block bench opened early, at the S level (opening) at which its gate opened
in that bench, with no delay. t_on, t_off, opening and qctrl are interpolated in
VCC between the control points and held at the ends. Several gate closes in
one period of a control point are timed as one pulse from the first close to
the last open (design note 18).

### 9.2 Parameters

`bench/model` runs the block benches of `bench/model_blocks.py` at the same
corner, each on the extracted core, and writes the model's parameter files
(`model_scalars.txt`, `model_control.txt`, `model_passive.txt`) into the
run's own folder. The table lists the block benches.

| block bench | circuit and stimulus | gives |
|---|---|---|
| switch | the core alone, the P gate held at VSS, 50 mV across the P side's high-side and low-side switch, DC sweep of VCC from 0.3 to 1.8 V | on-resistance of the high and low side, printed only |
| passive | the whole rectifier with EN low, DC sweep of VCC from 0 to 1.8 V in 0.2 V steps and of the terminal's drop from -0.3 to 1.0 V in 50 mV steps, VDDC held at the higher of ACP and VCC | iin, iout |
| closed | the core with the P gate held at VSS, on the passive grid | iclosed |
| control | the whole rectifier with VCC held at 0.15, 0.3, 0.6, 1.0, 1.2, 1.5 and 1.8 V, the terminal driven by the plate's motional current as a sine current source across C0, with a start kick | per point t_on, t_off, opening level, gate pulses and qctrl per side and period |
| store | AC at 4 MHz | Cstore |

Below 1.2 V the control bench uses the motional current of the drive that
settles 1.2 V, because the control only acts there during a start. The kick
is half that current again and decays over two periods, so that the first
crests rise past VCC by a pfet threshold and start the comparator bias. vmin
is the lowest control point from which the gate closes at every point up.
The plate's values are those of section 5.

The table gives the control parameters that M1 wrote at tt.

| VCC | t_on | t_off | opening | qctrl per side and period |
|---|---|---|---|---|
| 0.15 V | 61.6 ns | 8.8 ns | none | 0.351 pC |
| 0.3 V | 50.6 ns | none | 199 mV | 0.553 pC |
| 0.6 V | 25.8 ns | 10.4 ns | none | 0.681 pC |
| 1.0 V | 11.9 ns | 3.3 ns | none | 0.961 pC |
| 1.2 V | 9.7 ns | none | 3.5 mV | 1.265 pC |
| 1.5 V | 6.9 ns | none | 6.4 mV | 2.045 pC |
| 1.8 V | 5.2 ns | 7.4 ns | none | 3.490 pC |

The 1.8 V point closed the gate twice in a period, so its timing runs from
the first close to the last open.

### 9.3 Runs

`bench/model` settles the model at VCC 1.2 V by secant steps over chained
chunks, 200 periods from rest and then chunks of 100 periods, and it uses
the settled test of the rectify bench (section 10.2). It then runs the
following:

- 40 periods from the settled state at the step of 0.25 ns, and the same
  periods at half that step
- one rectify transient's length of periods, timed against the transistor
  search that it runs at tt on the extracted core
- a cold start from rest at the drive that settles 1.2 V, in chunks of 20
  periods until VCC reaches 1.0 V
- a VCC sweep from 1.0 to 1.8 V in 0.1 V steps, each point settled from the
  last one's state
- a drive sweep of 8 points from the drive that settles 1.8 V down to half
  of it, each held until the store no longer charges

The speedup is the time per carrier period of the extracted rectify
transients over that of the model, both in the same run.

The table gives the model's figures at each corner. The transistor search,
and with it model_gap and the speedup, runs at tt only.

| figure | tt, M1 | ss_cold, M2 | ff_hot, M3 |
|---|---|---|---|
| model PCE, VCC 1.2 V | 80.14% | 80.61% | 78.85% |
| model drive amplitude, VCC 1.2 V | 1.436 V | 1.435 V | 1.437 V |
| model control current, VCC 1.2 V | 10.13 uA | 9.07 uA | 12.07 uA |
| transistor PCE, VCC 1.2 V, same run | 80.20% | not run | not run |
| transistor drive amplitude, same run | 1.442 V | not run | not run |
| PCE gap (pce_gap_pp) | 0.06 pp | not run | not run |
| vmin | 0.15 V | 0.15 V | 0.15 V |
| switch resistance at 1.2 V, high and low side | 51.8 Ohm, 21.5 Ohm | 64.0 Ohm, 23.0 Ohm | 42.7 Ohm, 24.2 Ohm |
| Cstore at 4 MHz | 1.011 nF | 1.134 nF | 0.894 nF |
| control points with two gate pulses | 1 (1.8 V) | 1 (1.8 V) | 0 |
| PCE change with the 0.25 ns step halved | +0.11 points | +0.04 points | +0.08 points |
| speedup | 71 | not run | not run |
| cold start to 1.0 V | 6.28 us | 11.58 us | 4.29 us |
| lowest PCE of the VCC sweep | 74.3% at 1.8 V | 75.5% at 1.8 V | 75.4% at 1.8 V |
| lowest PCE of the drive sweep | 73.9% | 62.9% | 75.4% |

The speedup is a ratio of wall times and moves with the load on the machine.
M1 ran the bench a second time at tt for the VCC 1.2 V point of model_gap,
and that evaluation gives 86 with every other figure the same. The model run
of `make record` (section 9.5) gives 98. At tt and ss_cold the lowest PCE of
the drive sweep lies at its lowest drive, where VCC settles at 0.86 and 0.74
V, below the operating range.

### 9.4 Agreement with the transistors

The specification compares the model with the transistors at tt and VCC
1.2 V. The table adds the transistor runs at 1.0 and 1.8 V of A1. The model
figures at 1.0 and 1.8 V are the VCC sweep points of M1, which settled at
1.001 and 1.800 V.

| VCC | model PCE | transistor PCE | model minus transistors | model drive | transistor drive | transistor run |
|---|---|---|---|---|---|---|
| 1.0 V | 78.92% | 77.56% | +1.36 points | 1.211 V | 1.233 V | A1 |
| 1.2 V | 80.14% | 80.20% | -0.06 points | 1.436 V | 1.442 V | M1 |
| 1.8 V | 74.29% | 73.47% | +0.83 points | 2.162 V | 2.160 V | A1 |

The model's control current follows the transistors' to within about 5%
(7.70 against 7.34 uA at 1.0 V, 27.9 against 29.1 uA at 1.8 V, A1). Its
reverse charge does not track theirs (0.78% against 4.65% at 1.0 V, 4.29%
against 0.88% at 1.8 V), and no row judges it. At 1.2 V the model's PCE at
ss_cold and ff_hot (M2, M3) is within 0.15 points of R1's transistor figures
of 80.5% and 78.8%. Its cold start is slower than the transistors' at every
corner (section 6.1).

The tables of this section come from M1 to M3 and A1 on the earlier
comparator. With the revised comparator the model takes its block benches
from the extracted core in S1, and it reads 80.51% against the
transistors' 80.43% at tt and 1.2 V (model_gap 0.08 pp), with its lowest
swept PCE at 74.4% (tt, 1.8 V). `doc/sweep.png` draws the model's PCE at
tt (from the model run of the sign-off on commit 5e3fa83) against the
transistor sweep W1 to W3 of the revised core: the model stays within about 1.5 points of the transistors
from 1.0 to 1.4 V and does not show the PCE lost to the second gate pulse
from 1.5 V up. The long-record plots of section 9.5 are of the earlier
comparator.

The control block bench closes the gate twice at its 1.8 V point at tt
(design note 18) and at ss_cold. A1 shows the same second pulse on the
extracted core at tt with VCC settled at 1.8 V, while R1 shows one pulse at
ff_hot with VCC at 1.8 V. The model merges the two closes into one pulse and
so does not reproduce the second one.

### 9.5 Long record

The table gives the VCC sweep. The drive and control current are those of
tt.

| VCC | PCE, tt (M1) | PCE, ss_cold (M2) | PCE, ff_hot (M3) | drive, tt | control current, tt |
|---|---|---|---|---|---|
| 1.0 V | 78.9% | 76.5% | 79.0% | 1.211 V | 7.70 uA |
| 1.1 V | 79.7% | 78.8% | 79.0% | 1.320 V | 8.90 uA |
| 1.2 V | 80.1% | 80.6% | 78.9% | 1.438 V | 10.16 uA |
| 1.3 V | 79.6% | 80.5% | 78.2% | 1.554 V | 12.18 uA |
| 1.4 V | 79.2% | 80.4% | 77.6% | 1.673 V | 14.22 uA |
| 1.5 V | 78.8% | 80.3% | 77.2% | 1.794 V | 16.26 uA |
| 1.6 V | 77.1% | 78.6% | 76.6% | 1.905 V | 20.23 uA |
| 1.7 V | 75.6% | 77.0% | 75.9% | 2.022 V | 23.95 uA |
| 1.8 V | 74.3% | 75.5% | 75.4% | 2.162 V | 27.87 uA |

`make record` repeats the tt model run and the transistor runs into
`build/record` and draws the plots below with `doc/plot_record.py`. The
model runs with `signoff sim signoff/lapzrect.toml model --corner tt
--samples 0 --out build/record/model`, and the transistor points come from
`signoff sim signoff/lapzrect.toml rectify --corner tt --samples 0 --at
vdd=1.0,1.2,1.8 --out build/record/rectify` on the extracted core. These
runs give the same PCE, cold-start and sweep figures as M1 and A1.

![Model PCE against settled VCC at tt, with the transistor points](model_pce_vcc.png)

![Model PCE and VCC against drive amplitude at tt](model_pce_drive.png)

![Model cold start at tt](model_coldstart.png)

### 9.6 Planted fault

`tests/faults/cold_diode_gate.patch` ties the gates of the cold path's
diodes to their AC node instead of VCC. Each diode is then off while its
node is above VCC and conducts from VCC back into the node while the node is
below it. The passive and control block benches take up that reverse path, and the
PCE collapses. With the comparator's EN reader referred to VCC (commit
2031a7d) the control works from a VCC near 0 V, and the model's cold start
no longer stalls: in the faults check of the clean-clone CI run of commit
5a4274c the planted copy started in 2.7, 4.0 and 1.9 us at tt, ss_cold and
ff_hot, so model_cold_start missed the fault, while the model's lowest PCE
over the VCC sweep fell to 3.0%, 3.6% and 2.5%. The fault is therefore
judged by pce_typical, the transistor rectify row at tt. Before that change, in
`signoff run signoff/lapzrect.toml --only faults` (stopped before its
verdict, after the three model runs of the planted copy) the planted copy
gave t_1v0_us = nan at every corner, with the model's PCE at VCC 1.2 V down
to 9.3%, 14.2% and 5.9% (tt, ss_cold, ff_hot). At tt the transistor search
of the same run read 10.4%, so the model follows the transistors through the
fault to 1.1 points. In S1 the faults check planted it again and
caught it through model_cold_start.

## 10. Verification and CI

### 10.1 Test command

`make check` is the test command that `.ci/run` calls. It runs the
measurement tests (`pytest`), draws the core's layout and builds the model
with `iverilog`. It then runs `signoff run` on `signoff/lapzrect.toml`, with
`signoff/lapzrect_core.toml` running beside it, and prints
`signoff/pending`. The measurement tests include known-answer tests of the
model under Icarus. There is no logic in the IP, so there is no OpenROAD
flow and no logic testbench, and signoff judges the rectifier by its
[[spec]] rows alone.

Each configuration carries planted faults that signoff applies and expects
to fail, as the table gives.

| fault | configuration | expected to fail | result |
|---|---|---|---|
| `tests/faults/sink_ratio_swapped.patch`, the comparator's sinks swapped | `signoff/lapzrect.toml` | cmp_turnoff_delay | caught in S1 |
| `tests/faults/cold_diode_gate.patch`, the cold-path diode gates on their AC node | `signoff/lapzrect.toml` | pce_typical | judged by model_cold_start and caught in S1; missed by that row on commit 5a4274c (section 9.6) |
| `tests/faults/cross_gate_via_missing.patch`, a missing via to the low-side gates | `signoff/lapzrect_core.toml` | LVS | caught in S2 |

S1 and S2 ran the sign-off of `make check` on commit 02213f4 in the work
tree, with other runs sharing the 8 cores for part of its 44 minutes. S2
ends with every failing item in `signoff/pending`. S1 ended SIGNOFF FAIL,
because the coldstart bench gave no value at ss_cold (section 4), and its
other failing items stand in `signoff/pending`. The faults check catches all
three planted faults. The comparator's sink fault still applies to the revised
cell and fails cmp_turnoff_delay at every corner (27.7, 12.7 and 62.7 ns at
tt, ss_cold and ff_hot in a comparator-bench run of the patched cell made
before the keeper change of design note 25).

`.ci/run` ran whole on a clean clone of commit ffb4ef0 with an empty HOME
and ../shared beside it, and passed in 3489 s on 8 cores: 113 s of
measurement tests (343 passed), then 2807 s for the rows of
`signoff/lapzrect.toml`, the drive_change rows among them, and 548 s for
its faults check, with the rows of `signoff/lapzrect_core.toml` (264 s)
beside them. Both configurations ended SIGNOFF OPEN with every failing
item in `signoff/pending`, and its figures equal those of S1, S2 and C1
(area 7329.9 um2). The run is over the 30 minutes that CI aims at, which
stands as ci_time in `signoff/pending`. Its rectify figures repeat work:
the own rows at tt and the locked rows at VCC 1.2 V run the same search
twice, and so does the model bench.

### 10.2 Benches

The table lists the benches and the rows they serve.

| bench | kind | rows |
|---|---|---|
| `bench/rectify` | command | pce_typical, pce, pce_mismatch, reverse_charge, turnoff_delay, active_current, pce_stretch, crest, ctrl_current_typical, ctrl_current_own_vcc, and the own rows at each corner's own VCC |
| `bench/idle` | command | idle_current, idle_every_corner, idle_vcc_range, idle_typical_budget |
| `bench/coldstart` | command | cold_start, well_forward_start |
| `bench/crossing drive_change` | command | ramp_recovery, dip_recovery |
| `bench/crossing enable_hold` | command | enable_hold_recovery |
| `bench/cmp.sp` | deck | cmp_turnoff_delay, cmp_trip_offset |
| `bench/model` | command | model_gap, model_sweep_pce, model_cold_start |

`bench/rectify` searches the drive amplitude by secant steps until VCC
settles at the target, with mean VCC within 0.5% and store power within 1%
of the load's over the last 20 periods. The first drive comes from the
Fourier fundamental of the clamped terminal with the clamp 0.1 V above VCC,
the plate starts in the steady state of that drive, and the first transient
carries a kick of half the amplitude that decays over three periods. The
first transient runs 72 periods. Each later one starts with the plate and
every inner node of the rectifier where the last active transient crossed
zero, so the comparators hold their bias from the first period, and it runs
40 periods. A transient whose gates stop, or whose VCC at the end falls
below 80% of the target, is kept out of the secant, and the search stops
after six transients. The searches settle in two transients at tt and ff_hot
and in three at ss_cold (design note 15). One extracted transient of 72
periods takes about 100 s at tt.

`bench/coldstart` prints t_1v0_us, takeover_vcc_v (the mean VCC of the
first period in which the switches pass net forward charge) and
passive_plateau_v. `bench/crossing drive_change` runs the drive search, then
the ramp and the dip of section 6.4, and prints the restart-case figures of
each with the prefix ramp_ or dip_. `bench/crossing enable_hold` runs the
same search, then the case of section 6.3 with EN held low from rest, and
prints its restart-case figures. `bench/cmp.sp` drives one comparator, loaded by its
driver and switch, through 100 Ohm at the corner's VCC and at a plateau
point (VCC 0.5 V, VDDC 0.95 V).

The figures are computed in `meas/` from waveforms written by ngspice. The
rectify, coldstart and idle transients use the damped trapezoidal rule
(design note 5). The reverse
charge averages adjacent samples before it splits the switch current, which
cancels the step-to-step alternation of that rule. Design note 12 gives its
convergence.

## 11. Open items

The following stand in `signoff/pending`, each with its reason:

- ctrl_current_typical and ctrl_current_own_vcc, the own budgets of the
  control current (10.6 uA at tt and 1.2 V against 8 uA, 28.4 uA at
  ff_hot and 1.8 V against 15 uA). The held resistor tail follows VCC, and
  a constant-gm tail on the held node failed its headroom (design note 21).
- well_forward_start at tt (0.605 V), not yet attempted.
- idle_every_corner at ff_hot: a second silent state with VDDC below VCC
  draws 56.6 uA on the revised EN reader (section 6.2).
- reverse_charge in the core's configuration, met on the extracted core
  (1.15%) but held open there until the cold path and the store are drawn.
- dip_recovery at ss_cold with VCC settled at 1.0 V: 30 us after a 15% dip
  of the drive for 8 us, VCC is back at only 89.0% of its settled value and
  still climbing (section 6.4).
- drive_change_mismatch: one of three mismatch samples of the drive ramp
  and dip at ss_cold gave no figure, because its drive search did not
  settle (section 6.4).
- The VCC sweep's missed points at each corner (sweep_tt, sweep_ss_cold,
  sweep_ff_hot): a second gate pulse from 1.5 or 1.6 V up, with up to 12%
  reverse charge at ff_hot and 1.6 V, 1.958 and 1.979 V across a device at
  tt and ss_cold with VCC at 1.8 V (1.978 and 1.991 V in the drive ramp and
  dip of section 6.4), crests of 0.15 to 0.20 V from 1.6 V up,
  and control current over 15 uA from 1.3 to 1.5 V up (findings D1, D2,
  R24).
- The parts of the comparator revision that were not built: a bias that
  varies little with VCC and the corner, a lead set as a voltage, and a
  first-stage output loaded only by small devices (cmp_bias_constant,
  cmp_lead_voltage, cmp_output_gate_load).
- crossing_en_fall_1v8 and crossing_well_forward (section 7), run with the
  earlier comparator. EN held low under the drives that settle 1.6 and
  1.8 V at ss_cold also puts 2.07 and 2.21 V across a core device
  (section 6.3).
- ci_time: the clean-clone CI run took 3489 s, over the 30-minute aim
  (section 10.1).
