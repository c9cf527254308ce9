* ----------------------------------------------------------------------------
* lapzrect_core.spice  Comparators, drivers and the four switches
* ----------------------------------------------------------------------------

.include lapzrect_cmp.spice
.include lapzrect_drv.spice
.include lapzrect_hsw.spice
.include lapzrect_lsw.spice

.subckt lapzrect_core ACP ACN SP SN VCC VHP VHN VDDC VB EN GP GN VSS

* P side, conducts while ACP is above VCC
XCMPP  SP   VCC  VDDC EN   CP   VSS  lapzrect_cmp
XDRVP  CP   GP   VDDC VSS  lapzrect_drv
XHSP   ACP  VHP  GP   VB   lapzrect_hsw

* N side
XCMPN  SN   VCC  VDDC EN   CN   VSS  lapzrect_cmp
XDRVN  CN   GN   VDDC VSS  lapzrect_drv
XHSN   ACN  VHN  GN   VB   lapzrect_hsw

XLS    ACP  ACN  VSS  lapzrect_lsw

.ends lapzrect_core
