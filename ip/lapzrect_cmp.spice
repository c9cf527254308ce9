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
* Hold after opening
* ----------------------------------------------------------------------------
* While the switch is off a second sink of 4x loads B, which raises the
* turn-on threshold by about 45 mV. After an early opening the plate lifts S
* above VCC again, and a 1.5x sink let the switch close twice in a half
* cycle at ff_hot.

XMX    HX   NB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58
XMXS   B    BN   HX   VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58

* ----------------------------------------------------------------------------
* EN in the VDDC domain
* ----------------------------------------------------------------------------
* EN is tied to VCC, which sits up to 0.7 V below VDDC during a start. The
* first inverter is ratioed about 3000:1 so that EN at 0.4 V still reads
* high, and its pull-up is off once VDDC settles at VCC.

XMEI3  EP   EN   VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.42 l=8    ad=0.122 as=0.122 pd=1.42  ps=1.42
XMEI1  ENB  EN   EP   VDDC sky130_fd_pr__pfet_01v8 w=0.42 l=8    ad=0.122 as=0.122 pd=1.42  ps=1.42
XMEI2  ENB  EN   VSS  VSS  sky130_fd_pr__nfet_01v8 w=12   l=0.15 ad=3.48  as=3.48  pd=24.58 ps=24.58
XMEJ1  ENH  ENB  VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMEJ2  ENH  ENB  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42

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
