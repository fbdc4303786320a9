* Model comparison: input rectifier on the coil for one 100 Hz period, EMF, start and draw set by the model bench
* ---------------------------------------------------------------------------
* model_rectifier_ac.sp   Input rectifier on the harvester coil
* ---------------------------------------------------------------------------

.param emf=0.9 start_vin=0.68 load_mw=1.59 hold=1.40 vref=1.2 vout_level=2.4

* coil between AC1 and AC2, EMF behind 10 Ohm and 0.5 mH
* The coil floats, so 1 GOhm to ground gives it a DC level.
vemf   emf    ac2    sin(0 {emf} 100)
rcoil  emf    coil   10
lcoil  coil   coilm  0.5m
vcoil  coilm  ac1    0
rfloat ac2    0      1g

* storage, board and the macro's draw on VIN
* The draw is the macro's input power at full load, 1.59 mW as the chain
* draws it at tt and 0.70 V, held constant down to 0.3 V and falling off
* linearly below.
vvin   vinpin vin    0
cstore vin    esr    220u
resr   esr    0      50m
cboard vin    0      1u
bload  vin    0      i = {load_mw * 1m} / max(v(vin), 0.3) * min(v(vin) / 0.3, 1)

* held rails
vvddh  vddh   0      {hold}
vvref  vref   0      {vref}
vvout  vout   0      {vout_level}

xrect  ac1 ac2 vinpin vddh vddh vout vref 0   input_rectifier

.ic v(vin)={start_vin} v(vinpin)={start_vin}

* solver
* A 2e-3 tolerance and 5 us steps move the efficiency by 0.1 points and
* take a third of the time.
.options reltol=2e-3

.save v(ac1) v(ac2) v(vin) v(vddh) v(vout) i(vcoil) i(vvin) i(vvddh) i(vvout)

.control
set num_threads=1
tran 2u 10m 0 5u
write model_rectifier_ac.raw
rusage totalcputime
.endc
.end
