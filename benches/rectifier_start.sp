* Input rectifier cold start: VIN from zero on the passive path, with the macro's draw at low VIN as its load
* ---------------------------------------------------------------------------
* rectifier_start.sp   AC cold start of the storage from zero
* ---------------------------------------------------------------------------
.include sources.inc

.param vref=1.2 emf=0.9 freq=100 cycles=60 release=0.571 hold=0.530 prun=2.28m held=52.3u

* macro input draw
* Held, the macro draws what the input_draw bench measured at slow_cold with
* the input held at 0.30, 0.40, 0.50 and 0.55 V, with the pin current of the
* passive path taken out: 2.2, 10.6, 39.8 and 52.3 uA. The first three come
* from the macro before the hold was added, whose switch did not run there
* either. Once released the macro draws what it drew at 0.55 V without the
* hold, 2.28 mW while starting into 10 kOhm, taken as a constant power.
* Without the hold (held=4.16m, release=1.9) the passive path stalls VIN at
* 0.51 V at slow_cold, where the macro starts and draws milliamperes.
bload   vin    0      i = v(run) > 0.5 ? {prun} / max(v(vin), 0.3) : pwl(v(vin), 0, 0, 0.3, 2.2u, 0.4, 10.6u, 0.5, 39.8u, 0.55, {held}, 2, {held})

* rest of the macro
* The hold releases at the levels the input_hold bench measured at
* slow_cold. The macro then hands VDDH over to VBOOST and raises RUN, which
* takes about 35 us at 0.60 V, far less than a cycle of the coil, so the
* bench hands over at the release. The output then follows its regulator.
vboost  boost  0      {vboost}
shandin vddh   vin    0      vin    below
shandbo vddh   boost  vin    0      above
cvddh   vddh   0      80p
srun    run    vddh   vin    0      above
rrun    run    0      1meg
bvout   vouts  0      v = v(run) > 0.5 ? 2.4 : 0
rvout   vouts  vout   10k
.model  above  sw     vt={(release + hold) / 2}  vh={(release - hold) / 2} ron=20 roff=1g
.model  below  sw     vt={-(release + hold) / 2} vh={(release - hold) / 2} ron=20 roff=1g

* coil, storage and reference
xcoil   ac1    ac2    coil emf={emf} freq={freq}
xstore  vin    storage
xreference vref reference level={vref}

xdut    ac1 ac2 vin vddh run vout vref 0 input_rectifier

* solver
.options reltol=2e-3

.ic v(vin)=0 v(xstore.esr)=0

.save v(vin) v(ac1) v(ac2) i(v.xcoil.vmeas) v(vddh) v(run)

* The run stops once VIN is clear of the target, so its length follows the
* start rather than a fixed number of cycles.
.tran {0.02 / freq} {cycles / freq} 0 {0.002 / freq}

.control
set num_threads=1
stop when v(vin) > 0.62
run
write rectifier_start.raw
rusage totalcputime
.endc
.end
