* Model parameters: input rectifier active path, comparator thresholds and delay, quiescent currents
* ---------------------------------------------------------------------------
* model_rectifier_active.sp   Active path on voltage ramps
* ---------------------------------------------------------------------------

.param level=0.65 hold=1.40 vref=1.2 vout_level=2.4

* held rails, VIN below the over-voltage stop
vvin   vin    0    {level}
vvddh  vddh   0    {hold}
vvref  vref   0    {vref}
vvout  vout   0    {vout_level}

* AC2 at ground, AC1 ramped through the turn-on and back
* The two falling ramps, 10 mV/us and 1 mV/us, give the comparator's
* turn-off offset and delay from where each lands. The pin sits 50 mV below
* VIN from 5 to 10 us for the quiescent currents.
vac2   ac2    0    0
vac1   ac1    0    pwl(0 {level - 0.05} 10u {level - 0.05} 24u {level + 0.08} 26u {level + 0.08}
+                      39u {level - 0.05} 43u {level - 0.05} 57u {level + 0.08} 59u {level + 0.08}
+                      189u {level - 0.05})

xrect  ac1 ac2 vin vddh vddh vout vref 0   input_rectifier

.save v(ac1) i(vac1) i(vvin) i(vvddh) i(vvout)

.control
set num_threads=1
tran 20n 189u 0 50n
write model_rectifier_active.raw
rusage totalcputime
.endc
.end
