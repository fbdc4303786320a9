* Model parameters: input rectifier over-voltage stop thresholds and turn-off
* ---------------------------------------------------------------------------
* model_rectifier_stop.sp   Over-voltage stop on a slow VIN triangle
* ---------------------------------------------------------------------------

.param hold=1.40 vref=1.2 vout_level=2.4

* VIN from 0.62 to 0.78 V and back at 0.5 mV/us, slow against the stop's
* own response, with VOUT regulated
vvin   vin    0    pwl(0 0.62 20u 0.62 340u 0.78 360u 0.78 680u 0.62)
vvddh  vddh   0    {hold}
vvref  vref   0    {vref}
vvout  vout   0    {vout_level}
vrun   run    0    pwl(0 0 1u {hold})

* coil on a steady 0.95 V, so that the active path conducts when the stop sets
vdrive drive  0    0.95
rcoil  drive  coil 10
lcoil  coil   coilm 0.5m
vcoil  coilm  ac1  0
vac2   ac2    0    0

xrect  ac1 ac2 vin vddh run vout vref 0   input_rectifier

.save v(vin) v(xrect.stop) i(vcoil)

.control
set num_threads=1
tran 0.5u 680u 0 2u
write model_rectifier_stop.raw
rusage totalcputime
.endc
.end
