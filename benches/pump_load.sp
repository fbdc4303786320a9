* Pump output at a set load current, with the clock path from the boost rail
* ---------------------------------------------------------------------------
* pump_load.sp   Pump output against load current
* ---------------------------------------------------------------------------
.param vin_high=0.75 vref=1.2 vboost=1.40 load_ua=266

* input rail and boost rail
vin     vin    0      {vdd}
vboost  bsrc   0      pwl(0 0 1u {vboost})
rboost  bsrc   vboost 0.2

* chip clock at input-rail swing
vphase  phase  0      pulse(0 1 20n 2n 2n 123n 250n)
bclk    clkdrv 0      v = v(vin) * v(phase)
rclk    clkdrv clk    1k

* blocks as in the macro
xselect  vin vboost vddh run 0                 supply_select
xshaper  clk vin vddh clkh 0                   duty_shaper
xphases  clkh vddh ph1 ph2 0                   nonoverlap
xboost   vboost 0                              boost_cap
xpump    vboost vpump ph1 ph2 0                pump
xpumpcap vpump 0                               pump_cap

* regulator load as a current, started once the pump is up
iload    vpump  0      pwl(0 0 5u 0 6u {load_ua * 1u})

.control
set num_threads=1
save v(vpump) i(vboost)
tran 1n 30u 0 5n
meas tran vpump_v avg v(vpump) from=25u to=30u
meas tran vpump_ripple_v pp v(vpump) from=25u to=30u
shell sh $ROOT/benches/cputime.sh
.endc
.end
