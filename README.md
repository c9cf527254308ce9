<!--
  ----------------------------------------------------------------------------
  README.md  lapzrect overview, results and usage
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
by `layout/lapzrect_core.tcl`, and every bench of `signoff/lapzrect.toml`
but the comparator deck (`bench/cmp.sp`, schematic cells) runs on its
extracted netlist. The cold-start block and the store stay schematic,
with junction areas and estimated wire loads. A real-valued behavioural
model of the plate, bridge and store is in `model/`, and its agreement with
the transistors is given in section 9 of `doc/datasheet.md`.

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

The blocks are described in section 1 of `doc/datasheet.md`.

## 2. Results

The table lists the rows of the specification and the project's own rows.
Every figure comes from `signoff run signoff/lapzrect.toml` on commit
02213f4, run in the work tree on 8 cores by `make check` (run S1 of the
datasheet), but the coldstart rows and enable_hold_recovery, which come from
runs V1 and E1 on commit 2031a7d, after the comparator's EN reader was
revised (`signoff sim signoff/lapzrect.toml coldstart --corner C` and
`... enable_hold --corner C --at vdd=1.0,1.2` at each corner). The run
column names the run. idle_every_corner comes from run R2, the clean-clone CI run of commit
5a4274c. The datasheet (section 4) gives the figures of the
other rows that were run again on the revised core. The core is extracted
in every run, and signoff labels the transistor rows "schematic" because the cold
path and the store have no layout. Where a row has three figures they are given in the order tt,
ss_cold, ff_hot. Rows marked open stand in `signoff/pending` with their
reason.

| row | bench, corner | limit | figure | view | status | run |
|---|---|---|---|---|---|---|
| pce_typical | rectify, tt, VCC 1.2 V | at least 65% | 80.4% | core extracted | met | S1 |
| pce | rectify, every corner, VCC 1.2 V | at least 65% | 80.4 / 80.8 / 78.8% | core extracted | met | S1 |
| pce_mismatch | rectify, tt, VCC 1.2 V, worst of 30 samples | at least 60% | 80.2% (sample 20) | core extracted | met | S1 |
| reverse_charge | rectify, ss_cold, VCC 1.0 V | at most 5% | 1.15% | core extracted | met | S1 |
| turnoff_delay | rectify, ss_cold, VCC 1.0 V | at most 10 ns | 3.56 ns | core extracted | met | S1 |
| idle_current | idle, tt, worst of three silences | at most 5 nA | 0.13 nA | core extracted | met | S1 |
| active_current | rectify, tt, VCC 1.2 V | at most 20 uA | 10.6 uA | core extracted | met | S1 |
| cold_start | coldstart, every corner, drive for 1.2 V | at most 500 us | 4.7 / 6.9 / 3.4 us | core extracted | met | V1 |
| model_gap | model, tt, VCC 1.2 V | at most 3 pp | 0.08 pp | model | met | S1 |
| pce_stretch | rectify, tt, VCC 1.2 V | at least 80% (stretch) | 80.4% | core extracted | met | S1 |
| model_sweep_pce | model, VCC 1.0 to 1.8 V | at least 60% (stretch) | 74.4 / 75.9 / 75.6% | model | met | S1 |
| model_cold_start (own) | model, every corner, drive for 1.2 V | at most 500 us | 5.92 / 10.3 / 4.04 us | model | met | S1 |
| vmax_device (own) | rectify, own VCC | at most 1.95 V | 1.43 / 1.32 / 1.91 V | core extracted | met | S1 |
| gate_pulses (own) | rectify, own VCC | exactly 1 | 1 | core extracted | met | S1 |
| pce_own_vcc (own) | rectify, own VCC | at least 65% | 80.4 / 75.8 / 74.7% | core extracted | met | S1 |
| reverse_charge_own_vcc (own) | rectify, own VCC | at most 5% | 0.69 / 1.15 / 0.77% | core extracted | met | S1 |
| turnoff_delay_own_vcc (own) | rectify, own VCC | at most 10 ns | -8.5 / 3.6 / -17.0 ns | core extracted | met | S1 |
| well_forward (own) | rectify, tt and ff_hot | at most 0.6 V | 0.24 / 0.17 V | core extracted | met | S1 |
| well_forward_start (own) | coldstart, tt and ff_hot | at most 0.6 V | 0.61 / 0.52 V | core extracted | open | V1 |
| idle_every_corner (own) | idle, every corner | at most 100 nA | 0.15 / 0.07 / 56620 nA | core extracted | open | R2 |
| idle_vcc_range (own) | idle, tt, VCC 1.0 and 1.8 V | at most 5 nA | 0.52 / 0.27 nA | core extracted | met | S1 |
| idle_typical_budget (own) | idle, tt, VCC 1.2 V | at most 2.5 nA | 0.13 nA | core extracted | met | S1 |
| crest (own) | rectify, ff_hot, VCC 1.8 V | at most 0.12 V | 0.117 V | core extracted | met | S1 |
| ctrl_current_typical (own) | rectify, tt, VCC 1.2 V | at most 8 uA | 10.6 uA | core extracted | open | S1 |
| ctrl_current_own_vcc (own) | rectify, ss_cold and ff_hot, own VCC | at most 15 uA | 7.4 / 28.4 uA | core extracted | open | S1 |
| ramp_recovery (own) | drive_change, ss_cold and tt, drive for 1.0 V ramped over 60 us | at least 95% of settled VCC | 100.0% at both | core extracted | met | S1 |
| dip_recovery (own) | drive_change, ss_cold and tt, VCC 1.0 and 1.2 V, drive 15% low for 8 us | at least 95% of settled VCC | 89.0% (ss_cold, 1.0 V), 100.0% at the other three | core extracted | open | S1 |
| enable_hold_recovery (own) | enable_hold, every corner, VCC 1.0 and 1.2 V, EN low from rest for 35 us, then tied to VCC | at least 95% of settled VCC | 100.0% at all six | core extracted | met | E1 |
| cmp_turnoff_delay (own) | cmp, own VCC | at most 10 ns | -8.4 / -3.8 / -6.3 ns | schematic cells | met | S1 |
| cmp_trip_offset (own) | cmp, own VCC | -15 to 15 mV | 8.1 / 7.1 / 3.4 mV | schematic cells | met | S1 |

