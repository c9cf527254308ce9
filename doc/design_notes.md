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
schematic idle current at tt is 0.05 nA (`bench/idle.sp`).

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

## 8. Late turn-off at ss_cold, 1.0 V, and at ff_hot (open)

At ss_cold with VCC settled at 1.0 V the schematic turns off 15.6 ns after SP
falls through VCC, and reverse charge is 15.7% of forward charge, against
limits of 10 ns and 5%. At the same corner with VCC at 1.2 V the figures are
7.0 ns and 4.5%. Before the driver was widened for cold start (note 9) they
were 13.6 ns and 12.8% at 1.0 V. The tail current is set by (H - Vgs)/R, and
at 1.0 V and 0 C the mirror's Vgs of about 0.7 V leaves it near 0.45 uA, half
of its value at tt. At ff_hot the switch turns off 18.4 ns late with VCC at
1.2 V (24.4% reverse charge) and 48.8 ns late at 1.8 V (84%, PCE 58.1%),
although no row binds there. At ff_hot the first stage's gain falls to about
6, and its output B rests at the reference gate voltage A (0.78 V at 1.2 V)
when S equals VCC, while the NAND that follows switches near half of VDDC, so B
must fall by a further 30 mV of input, and more at 1.8 V.

Attempt 1 added a second stage, a copy of the reference branch (M5 and M6),
so that the output switched where B crossed A. With the 1 uA stage current its
output took 10 ns to fall at turn-on and 5 ns to rise at turn-off. At tt the
turn-on delay went from 6.2 to 14.9 ns, the turn-off delay from 0.2 to 6.7 ns
and PCE from 86.8% to 78.7%, so it was taken out. The next attempt is a tail
that depends less on VCC together with a first stage of higher output
resistance.

## 9. Cold start stalls at tt and ss_cold (open)

From rest at the drive that settles 1.2 V, VCC reaches 1.0 V in 4.2 us at
ff_hot but holds at 0.64 V at tt and 0.48 V at ss_cold for the whole 600 us
(`bench/coldstart`, schematic). These are the passive plateaus with EN low,
0.66 V and 0.48 V, so the active path never takes over. At tt with VCC at
0.64 V the comparator decides in time, but its output needs 70 ns to rise
through the NAND's series pull-down and the 1 um output pfet, and the gate
pulse arrives about 110 ns late, while ACP is low. Below about 0.45 V the
comparator's reference collapses and the gates pulse while ACP is below VCC,
which the small gate drive keeps to about 0.02 pC of reverse charge per
period. Widening the driver's stage-2 pull-up from 3 to 12 um and the
comparator's output stage to 3 um let the pulse through the driver, but the
chain is still too slow near the threshold of L 0.18 um pfets. This is the
first attempt of three. Takeover needs either a logic path that works at
0.55 V (tt) and 0.38 V (ss_cold), or a passive path with a lower drop than
the 0.7 to 0.9 V of a pfet diode, and the next attempt will weigh both.

Note also that takeover_vcc_v, the VCC at the first gate pulse, reads 0.30 V
at tt because of the early wrong-time pulses, so plateau_margin_v overstates
the margin where start-up stalls.
