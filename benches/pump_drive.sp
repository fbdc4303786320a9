* Pump branch drive: clock path, pump and LDO from a held boost rail, 10 kOhm
* ---------------------------------------------------------------------------
* pump_drive.sp   Pump and regulator fed from the boost rail
* ---------------------------------------------------------------------------
.include sources.inc

.param vin_high=0.75 vref=1.2 vboost=1.40

* solver
* A relative tolerance of 2e-3 halves the run and moved the output by 0.02 mV
* and its ripple by 0.1 mV at tt.
.options reltol=2e-3

* sources and held boost rail
xharvester vin    harvester start={vdd} final={vdd} step_at=1
xclock     vin    clk  clock
xreference vref   reference level={vref}
vboost     bsrc   0    {vboost}
rboost     bsrc   vboost 0.2

* blocks as in the macro
xselect  vin vboost vddh run 0                 supply_select
xshaper  clk vin vddh clkh 0                   duty_shaper
xphases  clkh vddh ph1 ph2 0                   nonoverlap
xboost   vboost 0                              boost_cap
xbias    vref vddh vpump icmp izcd iota 0      bias
xpump    vboost vpump ph1 ph2 0                pump
xpumpcap vpump 0                               pump_cap
xldo     vpump vref iota fb vout 0             ldo
xdivider vout fb 0                             ldo_divider
rload    vout   0      10k

* stand-ins for the boost's bias consumers
rcmp     vddh   icmp   100k
rzcd     vddh   izcd   10k

* settled start
* The row is about steady drive, so the pump rail starts near its loaded level
* and the run skips the start-up that the chain already covers. The hold
* latch of the regulator starts released, because its held state is a second
* operating point that the solver found at slow_cold. An initial condition on
* VOUT as well stopped the operating point converging at ff, 0 C, and the
* solver's fallback drops every initial condition, so VOUT is left to the
* regulator, and the input rail comes up after the operating point, which
* also converges only that way at ff, 0 C. The flying capacitors still settle the pump rail with a time
* constant of about 3 us, which leaves under 1 mV of drift on the output
* from 11 us.
.ic v(vpump)={3 * vboost - 0.4} v(xldo.hold)=0

.control
set num_threads=1
save v(vout) v(vpump) i(vboost)
tran 1n 16u 0 5n
meas tran vout_min_v min v(vout) from=11u to=16u
meas tran vout_pp pp v(vout) from=11u to=16u
let ripple_mv = 1000 * vout_pp
print ripple_mv
meas tran vpump_v avg v(vpump) from=11u to=16u
meas tran vpump_start_v find v(vpump) at=0
rusage totalcputime
.endc
.end