The VCC sweep of the extracted core (`doc/sweep.md`, `make sweep`, commit
5e3fa83, before the held rail's crest pfets were widened) meets every limit
from 1.0 to 1.4 V at all three corners but control current, and closes a
switch twice in a half cycle from 1.5 to 1.8 V at tt, 1.6 to 1.8 V at
ss_cold and 1.5 to 1.6 V at ff_hot. Those points stand in
`signoff/pending`. Thirty mismatch samples at ss_cold and 1.0 V on the
extracted core (`doc/mismatch.md`, `make mismatch`, same commit) give at
worst 3.19% reverse charge and 6.61 ns of turn-off delay. The drive ramp
and dip of `drive_change` recover within 4 us from 1.4 to 1.8 V at tt and
ss_cold and from 1.0 to 1.8 V at ff_hot (runs D1 to D3 of the datasheet,
section 6.4, extracted core), while a 15% dip at ss_cold with VCC at 1.0 V
leaves VCC at 89.0% of its settled value 30 us after the drive returns (S1,
extracted core).

Each figure's conditions and run, the start-up and silence figures, the
crossings, the layout, the model and the open items are in
`doc/datasheet.md`.

## 3. Usage

The project needs ngspice 45, Magic, Netgen and KLayout, the SKY130 PDK
under `$PDK_ROOT`, Icarus Verilog (`iverilog`, `vvp`), Python 3 with numpy,
pytest and matplotlib (the plots and their tests), and `signoff`, the project's
sign-off tool, which judges every row. Only a run of `signoff` whose last
line is SIGNOFF PASS is signed off.

```
make sim        # rectify at tt, every figure
make idle       # idle at tt
make cmp        # comparator deck at tt
make coldstart  # cold start at tt
make layout     # the drawn core, GDS in build/layout
make model      # compile the behavioural model with iverilog
make test       # measurement tests
make check      # tests, layout and model, then signoff run on each configuration
make crossings  # the crossings and restarts of doc/crossings.md, outside CI
make sweep      # rectify from VCC 1.0 to 1.8 V at three corners, doc/sweep.md
make mismatch   # 30 mismatch samples at ss_cold, doc/mismatch.md
make record     # the model's long record and its datasheet plots, outside CI
make corners    # the datasheet's corner plot from the last full signoff run
```

`make check` is the test command that `.ci/run` calls, and it prints
`signoff/pending` at the end. `.ci/run` on a clean clone of commit ffb4ef0
with an empty HOME passed in 3489 s on 8 cores, over the 30 minutes that CI
aims at (section 10.1 of `doc/datasheet.md`). lapzrect contains no logic, so there is no
OpenROAD flow and no logic testbench.
