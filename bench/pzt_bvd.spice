* ----------------------------------------------------------------------------
* pzt_bvd.spice  Butterworth-Van Dyke model of the PZT-5A plate
* ----------------------------------------------------------------------------
* Plate 1 x 1 mm, 0.47 mm thick, thickness mode, series resonance 4.0 MHz.
*
* C0   clamped permittivity 830 e0 over 1 mm2 and 0.47 mm          15.64 pF
* Cm   C0 ((fp/fs)^2 - 1), fp from kt = 0.49 by
*      kt^2 = (pi/2)(fs/fp) tan((pi/2)(fp - fs)/fp), fp = 4.485 MHz   4.018 pF
* Lm   1 / ((2 pi fs)^2 Cm)                                         0.3941 mH
* Rm   2 pi fs Lm / Qm                                              456.6 Ohm
*      Qm combines the material's 75 with radiation from one face
*      into tissue, pi Zp / (2 Zt) = 30.5, with Zp = 7750 kg/m3 x
*      3760 m/s (2 fs t) = 29.1 MRayl and Zt = 1.5 MRayl, so Qm = 21.7
*
* The drive is a sine of the given amplitude and phase (degrees) in series
* with the motional branch. current (through Lm) and voltage (across Cm) set
* the motional state at t = 0, so that a search can start each transient
* where the last one crossed zero, instead of ringing the plate up from rest,
* which takes microseconds and drains the store. kick adds a sine in phase
* with the drive that decays by e over kick_periods, to lift the first crests.
* The drive's envelope rises linearly from ramp_start over ramp_time. BENV
* adds the drive times the envelope less one, so the defaults leave it at
* exactly 0 V.

.subckt pzt_bvd ACP ACN amplitude=1 frequency=4e6 phase=0 current=0 voltage=0 kick=0 kick_periods=3
+      ramp_start=-1 ramp_time=1e-9
C0     ACP  ACN  15.64p
VDRV   DRV0 ACN  sin(0 {amplitude} {frequency} 0 0 {phase})
VKICK  DRV1 DRV0 sin(0 {kick} {frequency} 0 {frequency / kick_periods} {phase})
BENV   DRV  DRV1 v = {amplitude} * (min(1, max(0, (time - {ramp_start}) / {ramp_time})) - 1)
+      * sin(6.283185307 * {frequency} * time + {phase} * 0.0174532925)
RM     DRV  M1   456.6
LM     M1   M2   0.3941m
CM     M2   M3   4.018p

* Initial state, a step in parallel with Lm and one in series with Cm. The
* operating point leaves Cm holding the drive's value at t = 0, which the
* second step takes back.
IM0    M1   M2   pwl(0 0 10p {current})
VM0    M3   ACP  pwl(0 0 10p {voltage - (amplitude + kick) * sin(phase * 0.0174532925)})
.ends pzt_bvd
