<!--
  ----------------------------------------------------------------------------
  design_notes.md  Design failures met, their causes and fixes
  ----------------------------------------------------------------------------
-->

# lapzrect design notes

Each note is a failure met while the first cut was brought up, with its cause
and its fix. Figures come from schematic runs of `bench/rectify` or of a block
deck at the corner named.

## 1. Comparator bias held half a volt below the crest

The first comparator charged its bias node H from S through a diode-connected
pfet (W 2 um, L 0.5 um). At tt the comparators never switched, and the
rectifier ran passive with ACP 0.25 V above VCC. The pfet_01v8 threshold rises
steeply with length: at W/L = 4 and 1 uA, Vsg is 0.71 V at L 0.15 um, 0.99 V at
L 0.5 um and 1.05 V at L 1 um. The diode conducted only near the crest and left
H at 0.32 V, below the bias mirror's own Vgs. H is now charged by a pass pfet
whose gate is the comparator's inverted output, so it tracks S with no drop
while the switch conducts. A short-channel diode remains for start-up.

## 2. Hold node discharged through its own wells

With H charged, it still drooped from 1.58 V to 0.67 V in every half cycle at
tt. The hold diode and pass pfet had their n-wells on S, so when S fell to 0 V
the p+ drain on H was forward biased into the well. Both wells now sit on H,
which is the higher node for all but the charging instant.

## 3. Enable switch as a source follower

The EN switch was an nfet between the bias resistor and the mirror diode. Its
source sat at the mirror's Vgs, and it dropped 0.58 V at 1.2 V, leaving the
tail at a third of its design current. It is now a pfet at the top of the
resistor, driven by the inverted EN, so the mirror sees none of its drop.

## 4. Long-channel pfets out of headroom

