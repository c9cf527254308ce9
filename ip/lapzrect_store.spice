* ----------------------------------------------------------------------------
* lapzrect_store.spice  1 nF MIM store outside the core
* ----------------------------------------------------------------------------

.subckt lapzrect_store VCC VSS

* 556 units of 30 x 30 um at 2 fF/um2
XCS    VCC  VSS  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=556

.ends lapzrect_store
