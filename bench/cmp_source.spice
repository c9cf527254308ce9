* ----------------------------------------------------------------------------
* cmp_source.spice  Sensed-node source of the comparator benches
* ----------------------------------------------------------------------------

* While the switch conducts, S divides between the source and the switch,
* so the source ramps (rsource + ron) / ron faster than S is meant to fall.
* With ron at its tt value S falls through VCC at slope there, and a slower
* switch at ss_cold gives a steeper S, as in the rectifier.

.param rsource    = 100
.param ron        = 60
.param rise       = 25e6
.param slope      = 1e6
.param ramp       = {slope * (rsource + ron) / ron}
.param drop       = 100e6
.param approach   = 0.1
.param ramp_lead  = 25n
.param ramp_after = 60n
.param period     = {1 / fdrive}

* The first startup periods ride lift higher, as the AC node does before
* the switches take over, so that a tail bias held from S can build up.
.param startup = 4
.param lift    = 0.4

.subckt cmp_source S level=1.2 top=0.5
.param t_near  = {(level - approach) / drop}
.param t_top   = {t_near + (approach + top) / rise}
.param t_ramp  = {t_top + (top - ramp * ramp_lead) / drop}
.param t_after = {t_ramp + ramp_lead + ramp_after}
.param t_low   = {t_after + (level - ramp * ramp_after) / drop}
VLIFT   LIFT   0    pwl(0 {lift} {startup * period - 20n} {lift} {startup * period} 0)
VSOURCE SOURCE LIFT pwl(0 0 {t_near} {level - approach} {t_top} {level + top}
+                       {t_ramp} {level + ramp * ramp_lead}
+                       {t_after} {level - ramp * ramp_after} {t_low} 0 {period} 0) r=0
RSOURCE SOURCE S    {rsource}
.ends cmp_source
