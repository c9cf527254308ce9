* ----------------------------------------------------------------------------
* lapzrect_cold.spice  Passive PMOS-diode path and dynamic bulk selector
* ----------------------------------------------------------------------------

.subckt lapzrect_cold ACP ACN VCC VB VSS

* ----------------------------------------------------------------------------
* Diodes from each AC node to VCC
* ----------------------------------------------------------------------------
* L 0.18 um, since the pfet threshold rises to near 1 V at L 0.5 um. The
* switches, held at VDDC, add their own width as diodes once VDDC is up.

XDP    VCC  VCC  ACP  VB   sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDN    VCC  VCC  ACN  VB   sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ----------------------------------------------------------------------------
* Bulk selector, VB follows the highest of ACP, ACN and VCC
* ----------------------------------------------------------------------------

* wider than the VCC side so VB follows an AC crest
XSP    VB   VCC  ACP  VB   sky130_fd_pr__pfet_01v8 w=4  l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSN    VB   VCC  ACN  VB   sky130_fd_pr__pfet_01v8 w=4  l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSCP   VB   ACP  VCC  VB   sky130_fd_pr__pfet_01v8 w=2  l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSCN   VB   ACN  VCC  VB   sky130_fd_pr__pfet_01v8 w=2  l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends lapzrect_cold
