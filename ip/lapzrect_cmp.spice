* ----------------------------------------------------------------------------
* lapzrect_cmp.spice  Common-gate comparator biased from its sensed node
* ----------------------------------------------------------------------------

.subckt lapzrect_cmp S VCC VDDC EN OUT VSS

* ----------------------------------------------------------------------------
* Tail bias held from S
* ----------------------------------------------------------------------------
* H is charged from S while the switch conducts and decays through RB in
* about 1 us once the carrier stops, so a silent source costs no bias. A
* diode alone would leave H half a volt below the crest.

* start-up path, a diode from S
XMH    H    H    S    H    sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
* pass device on while BN is low, so H tracks S at VCC with no drop
XMHS   H    BN   S    H    sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
* 1.7 pF against 600 kOhm gives the 1 us hold
XCH    H    VSS  sky130_fd_pr__cap_mim_m3_1 w=29 l=29
* bias cut with EN low, a pfet at the top keeps the mirror free of its drop
XMEN   RT   ENB  H    H    sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
* 1 uA at tt 1.2 V with H at VCC
XRB    RT   NB   VSS  sky130_fd_pr__res_high_po w=0.35 l=600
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
* 1.2x the reference sink, so the output falls while S is still a few mV
* above VCC. This lead makes up for the comparator and driver delay.
XM4    B    NB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=2.4  l=2    ad=0.7   as=0.7   pd=5.38  ps=5.38

* ----------------------------------------------------------------------------
* Hold after opening
* ----------------------------------------------------------------------------
* While the switch is off a second sink of 1.5x loads B, which raises the
* turn-on threshold by about 30 mV. The turn-off kick of the switch lifts S
* by up to 22 mV and cannot close it again.

XMX    HX   NB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=3    l=2    ad=0.87  as=0.87  pd=6.58  ps=6.58
XMXS   B    BN   HX   VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58

* ----------------------------------------------------------------------------
* Output gate with EN
* ----------------------------------------------------------------------------

XMEI1  ENB  EN   VDDC VDDC sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMEI2  ENB  EN   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42

* strong pull-up, BN rising is the turn-off edge
XMNA1  BN   B    VDDC VDDC sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMNA2  BN   EN   VDDC VDDC sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMNB1  BN   B    NX   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XMNB2  NX   EN   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
* strong pull-down, OUT falling is the turn-off edge, pfet off at idle
XMO1   OUT  BN   VDDC VDDC sky130_fd_pr__pfet_01v8 w=3    l=0.18 ad=0.87  as=0.87  pd=6.58  ps=6.58
XMO2   OUT  BN   VSS  VSS  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58

.ends lapzrect_cmp