The comparator pair (first L 1 um), the cold-path diodes and the bulk selector
(first L 0.5 um) were long for matching and leakage. At L 1 um the pair needs
about 1 V of Vsg, which leaves the sinks no headroom at VCC 1.0 V. The pair
now uses L 0.15 um and W 8 um. Leakage sets the other lengths: pfet
off-current at Vgs = 0 and 1.2 V is 76 pA/um at L 0.15 um and 2.6 pA/um at
0.18 um (tt, 27 C), so every pfet that is off at idle has L 0.18 um. The
schematic idle current at tt was 0.05 nA (the first cut's idle deck).

## 5. Integration of the measured currents

The first rectify runs reported 80% reverse charge and a high-side share of
350%. The store's current alternated by about 1 mA from one time step to the
next, and the port probes beside it rang with it. This is the trapezoidal
rule's ringing on a large capacitor. Its mean is right but every figure that
splits a current into forward and reverse parts is not. Gear integration
removed the ringing, but its currents no longer integrate to the charge that
moved: over a 20-period window at tt the store's current summed to 7.5 pC
while C dV was 5 fC, so the store power read -2.5% of the load's with VCC flat
and no transient could meet the 1% settled criterion. Every deck now uses the
damped trapezoidal rule (`.option method=trap xmu=0.45`), with which the same
window gives 0.3 pC against 0.08 pC and a reverse charge of 4.1% where Gear
gives 3.6%.

## 6. Search transients that started off the steady state

The search first started every transient with the plate at rest, and later
with the motional state carried over but with Cm at its operating-point
value. Both disturbed the plate, and VCC dipped by 30 to 50 mV and recovered
with a time constant of 3 to 4 us, so no transient was settled. The BVD model
now takes the drive phase and the motional current and Cm voltage at t = 0,
taken at the last zero crossing of the terminal voltage of the previous
transient, and it removes the voltage that the operating point leaves on Cm.
The first period of each transient still runs before the comparator bias is
held, so the secant follows the mean VCC of the last four periods, and each
transient runs 72 periods.

## 7. Search stepping onto the passive branch

At ss_cold, 1.0 V, a secant step to 1.166 V of drive left the gates idle and
VCC fell to 0.46 V (the bistability of finding R9). Such a point is kept out
of the secant, and the next drive is bisected between it and the lowest active
point. The search then settles in five transients.

## 8. Late turn-off at ss_cold, 1.0 V, and at ff_hot

The first cut turned off 15.6 ns after SP fell through VCC at ss_cold with
VCC at 1.0 V (15.7% reverse charge), and 18.4 ns and 48.8 ns late at ff_hot
with VCC at 1.2 and 1.8 V. Two causes were found. At ss_cold the first-stage
output B must slew from about VCC down to the NAND's trip point on the
difference of two sink currents of about 0.5 uA, and the tail set by
(H - Vgs)/600 kOhm is smallest there. At ff_hot the first stage's gain falls
to about 6, B rests near the reference level A (VCC minus one pfet Vsg, 1.35 V
at 1.8 V) when S equals VCC, and the NAND trips near half of VDDC, so S must
fall a further 40 to 75 mV below VCC.

The attempts below were all run as `signoff sim signoff/lapzrect.toml
rectify` on the schematic at the corner named.

| attempt | change | result | kept |
|---|---|---|---|
| 1 | second stage, a copy of the reference branch at 1 uA | tt turn-on 14.9 ns, PCE 78.7% | no |
| 2 | second stage as a replica of XM1 against a mirrored sink, tail doubled (300 kOhm), pair 4/0.15 | tt PCE 78.1%, turn-off -9.4 ns; ff_hot 2 to 4 gate pulses per half cycle and 41.6 uA of control current at 1.8 V | no |
| 3 | NAND skewed to trip at A (pfet 2/0.15, nfet 0.42/2), a held-state latch instead of the hysteresis sink | tt turn-off -22 ns, PCE 81.1%; ff_hot 3 gate pulses per half cycle and 49 uA at 1.8 V, because the 2 um B-input pfet conducts against the nfet while B crosses mid-rail | no |
| 4 | tail doubled (300 kOhm), NAND trip raised moderately (nfet 0.42/2), lead 1.4x, hysteresis sink 4x | schematic, ss_cold 1.0 V: 7.4 ns, 3.6%; ff_hot 1.8 V: -14.0 ns, 1.6%, one pulse per half cycle; tt -14.8 ns, PCE 81.7%. Extracted, ss_cold 1.0 V: 11.3 ns, 8.9% | yes |
| 5 | lead raised to 2x for the extracted core | extracted, ff_hot 1.2 V: two gate pulses per half cycle, 5.6% reverse charge; ff_hot 1.8 V: four pulses; the ss_cold 1.0 V search fell onto the passive branch | no |

The kept design opens early at tt and ff_hot. The early opening costs about
5 points of PCE at tt against the first cut (81.7% against 86.5% on the
schematic) because the last 15 ns of each lobe pass through the cold-path
diode, but no row binds there. On the schematic it holds the ss_cold rows;
on the extracted core it does not (note 14), and the larger lead that would
hold them closes the switch twice in a half cycle at ff_hot. The rows
reverse_charge and turnoff_delay therefore stand in `signoff/pending` with
these five attempts and the best extracted figures. A raised NAND trip without the
wider hysteresis sink (attempt 4 with a 1.5x sink) closed the switch twice in
a half cycle at ff_hot, because the plate lifts S above VCC again after an
early opening; the 4x sink raises the re-closing threshold by about 45 mV.

## 9. Cold start stalls at tt and ss_cold

From rest at the drive that settles 1.2 V, the first cut reached 1.0 V only
at ff_hot and held at its passive plateau at tt (0.66 V) and ss_cold
(0.48 V), where the control path supplied from VCC was about 110 ns late.
Attempt 1 (the first cut) widened the driver's pull-ups. Attempt 2 gave the
comparators and drivers their own rail, VDDC, held on a 10 pF MIM and charged
from each AC crest through a pfet gated by VCC (`ip/lapzrect_cold.spice`).
During a start VDDC sits near VCC plus one pfet threshold, 0.8 to 1 V, while
VCC is still 0.1 V, and the gates pulse from there on. A first run with this
rail reached 1.0 V in 4.4 us at tt and 6.1 us at ss_cold (schematic, EN tied to
VDDC), and `signoff sim ... coldstart --corner ss_cold` reached it in 6.7 us
with EN tied to VCC. Under drive the switch gates also close two replica
pfets from each AC node to VDDC, so VDDC follows VCC within a few tens of mV,
and a 0.5 MOhm pfet ties VDDC to VCC in silence.

## 10. Drive search with cold comparators

With the comparator bias started only by a crest a pfet threshold above VCC
(note 11), the drive search at ss_cold, 1.0 V, failed: every transient
started with the comparators unbiased and the store at 1.0 V, the passive
crest stayed 0.28 V above VCC, H never charged, and VCC fell to the passive
branch (0.47 to 0.52 V) in four of six transients. The search now reads the
inner nodes of the rectifier from an operating point and starts every
transient after the first with them where the last active transient crossed
zero, so the comparators hold their bias from the first period. The same
search then settles in four transients. The restart after a real silence
keeps this weakness (finding N1 of the design review record). In the
crossing run of 10 us of silence at ss_cold VCC first fell to 0.63 V and
then recovered in 11 us; a shorter silence was not run.

## 11. Comparator biased by a latched silence

With no drive the low-side pair latches on leakage. At ff_hot one AC node
stays at VCC, and the first cut's hold node H, charged from S through a
diode, kept that comparator biased: 15.4 uA from VCC (`bench/idle`). H is now
charged only through a pfet gated by VCC, which conducts while S is a
threshold above VCC, and through the pass pfet while the switch conducts.
That still failed at ff_hot with VCC at 1.8 V: with S resting at VCC the
drain-induced barrier lowering of the short XM2 held B at 1.19 V, above the
NAND's trip, so the switch stayed closed and its pass pfet kept H at VCC
(24 uA). A weaker NAND pull-down (0.42/2) and a 1.4x lead release it: the
same start reads 13 nA at ff_hot and 0.07 nA at tt.

## 12. Integration of the reverse charge

The reverse charge was checked for convergence on the last transient of the
searches at tt and ss_cold (VCC 1.2 and 1.0 V), run again with a quarter of
the 0.5 ns step and with Gear integration. At tt the 0.5 ns damped
trapezoidal run read 0.75% against 0.18 to 0.22% for the refined runs, a
spread of 0.57 points, because the switch current changes sign at every step
for about 20 ns after it opens. At ss_cold it read 3.24% against 3.04 to
3.12%. The measurement now averages adjacent samples before it splits the
current into forward and reverse charge, which cancels the step-to-step
alternation. The same records then read 0.10 to 0.15% at tt and 2.96 to
3.07% at ss_cold, a spread of 0.11 points.

## 13. Silence transient that could not take its first step

The idle bench's silence ran with a step limit of 1 s. A latched start at
ff_hot then stopped at 10 ps with "timestep too small" on the comparator's
hysteresis node. The step limit is now 10 ms, which costs 13 s of CPU at
ff_hot and gives the same currents.

## 14. Turn-off delay of the drawn core

The first drawing of the comparator gave its first-stage output B 21.4 fF
of wiring, about twice the capacitance of the devices on it. B is driven by
the difference of two sink currents near 1 uA, so the extracted core at tt
opened the switch 7.8 ns after SP fell through VCC, against 18.5 ns early on
the schematic, and its reverse charge rose to 6.3% (`signoff sim ...
rectify --corner tt`, extracted). The comparator was redrawn with XM2, the
output sink, the hold switch and the NAND input beside each other, which cut
B to 6.1 fF and its complement BN from 19 to 5 fF. At ss_cold with VCC at
1.0 V the extracted core still opens 11.3 ns late with 8.9% reverse charge
(schematic 7.4 ns, 3.6%; `signoff sim signoff/lapzrect.toml rectify --corner
ss_cold --out build/lead_x2_ss`). A 2x output sink moved the opening about
6 ns earlier at ss_cold but closed the switch twice in a half cycle at
ff_hot (attempt 5 of note 8), so the 1.4x sink was kept. The remaining
6 fF on B is mostly the drain and gate metal of the devices themselves.

## 15. Search transients that settled the plate from rest

Each rectify search spent its first transient ringing the plate up from
rest, and the trapezoid formula for the first drive read 13% high at tt, so
a search took three transients of 72 periods (about 100 s each on the
extracted core) and the 30 mismatch searches dominated CI. The first drive
now comes from the Fourier fundamental of the clamped terminal with the
clamp 0.1 V above VCC (4.7%, 0.6% and 2.0% high at tt, ss_cold and ff_hot),
the plate starts in the steady state of that drive, and each transient that
carries the circuit's state runs 40 periods. At ss_cold with VCC at 1.0 V
the first transient then collapsed to 0.48 V with no gate pulse, because the
comparators start cold and their bias starts only on a crest a pfet
threshold above VCC, which the steady plate no longer gives. The first
transient's drive now carries a kick of half its amplitude that decays over
three periods. The searches settle in two transients at tt and ff_hot and
three at ss_cold (`signoff sim signoff/lapzrect.toml rectify --corner tt`,
`--corner ss_cold`, `--corner ff_hot`, extracted), and PCE, reverse charge
and turn-off delay moved by less than 0.02 points and 0.1 ns.

## 16. Model switches that opened at one S slope for all VCC

The first model took the comparator's early opening as -t_off times one S
slope, the median over the block bench's points. The slopes there ranged
from 0.3 to 37 mV/ns, so at 1.2 V the switches opened with S still 76 mV
above VCC, long before the current fell, and the model read 60 to 70% PCE
with 30 to 40% reverse charge. Each control row now carries its own opening
level, the S level at which the gate opened in the block bench. The model
then read 80.10% against 80.19% on the transistors at tt.

## 17. Model cold start stalled with the switches in place of the diodes

The model first took one on-resistance per VCC, measured with the terminal
50 mV above VCC, and dropped the passive path while a switch was closed.
From rest it stalled at 0.35 V, where that resistance is 1 MOhm, although
the transistors start in 5 us. During a start the terminal stands near
1.3 V while VCC is still low, so the switch conducts with a gate drive of
the terminal's voltage, not of VCC. The model now takes the closed switch
as a current table over VCC and the terminal's drop, measured on the core
with the gate held at VSS, and adds it to the passive path, which always
conducts. Its cold start reaches 1.0 V in 6.2 us at tt.

## 18. Two gate pulses at 1.8 V in the control block bench

With VCC held at 1.8 V and the terminal driven by the plate's motional
current as a sine source, the comparator at tt opens about 20 mV above VCC,
the terminal rises again and the switch closes a second time 9 ns later. The
rectify bench at ff_hot with VCC settled at 1.8 V shows one pulse, so the
block bench's held VCC and sine current may overstate it. The model takes
such a point as one pulse from the first close to the last open, and
bench/model prints the number of such points (control_double_pulses).

## 19. Passive-path sweep that stepped its sources at every point

The passive block bench swept the whole rectifier with EN low over a 0.1 V
by 25 mV grid, with VDDC left floating as on its hold capacitor. Outside
signoff it took 40 s, but under signoff's HSPICE-compatibility setting
(ngbehavior=hsa) nearly every point failed plain Newton and fell back to
gmin and source stepping, and one sweep ran past 8 minutes. VDDC is now held
at the higher of ACP and VCC, where the crest pfets and the switch
replicas pass no current, and the grid is 0.2 V by 50 mV. The sweep then
takes about 12 s at tt under signoff (`signoff sim signoff/lapzrect.toml
model --corner tt`, extracted core).

## 20. Comparator lateness at ss_cold, analysed before the revision

The figures of this note and of notes 21 to 24 come from two kinds of run.
The comparator bench (`bench/cmp.sp`) and the rectify bench
(`signoff sim signoff/lapzrect.toml rectify --corner C --schematic`) ran on
the schematic cells with the wire capacitances that extraction gave the
drawn comparator added as estimates (6.1 fF on B, 5 fF on BN, 7 fF on A,
18 fF on NB, 11 fF on OUT). With these estimates the old comparator turned
off 12.3 ns late at ss_cold and 1.0 V, against 11.3 ns on the extracted
core, so the estimate is about 1 ns pessimistic.

On the comparator bench at ss_cold the old comparator lost its time in
three places after S fell through VCC: 5.6 ns until BN reached half of
VDDC, 2.5 ns in the output inverter and 2.2 ns in the driver. B does not
slew on the sinks. It follows S with a gain of only about 17, set by the
output conductance of the 0.15 um XM2, and falls 30 mV/ns while S falls
1.75 mV/ns. The NAND's pfet on B (threshold near 0.7 V at ss, 0 C) begins
to lift BN only once B is below 0.3 V, and then on tens of nanoamperes.

The lateness budget at ss_cold is 5.4 ns nominal, so that 30 untrimmed
samples hold the 5 % reverse-charge limit (about 8.7 ns). The driver and
output inverter take 4.7 ns, which leaves under 1 ns for the first two
stages unless the switch is opened early. The turn-off lead needed in time is
therefore about 7 ns at ss_cold. The same lead in voltage is worth 4 ns at
ss_cold (2.6 mV/ns, 218 Ohm), 12 ns at tt (0.83 mV/ns, 57 Ohm) and 20 ns at
ff_hot and 1.8 V (0.49 mV/ns, 23 Ohm), because S falls through VCC at the
switch resistance times the fall of the plate current.

The crest at 1.8 V is the AC node's rise during turn-on, about 40 mV/ns.
The old hold loaded B for the whole off time and raised the turn-on
threshold by about 45 mV, so turn-on was 4.3 ns late at ff_hot and the
crest reached 1.968 V on the extracted core.

The tail is (H - Vgs)/300 kOhm with H near VCC, so the comparator bench
draws 2.4 uA at ss_cold and 1.0 V, 4.3 uA at tt and 1.2 V and 13.8 uA at
ff_hot and 1.8 V. In the rectify record at tt (schematic with the
estimates) the control current of 9.7 uA splits into VDDC 2.9 uA (mostly
the switch gates' charge), VCC 2.7 uA (the two reference branches) and SP
and SN 2.1 uA each (the held tail and the output sinks).

Takeover from the passive plateau needs the comparator biased while VCC is
below the plateau. H is charged only while S stands a pfet threshold above
VCC or while the switch conducts, so a plateau whose crest stands less than
a threshold above VCC leaves the comparator unbiased (finding R31).

## 21. A constant-gm reference on the held node

The first revision of the plan supplied a constant-gm (beta-multiplier)
reference from H, with a replica second stage and a fixed voltage lead. In
a DC sweep of the reference alone its pfet mirror needs H of about 1.05 V
at ss, 0 C with L 0.5 um (Vsg 0.93 V at 0.4 uA) and about 0.9 V with
L 0.25 um, and with L 0.15 um its current rises from 0.5 to 7.9 uA over H
from 1.0 to 1.8 V at ff. The fresh review of that plan (findings C1 to C5
of the review record) showed that H droops below that headroom in every
period, that the stack starves at the passive plateau, that class-A nodes
on under a microampere switch in 13 to 20 ns, and that a fixed lead closes
the switch twice at ff_hot. On the comparator bench the circuit failed its
operating point at ss_cold, held the switch closed at the tt plateau point
and closed it twice at ff_hot. The revision was dropped and the held
resistor bias kept.

## 22. Leads and speed-ups that did not hold every corner

The attempts below were run on the comparator bench and the rectify bench
with the wire-load estimates of note 20. Turn-off figures are at ss_cold
and 1.0 V unless named. Attempts 4 and 8 ran with the first sizing of the
latch of note 23, whose hold stayed armed for the whole off time as the old
one did.

| attempt | change | result | kept |
|---|---|---|---|
| 1 | lead 2x and a hold that holds BN high until S falls | ss_cold 0.2 ns, 0.10 %; tt PCE 78.0 % (opens 34 ns early); ff_hot 1.8 V PCE 56.9 %, 2.31 V across a device, 44.6 uA | no |
| 2 | lead from a replica of the switch (0.84 um, gate BN) in series with XM2's source | 11.7 ns, because the replica degenerates XM2 and halves the first stage's gain | no |
| 3 | pfet cascodes on XM1 and XM2, gates at VSS or at a second diode | XM2 driven into triode at 1.0 V, 34 ns late at ss_cold; with the diode bias the bias collapsed at ss_cold | no |
| 4 | tail doubled (150 kOhm), with the first latch of note 23 | 7.5 ns, 3.56 %; tt PCE 75.3 %, 14.9 uA; ff_hot 1.8 V two gate pulses | no |
| 5 | sinks tripled while the switch conducts | comparator bench 2.0 ns at ss_cold, two gate pulses at ff_hot | no |
| 6 | XMNB1 0.42/0.15 with the 2 um length on XMNB2 | comparator bench 7.9 ns, ff_hot 9.3 ns late | no |
| 7 | 2 to 8 fF from BN back onto A | comparator bench 9.1 ns at 8 fF | no |
| 8 | lead 1.7x, with the first latch of note 23 | 6.5 ns, 2.70 %; ff_hot two and three gate pulses at 1.2 and 1.8 V | no |

Every lead that holds ss_cold opens the switch 15 to 50 ns early at ff_hot,
where the plate current still flows, and the node then either closes the
switch again or rises to the cold-path diode's drop over VCC. Every
speed-up by current costs control current where it is already largest.

## 23. Hold released once S has fallen

The hold sink now sits in series with a device gated by the latch HL, which
is set while the switch conducts and reset once S falls a threshold below
VDDC. The first sizing (reset pfet 0.42/0.5 against 0.42/4 keepers) did not
reset at tt: HLB stopped at 0.3 V, the hold stayed armed for the whole off
time and the mid level drew 2.5 uA more from VDDC (control current 12.3 uA
against 9.7 uA, PCE 78.2 % against 81.1 % at tt). With a 1/0.15 reset pfet
and 0.42/8 keepers the latch resets in every period. Turn-on at ff_hot and
1.8 V then takes 2.9 ns, and the highest device voltage there falls to
1.907 V (rectify, schematic with the estimates).

## 24. Lead switched by the comparator's overdrive

A lead is needed only where the comparator is slow, and its slowness
follows its overdrive, which node A measures directly: A = VCC - Vsg(XM1)
is 0.22 V at ss_cold and 1.0 V, about 0.6 V at tt and 1.2 V and 1.3 V at
ff_hot and 1.8 V. An inverter on A (0.42/2 pfet, 0.42/0.5 nfet, trip near
0.35 V at VDDC 1.0 V and 0.45 V at 1.2 V) switches a second sink of 0.6x
onto B while A is low, which raises the turn-off lead from 1.4x to 2x. Its long
pull-up sits at its threshold for the A levels of normal operation, so it
draws no measurable crowbar current. With the released hold of note 23 the
rectify bench (schematic with the estimates) gave the figures below.

| corner, VCC | turn-off | reverse charge | PCE | control current | gate pulses | device voltage |
|---|---|---|---|---|---|---|
| ss_cold, 1.0 V | 4.40 ns | 1.14 % | 77.8 % | 6.5 uA | 1 | 1.30 V |
| ss_cold, 1.2 V | -0.10 ns | 0.23 % | 81.9 % | 8.8 uA | 1 | 1.43 V |
| tt, 1.2 V | -6.86 ns | 0.14 % | 81.6 % | 10.0 uA | 1 | 1.42 V |
| ff_hot, 1.2 V | -14.7 ns | 0.16 % | 79.8 % | 12.3 uA | 1 | 1.38 V |
| ff_hot, 1.8 V | -10.5 ns | 0.25 % | 75.5 % | 27.5 uA | 1 | 1.907 V |
| ss_cold, 1.8 V | -0.31 ns | 1.62 % | 76.1 % | 25.1 uA | 2 | 1.968 V |

The last row is a miss: at ss_cold with VCC at 1.8 V the switch closes
twice in a half cycle, as the old comparator did at tt and 1.8 V. The bias
still follows VCC (finding R24), so the control current at 1.8 V is about
twice the 15 uA budget.

## 25. Latch keeper that loaded VDDC in a latched silence

With the latch of note 23 the idle bench at tt read 54 nA at 1.2 V in the
latched state, where the AC node rested at 0.73 V. The reset pfet, gated by
that node, conducted into the armed latch's nfet keeper. A longer reset pfet
(1/0.5) no longer beat the keeper, and the armed state then drew 1.6 uA from
VDDC, which sagged 0.4 V below VCC at 1.8 V. The switch gates followed
VDDC, the switch leaked VCC into the latched node and its comparator stayed
biased (5.7 uA at tt and 1.8 V, 438 nA at 1.2 V). The keeper's low side now
holds only while the tail is biased (an nfet gated by NB in series), and a
pfet gated by H resets the latch once H has discharged. The idle bench then
reads 0.073, 0.090 and 0.20 nA at tt and 1.0, 1.2 and 1.8 V, 0.25 nA at
ss_cold and 16.4 nA at ff_hot (`signoff sim signoff/lapzrect.toml idle
--corner C --schematic`). The comparator before the latch read 0.054,
0.066 and 0.16 nA at tt on the same bench.

## 26. Passive branch after a ramped or dipped drive

The drive that settles 1.0 V, ramped from rest over 60 us, left VCC at
0.27 V at ss_cold and 0.35 V at tt, and a 15% dip of the settled drive for
8 us left it at 0.29 to 0.46 V (`signoff sim signoff/lapzrect.toml
drive_change --corner ss_cold` and `--corner tt` on commit 7e8bc3d,
extracted core). With VCC below a pfet threshold, node A of each comparator
sits near 0 V and the first stage trips only near the crest. The same ramp
at ss_cold, run as a plain deck with 0 V probes in the cold block, showed
VDDC at 0.80 V, where the 2 um crest pfets of the cold block, gated by VCC,
supplied just the 1.36 uA that the core drew from it. At that supply a
3/0.18 pfet passes 0.40 uA (DC sweep at ss, 0 C), so the turn-on edge of
the comparator output and the driver is slow, and each gate closed about
90 ns after the trip, when its AC node was already below VCC. A stepped start escapes because its first crests lift
VDDC to the crest while VCC is near 0.

Each crest pfet is now 64 um wide and in series with a pfet gated by the
opposite AC node. That node is high for most of the half cycle, so VDDC is
not drained back into its own AC node, and the wide pfet keeps charging it
while the crest stands only about a threshold over VCC. In the ramp of
`drive_change` at ss_cold in the sign-off of commit 02213f4 VDDC stays above
0.90 V while VCC passes 0.5 to 0.9 V. Under drive the crest stands
less than a threshold over VCC and the pair is off. A pfet gated by the
opposite node alone also freed the plateau, but it drained VDDC into the
falling AC node in every half cycle, and `signoff sim ... rectify --corner
ff_hot` with that change read 45.2% PCE at 1.8 V.

The 15% dip at ss_cold with VCC settled at 1.0 V still misses its row
(89.0% 30 us after the drive returns, `drive_change` in the same sign-off).
During the dip the crest falls below VCC, the comparators lose their bias,
and the crest pfets recharge VDDC only once VCC has fallen near 0.45 V, a
threshold below the crest. Crest pfets of L 0.15 um (64 and 128 um) lowered
that threshold but lost the active branch in the drive search at ss_cold,
and 32 um blockers gated by the opposite AC node in series with the switch
replicas reached 93.5% (`signoff sim signoff/lapzrect.toml drive_change
--corner ss_cold --at vdd=1.0` with each change). No fix is built.

## 27. Plateau search that restarted the held rail

With the held rail at the crest, the coldstart bench's passive-plateau
search at ss_cold did not settle in six transients, and the bench gave no
cold-start figure in the sign-off of commit 02213f4. VDDC is a top-level
node of the placed rectifier, which the list of carried inner nodes leaves
out, so each transient restarted it at its operating point. It recharged
from the plate and lifted VCC by 1 to 2% in every transient. The plateau
search now carries VDDC and allows eight transients, and at ss_cold it
settles at 0.326 V in the sixth (`signoff sim signoff/lapzrect.toml
coldstart --corner ss_cold`).

## 28. EN read low on the EN-low plateau

At ss_cold, once EN had been held low under drive long enough for VCC to
settle on its EN-low plateau (0.20 V under the drive that settles 1.0 V and
0.33 V under the one that settles 1.2 V), EN tied to VCC never restarted the
rectifier (enable_hold on the extracted core). With EN low the comparators
and drivers draw nothing from VDDC, so VDDC charges to near the crest,
about 0.9 V above VCC. EN was read by an inverter supplied from VDDC, whose
trip rises with VDDC (0.34 V at VDDC 1.2 V, ss, 0 C), so EN at VCC read
low, and nothing then lifted VCC.

EN is now read against VCC itself. Two matched pfets on a rail VM, one gated
by EN and one by VCC, are compared by a 1:10 mirror. VM is fed from VDDC by
a long pfet gated by EN and held above VCC by a pfet diode, so the reference
current follows the feed and not the pfet threshold. With VDDC close to VCC
the feed is off and the mirror carries only leakage, so an nfet gated by EN
pulls the first-stage output down beside it (finding E2). The first-stage
output drives only short gates, because a gate of l = 8 um on it coupled the
ripple of VDDC into the node and pumped it high.

## 29. Second silent state with VDDC below VCC

With the revised EN reader, the idle bench at ff_hot with VCC at 1.8 V read
56.6 uA in both latched copies (clean-clone CI run of commit 5a4274c). The
operating point that starts those copies put VDDC 0.4 V below VCC. The pass
pfet XMHS, gated by BN at VDDC, then charges the held node H from the
latched AC node at VCC, the tail runs, the first stage rests at a mid level
and its output gate draws from VDDC, which the 0.5 MOhm tie from VCC cannot
lift. Started with VDDC at VCC, the same deck settles at 22.3 nA. No fix is
built yet. H must not charge from S while VDDC is below VCC, or VDDC must
be held at VCC in silence against the comparator's load.
