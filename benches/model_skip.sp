* Model parameters: skip thresholds on a short boost-rail triangle
* ---------------------------------------------------------------------------
* model_skip.sp   Skip comparator thresholds
* ---------------------------------------------------------------------------
.include sources.inc

.param vref=1.2

* input rail and boost rail triangle
* The rail moves at 30 mV/us between 1.365 and 1.445 V, where the thresholds
* lie, so the once-a-cycle decision reads within 8 mV.
xharvester vin    harvester initial={vdd} start={vdd} final={vdd} step_at=1
vboost     bsrc   0    pwl(0 0 1u 1.30 2u 1.30 2.3u 1.365 4.97u 1.445 5.47u 1.50 5.97u 1.445 8.63u 1.365 9.13u 1.28)
rboost     bsrc   vboost 0.2

* clock, reference and the LDO rail for the bias
xclock     vin    clk  clock
xreference vref   reference level={vref}
vpump      vpump  0    3.7

* blocks as in the macro
xselect vin vboost vddh run 0                 supply_select
xshaper clk vin vddh clkh 0                   duty_shaper
xphases clkh vddh ph1 ph2 0                   nonoverlap
xbias   vref vddh vpump icmp izcd iota 0      bias
xskip   vboost vref vddh ph2 run icmp skip 0  skip_comparator

* stand-ins for the other bias consumers
rzcd    vddh   izcd   10k
rota    vpump  iota   100k

.control
set num_threads=1
save v(vboost) v(skip) v(vddh)
tran 1n 9.13u 0 5n
meas tran t_rise when v(skip)=0.65 rise=1 from=2u
meas tran t_fall when v(skip)=0.65 fall=1 from=5.47u
meas tran skip_rise_v find v(vboost) at=t_rise
meas tran skip_fall_v find v(vboost) at=t_fall
rusage totalcputime
.endc
.end
