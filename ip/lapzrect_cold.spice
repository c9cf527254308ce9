* ----------------------------------------------------------------------------
* lapzrect_cold.spice  Passive PMOS-diode path and held well rail
* ----------------------------------------------------------------------------

.subckt lapzrect_cold ACP ACN VCC VDDC GP GN VSS

* ----------------------------------------------------------------------------
* Diodes from each AC node to VCC
* ----------------------------------------------------------------------------
* L 0.18 um, since the pfet threshold rises to near 1 V at L 0.5 um

XDP    VCC  VCC  ACP  VDDC sky130_fd_pr__pfet_01v8 w=20   l=0.18 ad=5.8   as=5.8   pd=40.58 ps=40.58
XDN    VCC  VCC  ACN  VDDC sky130_fd_pr__pfet_01v8 w=20   l=0.18 ad=5.8   as=5.8   pd=40.58 ps=40.58

* ----------------------------------------------------------------------------
* Held rail VDDC, the wells and the control supply
* ----------------------------------------------------------------------------
* Each AC crest charges VDDC through a pfet gated by VCC (XMVP, XMVN) in
* series with a pfet gated by the opposite AC node (XMBP, XMBN). The low-side
* pair holds that node near VSS at the crest, and it is high for the rest of
* the half cycle, so VDDC is not drained back into its own AC node and holds
* near the crest from rest and on the passive plateau. Under drive the crest
* stands less than a threshold over VCC, so the pair is off.

* 64 um holds VDDC above 0.9 V at ss_cold while VCC passes 0.5 to 0.9 V,
* where the crest stands only about a threshold over VCC and the control
* draws over 1 uA from VDDC
XMVP   MVP  VCC  ACP  VDDC sky130_fd_pr__pfet_01v8 w=64   l=0.18 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMBP   VDDC ACN  MVP  VDDC sky130_fd_pr__pfet_01v8 w=64   l=0.18 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMVN   MVN  VCC  ACN  VDDC sky130_fd_pr__pfet_01v8 w=64   l=0.18 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMBN   VDDC ACP  MVN  VDDC sky130_fd_pr__pfet_01v8 w=64   l=0.18 ad=18.56 as=18.56 pd=128.58 ps=128.58

* Under drive the switch gates also close these replicas, so VDDC follows
* the conducting AC node. 16 um recharges the hold within a few ns of
* every opening.
XMRP   VDDC GP   ACP  VDDC sky130_fd_pr__pfet_01v8 w=16   l=0.18 ad=4.64  as=4.64  pd=32.58 ps=32.58
XMRN   VDDC GN   ACN  VDDC sky130_fd_pr__pfet_01v8 w=16   l=0.18 ad=4.64  as=4.64  pd=32.58 ps=32.58

* in silence VDDC rests at VCC, through about 0.5 MOhm at 1.2 V
XMLK   VDDC VSS  VCC  VDDC sky130_fd_pr__pfet_01v8 w=0.42 l=8    ad=0.122 as=0.122 pd=1.42  ps=1.42

* 10 pF hold
XCV    VDDC VSS  sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* ----------------------------------------------------------------------------
* Wire loads, estimates while the block is not drawn
* ----------------------------------------------------------------------------

CWV    VDDC VSS  40f
CWP    ACP  VSS  20f
CWN    ACN  VSS  20f

.ends lapzrect_cold
