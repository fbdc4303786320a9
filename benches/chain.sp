* Awalift chain: cold start at vdd, step to vin_high, 10 kOhm load
* ---------------------------------------------------------------------------
* chain.sp   Whole macro from cold start through an input step
* ---------------------------------------------------------------------------
.include ../cells/awalift.sp
.include sources.inc
.include chain_saves.inc

.param vin_high=0.75 vref=1.2

* solver
* A relative tolerance of 2e-3 takes a third off the run's time points and
* moved no figure of the chain at tt by more than 0.1 point or 11 mV.
.options reltol=2e-3

* sources and load
* The cold start settles by 40 us at slow_cold, so the input steps at 50 us,
* after the 10 us window at vdd, and the window at vin_high ends the run.
xharvester vin   harvester start={vdd} final={vin_high} step_at=50u
xinductor  vin   lx   inductor
xclock     vin   clk  clock
xreference vref  reference level={vref}

xdut       vin lx clk vref vout 0 0 0 awalift
rload      vout  0    10k

.save v(vin) i(v.xharvester.vmeas) i(l.xinductor.lext) v(lx) v(vout) v(xdut.vboost) v(xdut.vpump) v(xdut.vddh)
+ v(xdut.vcasc) v(xdut.pulse)
.save @q.xdut.xsub_rectifier.qsky130_fd_pr__pnp_05v5_w0p68l0p68[ic] @q.xdut.xsub_rectifier.qsky130_fd_pr__pnp_05v5_w0p68l0p68[qbc]
+ @q.xdut.xsub_cascode_a.qsky130_fd_pr__pnp_05v5_w0p68l0p68[ic] @q.xdut.xsub_cascode_a.qsky130_fd_pr__pnp_05v5_w0p68l0p68[qbc]
+ @q.xdut.xsub_cascode_b.qsky130_fd_pr__pnp_05v5_w0p68l0p68[ic] @q.xdut.xsub_cascode_b.qsky130_fd_pr__pnp_05v5_w0p68l0p68[qbc]
+ @q.xdut.xsub_precharge.qsky130_fd_pr__pnp_05v5_w0p68l0p68[ic] @q.xdut.xsub_precharge.qsky130_fd_pr__pnp_05v5_w0p68l0p68[qbc]
+ @q.xdut.xsub_pump_p1a.qsky130_fd_pr__pnp_05v5_w0p68l0p68[ic] @q.xdut.xsub_pump_p1a.qsky130_fd_pr__pnp_05v5_w0p68l0p68[qbc]
+ @q.xdut.xsub_pump_p1b.qsky130_fd_pr__pnp_05v5_w0p68l0p68[ic] @q.xdut.xsub_pump_p1b.qsky130_fd_pr__pnp_05v5_w0p68l0p68[qbc]
+ @q.xdut.xsub_pump_p2a.qsky130_fd_pr__pnp_05v5_w0p68l0p68[ic] @q.xdut.xsub_pump_p2a.qsky130_fd_pr__pnp_05v5_w0p68l0p68[qbc]
+ @q.xdut.xsub_pump_p2b.qsky130_fd_pr__pnp_05v5_w0p68l0p68[ic] @q.xdut.xsub_pump_p2b.qsky130_fd_pr__pnp_05v5_w0p68l0p68[qbc]
+ @q.xdut.xsub_inrect_ac1.qsky130_fd_pr__pnp_05v5_w0p68l0p68[ic] @q.xdut.xsub_inrect_ac1.qsky130_fd_pr__pnp_05v5_w0p68l0p68[qbc]
+ @q.xdut.xsub_inrect_ac2.qsky130_fd_pr__pnp_05v5_w0p68l0p68[ic] @q.xdut.xsub_inrect_ac2.qsky130_fd_pr__pnp_05v5_w0p68l0p68[qbc]
+ @q.xdut.xsub_inrect_vi1.qsky130_fd_pr__pnp_05v5_w0p68l0p68[ic] @q.xdut.xsub_inrect_vi1.qsky130_fd_pr__pnp_05v5_w0p68l0p68[qbc]
+ @q.xdut.xsub_inrect_vi2.qsky130_fd_pr__pnp_05v5_w0p68l0p68[ic] @q.xdut.xsub_inrect_vi2.qsky130_fd_pr__pnp_05v5_w0p68l0p68[qbc]

.control
set num_threads=1
tran 0.5n 65u 0 2n
write chain.raw
rusage totalcputime
.endc
.end
