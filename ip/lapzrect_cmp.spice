* ----------------------------------------------------------------------------
* lapzrect_cmp.spice  Common-gate comparator biased from its sensed node
* ----------------------------------------------------------------------------

.subckt lapzrect_cmp S VCC VDDC EN OUT VSS

* ----------------------------------------------------------------------------
* Tail bias held from S
* ----------------------------------------------------------------------------
* H is charged from S only while S stands a pfet threshold above VCC (the
* passive crest of a start) or while the switch conducts, and it decays
* through RB in about 0.5 us. A latched AC node resting at VCC in silence
* therefore leaves the comparator unbiased. Both wells sit on VDDC, because
* a well on S or H would discharge H through its drain junction.

* start, conducts only above VCC plus one threshold
XMHG   H    VCC  S    VDDC sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
* pass device on while BN is low, so H tracks S at VCC with no drop
XMHS   H    BN   S    VDDC sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
* 1.7 pF against 300 kOhm gives the 0.5 us hold
XCH    H    VSS  sky130_fd_pr__cap_mim_m3_1 w=29 l=29
* bias cut with EN low, a pfet at the top keeps the mirror free of its drop
XMEN   RT   ENB  H    H    sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
* about 2 uA at tt 1.2 V and 1 uA at ss_cold 1.0 V, where the delay binds
XRB    RT   NB   VSS  sky130_fd_pr__res_high_po_0p35 l=300
* long mirror devices for matching and low headroom
XMB    NB   NB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58

* ----------------------------------------------------------------------------
* Common-gate pair
* ----------------------------------------------------------------------------

* L 0.15 um because the pfet threshold climbs to 1 V at long L, which would
* leave the sinks no headroom at VCC 1.0 V
XM1    A    A    VCC  VCC  sky130_fd_pr__pfet_01v8 w=8    l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58
XM2    B    A    S    S    sky130_fd_pr__pfet_01v8 w=8    l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58
XM3    A    NB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58
* 1.4x the reference sink, so B falls while S is still about 8 mV above
* VCC. This lead keeps the switch open when S rests at VCC in silence, and
* a larger one closes the switch twice in a half cycle at ff_hot.
XM4    B    NB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=2.8  l=2    ad=0.81  as=0.81  pd=6.18  ps=6.18

* ----------------------------------------------------------------------------
* Lead at low overdrive
* ----------------------------------------------------------------------------
* A second sink raises the turn-off lead to 2x while LO is high. LO is an inverter
* on A, so it is high only while A = VCC - Vsg(XM1) is small against VDDC,
* where the comparator has little overdrive and turns off late (ss_cold at
* 1.0 V, A near 0.22 V). At tt and ff_hot A sits 0.6 to 1.3 V up and this lead
* stays 1.4x, because 2x opened the switch 50 ns early at ff_hot and 1.8 V.

XMLD   B    LO   BL   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
* 0.6x of the reference sink, same length for matching
XMLS   BL   NB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.2  l=2    ad=0.348 as=0.348 pd=2.98  ps=2.98
* L 2 um keeps the pull-up near its threshold, so LO draws no crowbar at
* the A levels of normal operation. It trips near A = 0.35 V at VDDC 1.0 V.
XMLP   LO   A    VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.122 as=0.122 pd=1.42  ps=1.42
XMLN   LO   A    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* Hold after opening
* ----------------------------------------------------------------------------
* After each opening a 4x sink loads B, which raises the threshold by about
* 45 mV, so the switch's own kick and the plate's lift of S after an early
* opening cannot close it again. The latch HL arms the hold while the switch
* conducts and drops it once S has fallen a threshold below VDDC, so the next
* rise of S meets the comparator's own threshold. A hold kept for the whole
* off time made turn-on 10 ns late and set the 1.97 V crest at ff_hot.

XMX    HX   NB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58
XMXL   HY   HL   HX   VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XMXS   B    BN   HY   VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58

