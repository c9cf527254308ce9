lapzrect comparator trip offset, delays and bias under its driver and switch
* ----------------------------------------------------------------------------
* cmp.sp  Comparator timing and bias at two operating points
* ----------------------------------------------------------------------------

* The held rail stands below the AC crest on the passive plateau of a
* start, and the plateau point runs the control at 0.95 V.
.param plateau_vcc  = 0.5
.param plateau_vddc = 0.95

* children of lapzrect_core, which the deck does not place
.include ip/lapzrect_cmp.spice
.include ip/lapzrect_drv.spice
.include ip/lapzrect_hsw.spice

* ----------------------------------------------------------------------------
* Sensed node
* ----------------------------------------------------------------------------

.include bench/cmp_source.spice

.param periods = 16

* The source stops rising top above VCC, 20 ns after S passes VCC at the
* supply point, so that a slow turn-on still meets a rising S. The plateau
* point rises to the AC crest that the passive path leaves (1.35 V).
.param top_vdd     = 0.5
.param top_plateau = {1.35 - plateau_vcc}

* ----------------------------------------------------------------------------
* Supply point, VDDC at VCC
* ----------------------------------------------------------------------------

VVCC      vcc            0              {vdd}
VVDDC     vddc           0              {vdd}
XSOURCE   sense          cmp_source     level={vdd} top={top_vdd}
XCMP      sense          vcc            vddc           vcc            out           0 lapzrect_cmp
XDRV      out            gate           vddc           0              lapzrect_drv
XHSW      sense          vcc            gate           vddc           lapzrect_hsw

* ----------------------------------------------------------------------------
* Passive plateau
* ----------------------------------------------------------------------------

VVCCP     vcc_plateau    0              {plateau_vcc}
VVDDCP    vddc_plateau   0              {plateau_vddc}
XSOURCEP  sense_plateau  cmp_source     level={plateau_vcc} top={top_plateau}
XCMPP     sense_plateau  vcc_plateau    vddc_plateau   vcc_plateau    out_plateau   0 lapzrect_cmp
XDRVP     out_plateau    gate_plateau   vddc_plateau   0              lapzrect_drv
XHSWP     sense_plateau  vcc_plateau    gate_plateau   vddc_plateau   lapzrect_hsw

* ----------------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------------
* Gear, because the damped trapezoidal rule rings on S for tens of ns after
* the switch opens, while S is read through VCC at 1 mV/ns.

* S, VCC, VDDC and EN pin currents
.probe i(xcmp:1)  i(xcmp:2)  i(xcmp:3)  i(xcmp:4)
.probe i(xcmpp:1) i(xcmpp:2) i(xcmpp:3) i(xcmpp:4)
.save v(sense) v(vcc) v(vddc) v(out) v(gate)
.save v(sense_plateau) v(vcc_plateau) v(vddc_plateau) v(out_plateau) v(gate_plateau)

.option method=gear
.tran 50p {periods * period} {(periods - 2) * period} 200p

* ----------------------------------------------------------------------------
* Records
* ----------------------------------------------------------------------------
* 15 digits, because the steps around a source corner are shorter than the
* default 10 digits resolve, which would repeat a time.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
run

let sense  = v(sense)
let vcc    = v(vcc)
let vddc   = v(vddc)
let out    = v(out)
let gate   = v(gate)
let isense = xcmp:s#branch
let ivcc   = xcmp:vcc#branch
let ivddc  = xcmp:vddc#branch
let ien    = xcmp:en#branch
wrdata cmp_vdd.txt sense vcc vddc out gate isense ivcc ivddc ien

let sense  = v(sense_plateau)
let vcc    = v(vcc_plateau)
let vddc   = v(vddc_plateau)
let out    = v(out_plateau)
let gate   = v(gate_plateau)
let isense = xcmpp:s#branch
let ivcc   = xcmpp:vcc#branch
let ivddc  = xcmpp:vddc#branch
let ien    = xcmpp:en#branch
wrdata cmp_plateau.txt sense vcc vddc out gate isense ivcc ivddc ien
.endc

.end
