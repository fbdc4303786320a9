* Pump output at a set load current, with the clock path from the boost rail
* ---------------------------------------------------------------------------
* pump_load.sp   Pump output against load current
* ---------------------------------------------------------------------------
.include sources.inc

.param vin_high=0.75 vref=1.2 vboost=1.40 load_ua=266

* sources and held boost rail
xharvester vin    harvester initial={vdd} start={vdd} final={vdd} step_at=1
xclock     vin    clk  clock
vboost     bsrc   0    {vboost}
rboost     bsrc   vboost 0.2

* blocks as in the macro
xselect  vin vboost vddh run 0                 supply_select
xshaper  clk vin vddh clkh 0                   duty_shaper
xphases  clkh vddh ph1 ph2 0                   nonoverlap
xboost   vboost 0                              boost_cap
xpump    vboost vpump ph1 ph2 0                pump
xpumpcap vpump 0                               pump_cap

* regulator load as a current
iload    vpump  0      {load_ua * 1u}

* settled start
* The pump rail starts near its loaded level, so the 2.5 us time constant of
* the pump's output resistance with its reservoir is all that is left to settle.
.ic v(vpump)={3 * vboost - 0.6}

.control
set num_threads=1
save v(vpump) i(vboost)
tran 1n 15u 0 5n
meas tran vpump_v avg v(vpump) from=10u to=15u
meas tran vpump_ripple_v pp v(vpump) from=10u to=15u
rusage totalcputime
.endc
.end
