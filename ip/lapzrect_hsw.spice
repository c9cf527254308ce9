* ----------------------------------------------------------------------------
* lapzrect_hsw.spice  PMOS high-side power switch
* ----------------------------------------------------------------------------

.subckt lapzrect_hsw AC VH G VB

* 160 um for 60 Ohm at tt 1.2 V, L 0.18 um to cut off-current 30x below L 0.15
XMHS AC G VH VB sky130_fd_pr__pfet_01v8 w=160 l=0.18 nf=16 ad=23.2 as=26.1 pd=9.28 ps=25.22

.ends lapzrect_hsw
