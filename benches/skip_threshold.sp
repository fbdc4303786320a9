* Skip comparator thresholds on a slow boost-rail triangle
* ---------------------------------------------------------------------------
* skip_threshold.sp   Pulse-skip thresholds with the clock path running
* ---------------------------------------------------------------------------
.param vin_high=0.75 vref=1.2 vpump=3.6

* input rail and boost rail triangle
vin     vin    0      {vdd}
vboost  bsrc   0      pwl(0 0 2u 1.25 10u 1.25 30u 1.55 50u 1.25)
rboost  bsrc   vboost 0.2

* chip clock at input-rail swing
vphase  phase  0      pulse(0 1 20n 2n 2n 123n 250n)
bclk    clkdrv 0      v = v(vin) * v(phase)
rclk    clkdrv clk    1k

* reference and the LDO rail for the bias
vrefsrc refsrc 0      {vref}
rref    refsrc vref   10k
vpump   vpump  0      {vpump}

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
tran 1n 50u 0 5n
meas tran t_rise when v(skip)=0.65 rise=1 from=10u
meas tran t_fall when v(skip)=0.65 fall=1 from=30u
meas tran rise_v find v(vboost) at=t_rise
meas tran fall_v find v(vboost) at=t_fall
shell sh $ROOT/benches/cputime.sh
.endc
.end
