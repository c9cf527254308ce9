* ----------------------------------------------------------------------------
* lapzrect.spice  Rectifier top level, core and cold-start path
* ----------------------------------------------------------------------------
* lapzrect_core and lapzrect_cold come from the netlist of the leaf cells,
* schematic or extracted, so this file includes neither.

.subckt lapzrect ACP ACN VCC VSS EN

* SP, SN, VHP and VHN are tied here, and the wells VB share the held rail VDDC
XCORE  ACP  ACN  ACP  ACN  VCC  VCC  VCC  VDDC VDDC EN   GP   GN   VSS  lapzrect_core
XCOLD  ACP  ACN  VCC  VDDC GP   GN   VSS  lapzrect_cold

.ends lapzrect
