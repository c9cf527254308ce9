* ----------------------------------------------------------------------------
* lapzrect_lsw.spice  Cross-coupled NMOS low-side pair
* ----------------------------------------------------------------------------

.subckt lapzrect_lsw ACP ACN VSS

* 60 um for about 25 Ohm at 1.2 V gate drive, gate charge comes from the PZT
XMLP ACP ACN VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=6.96 ps=14.06
XMLN ACN ACP VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=6.96 ps=14.06

.ends lapzrect_lsw
