* ----------------------------------------------------------------------------
* lapzrect.spice  Rectifier top level, core and cold-start path
* ----------------------------------------------------------------------------
* lapzrect_core and lapzrect_cold come from the netlist of the leaf cells,
* schematic or extracted, so this file includes neither.

.subckt lapzrect ACP ACN VCC VSS EN

* SP, SN, VHP, VHN and VDDC are tied here with plain wires
XCORE  ACP  ACN  ACP  ACN  VCC  VCC  VCC  VCC  VB   EN   GP   GN   VSS  lapzrect_core
XCOLD  ACP  ACN  VCC  VB   VSS  lapzrect_cold

.ends lapzrect
