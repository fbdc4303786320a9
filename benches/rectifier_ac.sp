* Input rectifier over whole AC cycles with the macro's input draw as its load
* ---------------------------------------------------------------------------
* rectifier_ac.sp   Steady-state VIN, efficiency and reverse charge
* ---------------------------------------------------------------------------
.include sources.inc
.include rectifier_saves.inc

.param vref=1.2 vboost=1.40 emf=0.9 freq=100 pload=1.59m vin_start=0.68 cycles=4 counted=2

* macro input draw
* The chain at tt draws 1.59 mW at 0.70 V into 10 kOhm, and the no-load bench
* 0.47 mW at 0.75 V, as measured in the runs named in the sign-off rows.
* Below 0.3 V the sink falls off linearly, as the clock path stops.
bload   vin    0      i = {pload} / max(v(vin), 0.3) * min(v(vin) / 0.3, 1)

* coil, storage and the rectifier's supplies
xcoil   ac1    ac2    coil emf={emf} freq={freq}
xstore  vin    storage
vrect   vinr   vin    0
vvddh   vddhs  0      {vboost}
rvddh   vddhs  vddh   10
vout    vouts  0      2.4
rvout   vouts  vout   10
xreference vref reference level={vref}

xdut    ac1 ac2 vinr vddh vddh vout vref 0 input_rectifier

* measurement window, the last counted cycles, read back by the control block
vbegin  tbegin 0      {(cycles - counted) / freq}
vend    tend   0      {cycles / freq}

* powers
bpins   ppins  0      v = (v(ac1) - v(ac2)) * i(v.xcoil.vmeas)
bsupply psup   0      v = -v(vddh) * i(vvddh) - v(vout) * i(vout)
bvin    pvin   0      v = v(vin) * i(vrect)
bfwd    qfwd   0      v = max(i(vrect), 0)
brev    qrev   0      v = max(-i(vrect), 0)

* solver
.options reltol=2e-3

.ic v(vin)={vin_start} v(vinr)={vin_start}

.save v(vin) v(ac1) v(ac2) i(v.xcoil.vmeas) i(vrect) v(xdut.gate1) v(xdut.gate2) v(xdut.stop) v(xdut.onb1) v(xdut.onb2)
+ v(ppins) v(psup) v(pvin) v(qfwd) v(qrev) v(tbegin) v(tend)

.tran {0.02 / freq} {cycles / freq} 0 {0.002 / freq}

.control
set num_threads=1
run
write rectifier_ac.raw
let begin = v(tbegin)[0]
let end = v(tend)[0]
meas tran vin_min_v min v(vin) from=$&begin to=$&end
meas tran vin_max_v max v(vin) from=$&begin to=$&end
meas tran e_pins integ v(ppins) from=$&begin to=$&end
meas tran e_supply integ v(psup) from=$&begin to=$&end
meas tran e_vin integ v(pvin) from=$&begin to=$&end
meas tran q_forward integ v(qfwd) from=$&begin to=$&end
meas tran q_reverse integ v(qrev) from=$&begin to=$&end
let efficiency_pct = 100 * e_vin / (e_pins + e_supply)
let reverse_pct = 100 * q_reverse / q_forward
print efficiency_pct reverse_pct
rusage totalcputime
.endc
.end
