* Model parameters: pump output and input current at a set load
* ---------------------------------------------------------------------------
* model_pump.sp   Pump output level and input current
* ---------------------------------------------------------------------------
.include sources.inc

.param hold=1.40 load_ua=266

* sources and held boost rail
xharvester vin    harvester initial={vdd} start={vdd} final={vdd} step_at=1
xclock     vin    clk  clock
vboost     bsrc   0    {hold}
rboost     bsrc   vboost 0.2

* blocks as in the macro, pump input through its own 0 V source
xselect  vin vboost vddh run 0                 supply_select
xshaper  clk vin vddh clkh 0                   duty_shaper
xphases  clkh vddh ph1 ph2 0                   nonoverlap
xboost   vboost 0                              boost_cap
vpin     vboost pin    0
xpump    pin vpump ph1 ph2 0                   pump
xpumpcap vpump 0                               pump_cap

* regulator load as a current
iload    vpump  0      {load_ua * 1u}

* settled start
* The pump rail starts at its loaded level for an output resistance of
* 1.7 kOhm. A pump far from that still settles toward its own level, and
* the three windows that follow let the fit extrapolate.
.ic v(vpump)={3 * hold - 0.1 - load_ua * 1.7e-3}

.save v(vpump) i(vpin) v(pin)

.control
set num_threads=1
tran 1n 12u 0 5n
write model_pump.raw
rusage totalcputime
.endc
.end
