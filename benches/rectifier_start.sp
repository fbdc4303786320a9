* Input rectifier cold start: VIN from zero on the passive path, with the macro's draw at low VIN as its load
* ---------------------------------------------------------------------------
* rectifier_start.sp   AC cold start of the storage from zero
* ---------------------------------------------------------------------------
.include sources.inc

.param vref=1.2 emf=0.9 freq=100 cycles=40

* macro input draw
* The macro's draw with the boost switch free to run, from the input_draw
* bench at slow_cold with the input held at each level (pin current of the
* passive path taken out). Above the last level the draw is held.
bload   vin    0      i = pwl(v(vin), 0, 0, 0.3, 0.2m, 0.4, 0.3m, 0.5, 0.4m, 0.55, 0.5m, 2, 0.5m)

* coil, storage and the rectifier's supplies
* Before the handover VDDH is VIN through the selector's switch, RUN is low
* and the output is still near ground behind its load.
xcoil   ac1    ac2    coil emf={emf} freq={freq}
xstore  vin    storage
rvddh   vin    vddh   20
cvddh   vddh   0      80p
rvout   vout   0      10k
xreference vref reference level={vref}

xdut    ac1 ac2 vin vddh 0 vout vref 0 input_rectifier

* solver
* The passive path has no logic edge, so the step follows the coil.
.options reltol=2e-3

.save v(vin) v(ac1) v(ac2) i(v.xcoil.vmeas) v(vddh)

.tran {0.02 / freq} {cycles / freq} 0 {0.002 / freq}

.control
set num_threads=1
run
write rectifier_start.raw
meas tran vin_max_v max v(vin)
rusage totalcputime
.endc
.end