* set while OUT is high, that is while the switch conducts
XMSET  HLB  OUT  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
* reset once S is a threshold below VDDC; it must beat the 0.42/8 keeper,
* which a 0.42/0.5 device did not at tt (HLB stuck at 0.3 V)
XMRST  HLB  S    VDDC VDDC sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
* Reset while H is discharged. In a latched silence S can rest at 0.5 to
* 0.7 V, where XMRST conducts tens of nA into an armed latch's keeper.
XMRH   HLB  H    VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMHL1  HL   HLB  VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMHL2  HL   HLB  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
* Weak keepers. The low side holds only while the tail is biased, because
* an armed keeper against a half-on reset drew 1.6 uA from VDDC in a
* latched silence at 1.8 V, and VDDC then sagged 0.4 V below VCC.
XMKP   HLB  HL   VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.42 l=8    ad=0.122 as=0.122 pd=1.42  ps=1.42
XMKN   HLB  HL   KN   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=8    ad=0.122 as=0.122 pd=1.42  ps=1.42
XMKB   KN   NB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.122 as=0.122 pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* EN in the VDDC domain
* ----------------------------------------------------------------------------
* EN is tied to VCC, and with EN low VDDC charges to near the AC crest, up to
* 0.9 V above VCC at ss_cold. EN is therefore read against VCC itself. Two
* matched pfets from VM, one gated by EN and one by VCC, are compared by a
* 1:10 mirror, so that EN tied to VCC reads high at every corner, VCC and
* VDDC. EN at 0 V reads low once VCC is above 0.1 to 0.36 V, depending on
* VDDC and the corner.

* feed of VM, full on with EN low and weak with EN at VCC
XMVF   VM   EN   VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.42 l=8    ad=0.122 as=0.122 pd=1.42  ps=1.42
* diode from VM to VCC, four times the reference pfet, so that the
* reference current follows the feed and not the pfet threshold
XMVC   VCC  VCC  VM   VM   sky130_fd_pr__pfet_01v8 w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
* matched pair in the VM well, 4 um2 each for matching
XMER1  ENR  EN   VM   VM   sky130_fd_pr__pfet_01v8 w=1    l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMER2  ER   VCC  VM   VM   sky130_fd_pr__pfet_01v8 w=1    l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58
* 1:10 mirror, short so that ER and ENR settle within a few microseconds
XMER3  ER   ER   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.3  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMEI2  ENR  ER   VSS  VSS  sky130_fd_pr__nfet_01v8 w=10   l=0.3  ad=2.9   as=2.9   pd=20.58 ps=20.58
* EN-gated pull-down, so that ENR falls at once when VDDC is near VCC
* and the mirror carries only leakage
XMEL   ENR  EN   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
* ENR high is VM, below VDDC, so the pull-up is weakened by a long device
* with its gate on VSS. ENR drives only short gates, because an l = 8 um
* gate on ENR coupled the ripple of VDDC into it and pumped it high.
XMEJ3  EJ   VSS  VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.42 l=8    ad=0.122 as=0.122 pd=1.42  ps=1.42
XMEJ1  ENH  ENR  EJ   VDDC sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMEJ2  ENH  ENR  VSS  VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
* full swing for the bias cut, whose source H can sit at VDDC
XMEK1  ENB  ENH  VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMEK2  ENB  ENH  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* Output gate with EN
* ----------------------------------------------------------------------------
* The B input trips above half of VDDC, nearer the level that B holds when S
* equals VCC (one pfet Vsg below VCC). A mid-rail trip kept the switch
* closed 50 ns into reverse current at ff_hot and VCC 1.8 V.

* strong pull-up, BN rising is the turn-off edge
XMNA1  BN   B    VDDC VDDC sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMNA2  BN   ENH  VDDC VDDC sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
* Weak pull-down raises the trip point. At L 1 um the latched silence at
* ff_hot (S at VCC, 1.8 V) held B above the trip and the switch closed.
XMNB1  BN   B    NX   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.122 as=0.122 pd=1.42  ps=1.42
XMNB2  NX   ENH  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
* strong pull-down, OUT falling is the turn-off edge, pfet off at idle
XMO1   OUT  BN   VDDC VDDC sky130_fd_pr__pfet_01v8 w=3    l=0.18 ad=0.87  as=0.87  pd=6.58  ps=6.58
XMO2   OUT  BN   VSS  VSS  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58

.ends lapzrect_cmp
