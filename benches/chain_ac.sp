* Awalift in AC mode: coil and storage on the rectifier, 10 kOhm, from a settled state across an EMF peak
* ---------------------------------------------------------------------------
* chain_ac.sp   Whole macro on the harvester coil near an EMF peak
* ---------------------------------------------------------------------------
.include ../cells/awalift.sp
.include sources.inc

.param vref=1.2 emf=1.0 freq=100 vin_start=0.68 span=100u begin=20u
* span is the run length of the tran line below

* solver
.options reltol=2e-3

* coil, storage and board
* The EMF peaks half-way through the run. The coil's time constant (L/R)
* is 50 us, so its current starts near its settled value: the pins are held
* at their conducting levels in the operating point.
xcoil      ac1   ac2   coil emf={emf} freq={freq} phase={90 - 180 * freq * span}
vstore     vin   vst   0
xstore     vst   storage
vinductor  vin   vli   0
xinductor  vli   lx    inductor
xclock     vin   clk   clock
xreference vref  reference level={vref}

xdut       vin lx clk vref vout 0 ac1 ac2 awalift
rload      vout  0     10k

* measurement window, read back by the control block
* It ends 0.1 us short of the run, so that the last time point, which can
* fall a rounding short of the end, still lies beyond it.
vbegin     tbegin 0    {begin}
vend       tend   0    {span - 0.1u}

* powers
* The VIN port feeds the storage and the inductor, so the macro's own users
* of VIN inside the macro count against the rectifier.
bemf       pemf   0    v = (v(xcoil.emf) - v(ac2)) * i(v.xcoil.vmeas)
bpins      ppins  0    v = (v(ac1) - v(ac2)) * i(v.xcoil.vmeas)
bport      pport  0    v = v(vin) * (i(vstore) + i(vinductor))
bstore     pstore 0    v = v(vin) * i(vstore)
bload      pload  0    v = v(vout) * v(vout) / 10k

* settled start
* The reservoirs start near their loaded levels, as in the model comparison
* run, with VIN where the over-voltage stop holds it near a peak.
.ic v(vin)={vin_start} v(vst)={vin_start} v(ac1)={vin_start + 0.025} v(ac2)=-0.013
+ v(xdut.vboost)=1.40 v(xdut.vddh)=1.40 v(xdut.vpump)=3.75 v(vout)=2.40 v(xdut.vcasc)={2 * vin_start}

.save v(vin) v(vout) v(ac1) v(ac2) v(xcoil.emf) i(v.xcoil.vmeas) i(vstore) i(vinductor)
+ v(xdut.vboost) v(xdut.vpump) v(xdut.vddh) v(xdut.run) v(xdut.xinrect.stop)
+ v(pemf) v(ppins) v(pport) v(pstore) v(pload) v(tbegin) v(tend)

.control
set num_threads=1
tran 0.5n 100u 0 2n
write chain_ac.raw
let begin = v(tbegin)[0]
let end = v(tend)[0]
meas tran vout_min_v min v(vout) from=$&begin to=$&end
meas tran vout_max_v max v(vout) from=$&begin to=$&end
meas tran vout_avg_v avg v(vout) from=$&begin to=$&end
meas tran vin_min_v min v(vin) from=$&begin to=$&end
meas tran vin_max_v max v(vin) from=$&begin to=$&end
meas tran e_emf integ v(pemf) from=$&begin to=$&end
meas tran e_pins integ v(ppins) from=$&begin to=$&end
meas tran e_port integ v(pport) from=$&begin to=$&end
meas tran e_store integ v(pstore) from=$&begin to=$&end
meas tran e_load integ v(pload) from=$&begin to=$&end
meas tran vboost_a find v(xdut.vboost) at=$&begin
meas tran vboost_b find v(xdut.vboost) at=$&end
meas tran vpump_a find v(xdut.vpump) at=$&begin
meas tran vpump_b find v(xdut.vpump) at=$&end
meas tran vout_a find v(vout) at=$&begin
meas tran vout_b find v(vout) at=$&end
* efficiencies
* The storage keeps what the coil gives beyond the macro's draw, so the
* energy into it is taken out of the EMF's, as is the change of the
* macro's reservoirs at nominal capacitance. The coil's own 10 Ohm stays in.
let e_reservoirs = 0.5 * (10.4n * (vboost_b^2 - vboost_a^2) + 1.5n * (vpump_b^2 - vpump_a^2) + 1n * (vout_b^2 - vout_a^2))
let efficiency_emf_pct = 100 * e_load / (e_emf - e_store - e_reservoirs)
let efficiency_rectifier_pct = 100 * e_port / e_pins
let efficiency_chain_pct = 100 * e_load / (e_port - e_store - e_reservoirs)
let power_emf_mw = 1e3 * e_emf / (end - begin)
let power_load_mw = 1e3 * e_load / (end - begin)
print efficiency_emf_pct efficiency_rectifier_pct efficiency_chain_pct power_emf_mw power_load_mw
rusage totalcputime
.endc
.end
