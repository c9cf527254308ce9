* ----------------------------------------------------------------------------
* lapzrect_drv.spice  Tapered inverter chain to a high-side gate
* ----------------------------------------------------------------------------
* Each stage is skewed toward the turn-off edge (OUT rising), but the
* turn-on edge must still pass at VDDC near 0.6 V during cold start, where a
* 3 um stage-2 pull-up left D2 at 0.13 V. The stage-2 pfet is off at idle and
* uses L 0.18 um, because at 0.15 um its off-current would spend a tenth of
* the idle budget.

.subckt lapzrect_drv IN OUT VDDC VSS

* stage 1, about 8 fF of input
XMP1   D1   IN   VDDC VDDC sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
XMN1   D1   IN   VSS  VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58

* stage 2, taper of 3
XMP2   D2   D1   VDDC VDDC sky130_fd_pr__pfet_01v8 w=12   l=0.18 nf=2 ad=1.74 as=3.48 pd=1.16 ps=13.16
XMN2   D2   D1   VSS  VSS  sky130_fd_pr__nfet_01v8 w=6    l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58

* stage 3 drives about 0.4 pF of switch gate in under 1 ns
XMP3   OUT  D2   VDDC VDDC sky130_fd_pr__pfet_01v8 w=24   l=0.15 nf=4 ad=3.48 as=5.22 pd=2.32 ps=13.74
XMN3   OUT  D2   VSS  VSS  sky130_fd_pr__nfet_01v8 w=8    l=0.15 nf=2 ad=1.16 as=2.32 pd=1.16 ps=9.16

.ends lapzrect_drv
