* Pump branch drive: clock path, pump and LDO from a held boost rail, 10 kOhm
* ---------------------------------------------------------------------------
* pump_drive.sp   Pump and regulator fed from the boost rail
* ---------------------------------------------------------------------------
.param vin_high=0.75 vref=1.2 vboost=1.40

* input rail and boost rail
vin     vin    0      {vdd}
vboost  bsrc   0      pwl(0 0 1u {vboost})
rboost  bsrc   vboost 0.2

* chip clock at input-rail swing
vphase  phase  0      pulse(0 1 20n 2n 2n 123n 250n)
bclk    clkdrv 0      v = v(vin) * v(phase)
rclk    clkdrv clk    1k

* reference
vrefsrc refsrc 0      {vref}
rref    refsrc vref   10k

* blocks as in the macro
xselect  vin vboost vddh run 0                 supply_select
xshaper  clk vin vddh clkh 0                   duty_shaper
xphases  clkh vddh ph1 ph2 0                   nonoverlap
xboost   vboost 0                              boost_cap
xbias    vref vddh vpump icmp izcd iota 0      bias
xpump    vboost vpump ph1 ph2 0                pump
xpumpcap vpump 0                               pump_cap
xldo     vpump vref iota fb vout 0                ldo
xdivider vout fb 0        ldo_divider
rload    vout   0      10k

* stand-ins for the boost's bias consumers
rcmp    vddh   icmp   100k
rzcd    vddh   izcd   10k

.control
set num_threads=1
save v(vout) v(vpump) i(vboost)
tran 1n 40u 0 5n
meas tran vout_min_v min v(vout) from=30u to=40u
meas tran vout_pp pp v(vout) from=30u to=40u
let ripple_mv = 1000 * vout_pp
print ripple_mv
meas tran vpump_v avg v(vpump) from=30u to=40u
shell sh $ROOT/benches/cputime.sh
.endc
.end
