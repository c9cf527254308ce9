lapzrect idle current with the source silent
* ----------------------------------------------------------------------------
* idle.sp  Supply current with the plate silent
* ----------------------------------------------------------------------------

.include ip/lapzrect.spice
.include bench/pzt_bvd.spice

.param fdrive=4e6
.option method=trap xmu=0.45

* VCC held, no store or load, EN high
VVCC   vcc  0    {vdd}
XPZT   acp  acn  pzt_bvd amplitude=0 frequency={fdrive}
XDUT   acp  acn  vcc  0  vcc  lapzrect

* The AC nodes float on the plate's C0 and settle through pA of leakage, so
* the transient runs for milliseconds before the current is averaged.
.tran 1u 10m
.meas tran supply_a avg i(VVCC) from=8m to=10m
.meas tran idle_na param='-supply_a * 1e9'

.end
