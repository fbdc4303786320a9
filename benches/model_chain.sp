* Model comparison: whole macro from a settled state, input level and load set by the model bench
* ---------------------------------------------------------------------------
* model_chain.sp   Short settled-state run of the whole macro
* ---------------------------------------------------------------------------
.include ../cells/awalift.sp
.include sources.inc

.param vref=1.2 input_level={vdd} load_ohms=10k

* solver
.options reltol=2e-3

* sources and load
xharvester vin   harvester initial={input_level} start={input_level} final={input_level} step_at=1
xinductor  vin   lx   inductor
xclock     vin   clk  clock
xreference vref  reference level={vref}

xdut       vin lx clk vref vout 0 0 0 awalift
rload      vout  0    {load_ohms}

* settled start
* The reservoirs start near their loaded levels and the cascode gate near
* twice the input. The output overshoots by about 90 mV while the regulator
* leaves its operating point, and is back within 1 mV by 6 us, which leaves
* a window of 10 us.
.ic v(xdut.vboost)=1.40 v(xdut.vddh)=1.40 v(xdut.vpump)=3.75 v(vout)=2.40 v(xdut.vcasc)={2 * input_level}

.save v(vin) i(v.xharvester.vmeas) v(vout) v(xdut.vboost) v(xdut.vpump) v(xdut.vddh) v(xdut.pulse)

.control
set num_threads=1
tran 0.5n 16u 0 2n
write model_chain.raw
rusage totalcputime
.endc
.end
