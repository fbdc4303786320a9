* Model parameters: input rectifier passive path at a cold start
* ---------------------------------------------------------------------------
* model_rectifier_passive.sp   Passive path on the coil, EMF ramped
* ---------------------------------------------------------------------------

.param level=0.45 vref=1.2

* rails of a cold start: VDDH on VIN, active path held off
vvin   vin    0    {level}
vvddh  vddh   0    {level}
vvref  vref   0    {vref}
vvout  vout   0    0

* coil between AC1 and AC2, EMF ramped from zero to 0.3 V above VIN
* The loop closes through the bridge alone, as on the harvester, and 1 GOhm
* to ground gives the coil a DC level.
vemf   emf    ac2    pwl(0 0 2u 0 122u {level + 0.3})
rcoil  emf    coil   10
lcoil  coil   coilm  0.5m
vcoil  coilm  ac1    0
rfloat ac2    0      1g

xrect  ac1 ac2 vin vddh 0 vout vref 0   input_rectifier

.save v(ac1) v(ac2) i(vcoil) i(vvin)

.control
set num_threads=1
tran 20n 122u 0 100n
write model_rectifier_passive.raw
rusage totalcputime
.endc
.end
