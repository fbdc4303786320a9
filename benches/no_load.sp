* Awalift with the divider alone: input power at vdd, then pulses at vin_high
* ---------------------------------------------------------------------------
* no_load.sp   Whole macro with no load beyond its divider
* ---------------------------------------------------------------------------
.include ../cells/awalift.sp
.include sources.inc
.include chain_saves.inc

.param vin_high=0.75 vref=1.2

* solver
* A relative tolerance of 2e-3 takes a third off the run's time points and
* moved no figure of the chain at tt by more than 0.1 point or 11 mV.
.options reltol=2e-3

* sources
* With the extracted pump 0.6 to 1.1 pulses/us reach the boost rail at no
* load, so the power window from 28 to 50 us holds the ten pulses it needs.
* The pulses at vin_high that follow are the largest the boost rail takes.
xharvester vin   harvester start={vdd} final={vin_high} step_at=50u
xinductor  vin   lx   inductor
xclock     vin   clk  clock
xreference vref  reference level={vref}

xdut       vin lx clk vref vout 0 0 0 awalift

.save v(vin) i(v.xharvester.vmeas) i(l.xinductor.lext) v(lx) v(vout) v(xdut.vboost) v(xdut.vpump) v(xdut.vddh)
+ v(xdut.vcasc) v(xdut.pulse)

.control
set num_threads=1
tran 0.5n 60u 0 2n
write no_load.raw
rusage totalcputime
.endc
.end
