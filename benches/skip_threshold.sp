* Skip comparator thresholds on a boost-rail triangle
* ---------------------------------------------------------------------------
* skip_threshold.sp   Pulse-skip thresholds with the clock path running
* ---------------------------------------------------------------------------
.include sources.inc

.param vin_high=0.75 vref=1.2 vpump=3.6

* input rail and boost rail triangle
* The rail moves at 15 mV/us between 1.365 and 1.445 V, where the thresholds
* lie, so the once-a-cycle decision reads within 4 mV. Outside that band it
* moves five times as fast and still passes both limits of the rows, 1.30 and
* 1.50 V, where a threshold far off would read a little pessimistic.
xharvester vin    harvester initial={vdd} start={vdd} final={vdd} step_at=1
vboost     bsrc   0    pwl(0 0 1u 1.30 3u 1.30 3.87u 1.365 9.2u 1.445 10.2u 1.52 11.2u 1.445 16.53u 1.365 17.53u 1.28 17.8u 1.28)
rboost     bsrc   vboost 0.2

* clock, reference and the LDO rail for the bias
xclock     vin    clk  clock
xreference vref   reference level={vref}
vpump      vpump  0    {vpump}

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
tran 1n 17.8u 0 5n
meas tran t_rise when v(skip)=0.65 rise=1 from=3u
meas tran t_fall when v(skip)=0.65 fall=1 from=10.2u
meas tran rise_v find v(vboost) at=t_rise
meas tran fall_v find v(vboost) at=t_fall
rusage totalcputime
.endc
.end
