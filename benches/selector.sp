* Supply selector handover with its real load on a boost-rail ramp
* ---------------------------------------------------------------------------
* selector.sp   VDDH through the handover from VIN to VBOOST
* ---------------------------------------------------------------------------
.include sources.inc

.param vin_high=0.75 vref=1.2 vpump=3.6 ramp_us=2

* input rail and boost rail ramp from 0 to 1.6 V
xharvester vin harvester initial={vdd} start={vdd} final={vdd} step_at=1
vboost  bsrc   0      pwl(0 0 2u 0 {2u + ramp_us * 1u} 1.6)
rboost  bsrc   vboost 2
cboost  vboost 0      10n

* clock, reference and bias rail
xclock     vin    clk  clock
xreference vref   reference level={vref}
vpump   vpump  0      {vpump}

* VDDH loads as in the macro
xselect vin vboost vddh run 0                 supply_select
xshaper clk vin vddh clkh 0                   duty_shaper
xphases clkh vddh ph1 ph2 0                   nonoverlap
xbias   vref vddh vpump icmp izcd iota 0      bias
xskip   vboost vref vddh ph2 run icmp skip 0  skip_comparator
rzcd    vddh   izcd   10k
rota    vpump  iota   100k
cw_ph1  ph1    0      150f
cw_ph2  ph2    0      150f

* VDDH is measured against VIN over the whole run and against VBOOST from 100 ns
* after RUN rises, the break-before-make interval of the handover.

.control
set num_threads=1
save v(vin) v(vboost) v(vddh) v(run)
tran 1n 44u 0 5n
meas tran t_run when v(run)=0.45 rise=1
let gap_vin = v(vin) - v(vddh)
let gap_boost = v(vboost) - v(vddh)
meas tran sag_vin_v max gap_vin from=0.5u
let after_handover = t_run + 100e-9
meas tran sag_boost_v max gap_boost from=$&after_handover
meas tran run_at_v find v(vboost) at=t_run
let sag_mv = 500 * (sag_vin_v + sag_boost_v + abs(sag_vin_v - sag_boost_v))
print sag_mv
rusage totalcputime
.endc
.end
