* Boost switch on-time with the input held from below to above its range and the boost rail regulated
* ---------------------------------------------------------------------------
* on_time.sp   Longest switch pulse and input current at a held input
* ---------------------------------------------------------------------------
.include sources.inc

.param vref=1.2 vpump=3.6 vboost_hold=1.40 freeze_at=1

* harvester cell and board, from the bottom of the range to vdd at 1.5 us
* with a 1 us edge and held there, off-core inductor
xharvester vin    harvester initial=0.60 start=0.60 final={vdd} step_at=1.5u
xinductor  vin    lx   inductor

* boost rail held at its regulated level through the pump's input path
vhold   hold   0      pwl(0 0 1u {vboost_hold})
rhold   hold   vboost 2

* chip clock at input-rail swing, 2 ns edges, 1 kOhm
* From freeze_at the clock is held high for 1.5 us, as a stopped clock would be.
vphase  phase  0      pulse(0 1 20n 2n 2n 123n 250n)
vfreeze freeze 0      pwl(0 0 {freeze_at} 0 {freeze_at + 2n} 1 {freeze_at + 1.5u} 1 {freeze_at + 1.502u} 0)
bclk    drive  0      v = v(vin) * max(v(phase), v(freeze))
rclk    drive  clk    1k

* reference and the LDO rail for the bias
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

* The cascode gate starts near twice the input, as in regulation.
.ic v(vcasc)=1.2

.save v(vin) i(v.xharvester.vmeas) i(l.xinductor.lext) v(xswitch.gate) v(ph1) v(vcasc) v(vddh)

.control
set num_threads=1
tran 0.5n 5u 0 2n
write on_time.raw
rusage totalcputime
.endc
.end
