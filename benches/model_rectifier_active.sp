* Model parameters: input rectifier active path, comparator thresholds, hold and delay, quiescent currents
* ---------------------------------------------------------------------------
* model_rectifier_active.sp   Active path on voltage ramps
* ---------------------------------------------------------------------------

.param level=0.65 hold=1.40 vref=1.2 vout_level=2.4

* held rails, VIN below the over-voltage stop
vvin   vin    0    {level}
vvddh  vddh   0    {hold}
vvref  vref   0    {vref}
vvout  vout   0    {vout_level}

* AC2 at ground, AC1 ramped through the turn-on and back three times
* The first fall, at 20 mV/us, lands within the turn-on hold, so the switch
* opens when the hold runs out. The other two start after the hold, at
* 10 mV/us and 1 mV/us, and give the comparator's turn-off offset and delay
* from where each lands. The pin sits 50 mV below VIN from 5 to 10 us for
* the quiescent currents.
vac2   ac2    0    0
vac1   ac1    0    pwl(0 {level - 0.05} 10u {level - 0.05} 20u {level + 0.08} 22u {level + 0.08}
+                      28.5u {level - 0.05} 110u {level - 0.05} 120u {level + 0.08} 180u {level + 0.08}
+                      193u {level - 0.05} 200u {level - 0.05} 210u {level + 0.08} 270u {level + 0.08}
+                      400u {level - 0.05})

xrect  ac1 ac2 vin vddh vddh vout vref 0   input_rectifier

.save v(ac1) i(vac1) i(vvin) i(vvddh) i(vvout)

.control
set num_threads=1
tran 20n 400u 0 50n
write model_rectifier_active.raw
rusage totalcputime
.endc
.end
