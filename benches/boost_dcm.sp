* Boost at the high input with the boost rail held: demagnetisation before each pulse
* ---------------------------------------------------------------------------
* boost_dcm.sp   Inductor current at switch turn-on
* ---------------------------------------------------------------------------
.include sources.inc

.param vin_high=0.75 vref=1.2 vpump=3.6 vboost_hold=1.30

* harvester cell and board at the high input, off-core inductor
xharvester vin    harvester start={vin_high} final={vin_high} step_at=1
xinductor  vin    lx   inductor

* boost rail held by a stiff source through the pump's input path
vhold   hold   0      pwl(0 0 1u {vboost_hold})
rhold   hold   vboost 2

* clock, reference and the LDO rail for the bias
xclock     vin    clk  clock
xreference vref   reference level={vref}
vpump   vpump  0      {vpump}

* boost front end as in the macro, pulses never skipped
xselect  vin vboost vddh run 0                     supply_select
xcascode vin clk vcasc 0                           cascode_bias
xshaper  clk vin vddh clkh 0                       duty_shaper
xphases  clkh vddh ph1 ph2 0                       nonoverlap
xbias    vref vddh vpump icmp izcd iota 0          bias
xswitch  lx vcasc vddh ph1 0 0 done pulse 0        boost_switch
xrect    lx vin vboost vddh pulse run izcd done 0  rectifier
xboost   vboost 0                                  boost_cap
cw_lx    lx     0      2p

* stand-ins for the other bias consumers
rcmp    vddh   icmp   100k
rota    vpump  iota   100k

.save i(l.xinductor.lext) v(xswitch.gate) v(vboost) v(lx)

.control
set num_threads=1
tran 0.5n 8u 0 2n
write boost_dcm.raw
rusage totalcputime
.endc
.end
