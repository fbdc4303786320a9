* Model parameters: boost energy per pulse with the boost rail held
* ---------------------------------------------------------------------------
* model_boost.sp   Boost energy per pulse and front-end currents
* ---------------------------------------------------------------------------
.include sources.inc

.param vref=1.2 level=0.6 hold=1.40 skip_from=3.5u

* harvester cell and board, off-core inductor
xharvester vin    harvester initial={level} start={level} final={level} step_at=1
xinductor  vin    lx   inductor

* boost rail held through a small resistance
vhold   hsrc   0      pwl(0 0 1u {hold})
rhold   hsrc   vboost 0.2

* clock, reference and the LDO rail for the bias
xclock     vin    clk  clock
xreference vref   reference level={vref}
vpump   vpump  0      3.7

* skip input
* Pulses run until skip_from, then every cycle is skipped so that the
* last three cycles give the quiescent currents.
vskip   skipsrc 0     pwl(0 0 {skip_from} 0 {skip_from + 2n} {hold})
rskip   skipsrc skip  1k

* boost front end as in the macro
* Each rail pin that the model needs goes through its own 0 V source.
xselect  vin vsel vddh run 0                       supply_select
xcascode vin clk vcasc 0                           cascode_bias
xshaper  clk vin vddh clkh 0                       duty_shaper
xphases  clkh vddh ph1 ph2 0                       nonoverlap
xbias    vref vddh vpump icmp izcd iota 0          bias
xcmp     vboost vref vddh ph2 run icmp cmpout 0    skip_comparator
xswitch  lx vcasc vdrv ph1 skip 0 done pulse 0     boost_switch
xrect    lx vin vrect vddh pulse run izcd done 0   rectifier
xboost   vboost 0                                  boost_cap
cw_lx    lx     0      2p
cw_cmp   cmpout 0      30f
rota     vpump  iota   100k

* substrate parasitics of the top level on LX and VCASC
xsub_rectifier  0 vboost lx             sky130_fd_pr__pnp_05v5_W0p68L0p68 m=3142
xsub_cascode_a  0 vcasc  xcascode.topa  sky130_fd_pr__pnp_05v5_W0p68L0p68 m=60
xsub_cascode_b  0 vcasc  xcascode.topb  sky130_fd_pr__pnp_05v5_W0p68L0p68 m=60
xsub_precharge  0 vcasc  vin            sky130_fd_pr__pnp_05v5_W0p68L0p68 m=38
xsub_diode_well 0 lx     sky130_fd_pr__model__parasitic__diode_ps2dn area=4700 perim=275

vsel     vboost vsel   0
vrect    vboost vrect  0
vdrv     vddh   vdrv   0

.save v(vin) i(v.xharvester.vmeas) i(l.xinductor.lext) v(lx) v(vboost) v(vddh) v(pulse) i(vsel) i(vrect) i(vdrv)

.control
set num_threads=1
tran 0.5n 4.55u 0 2n
write model_boost.raw
rusage totalcputime
.endc
.end
