* Model parameters: input rectifier passive path at a cold start
* ---------------------------------------------------------------------------
* model_rectifier_passive.sp   Passive path on a voltage ramp
* ---------------------------------------------------------------------------

.param level=0.45 vref=1.2

* rails of a cold start: VDDH on VIN, active path held off
vvin   vin    0    {level}
vvddh  vddh   0    {level}
vvref  vref   0    {vref}
vvout  vout   0    0
vrun   run    0    0

* AC2 at ground, AC1 ramped from ground to 150 mV above VIN
vac2   ac2    0    0
vac1   ac1    0    pwl(0 0 2u 0 62u {level + 0.15})

xrect  ac1 ac2 vin vddh run vout vref 0   input_rectifier

.save v(ac1) i(vac1) i(vvin)

.control
set num_threads=1
tran 20n 62u 0 100n
write model_rectifier_passive.raw
rusage totalcputime
.endc
.end
