* Awalift input draw with the input held at a low level, 10 kOhm load
* ---------------------------------------------------------------------------
* input_draw.sp   Average input current of the macro at a held input
* ---------------------------------------------------------------------------
.include ../cells/awalift.sp
.include sources.inc

.param vref=1.2

* solver
.options reltol=2e-3

* sources and load
xharvester vin   harvester start={vdd} final={vdd} step_at=1
xinductor  vin   lx   inductor
xclock     vin   clk  clock
xreference vref  reference level={vref}

* The coil pins are grounded as in DC mode. The passive path then conducts
* from VIN into them, which no coil would draw, so the pin current is taken
* out of the draw.
vac1       ac1   0    0
vac2       ac2   0    0
xdut       vin lx clk vref vout 0 ac1 ac2 awalift
rload      vout  0    10k

.save v(vin) i(v.xharvester.vmeas) i(vac1) i(vac2) v(xdut.hold) v(vout) v(xdut.vboost) v(xdut.vddh) v(xdut.run) v(xdut.xswitch.gate)

* The first 8 us hold the charging of the macro's decoupling and gates, so
* the average is taken over the next 8 us.
.control
set num_threads=1
tran 0.5n 16u 0 2n
write input_draw.raw
meas tran input_ma avg i(v.xharvester.vmeas) from=8u to=16u
meas tran pins_ma avg i(vac1) from=8u to=16u
meas tran pins2_ma avg i(vac2) from=8u to=16u
meas tran input_v avg v(vin) from=8u to=16u
meas tran vboost_v find v(xdut.vboost) at=16u
meas tran vout_v find v(vout) at=16u
let pins_ma = 1e3 * (pins_ma + pins2_ma)
let input_ma = 1e3 * input_ma
let draw_ma = input_ma - pins_ma
let draw_mw = draw_ma * input_v
print input_ma pins_ma draw_ma draw_mw
rusage totalcputime
.endc
.end
