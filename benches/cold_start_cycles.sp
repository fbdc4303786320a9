* Awalift first cycles of a cold start: cascode, clock path and switch drive
* ---------------------------------------------------------------------------
* cold_start_cycles.sp   First eight microseconds of a cold start
* ---------------------------------------------------------------------------
.include ../cells/awalift.sp
.include sources.inc

.param vin_high=0.75 vref=1.2

* sources and load
xharvester vin   harvester start={vdd} final={vdd} step_at=1
xinductor  vin   lx   inductor
xclock     vin   clk  clock
xreference vref  reference level={vref}

xdut    vin lx clk vref vout 0 0 0 awalift
rload   vout   0      10k

.save i(l.xinductor.lext) v(xdut.xswitch.gate) v(xdut.vcasc) v(xdut.vboost) v(xdut.vddh) v(xdut.run)

.control
set num_threads=1
tran 0.5n 8u 0 2n
write cold_start_cycles.raw
rusage totalcputime
.endc
.end
