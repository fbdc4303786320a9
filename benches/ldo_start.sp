* LDO start-up on a rising pump rail: the pass gate is held until the rail is high
* ---------------------------------------------------------------------------
* ldo_start.sp   Output peak while the pump comes up
* ---------------------------------------------------------------------------
.include sources.inc

.param vref=1.2 vboost=1.40 vpump=3.6 load_ohms=10k
.param pump_open=4.13 pump_ohms=1.3e3

* pump rail ramped behind its output resistance
* The pump's own open-circuit level and output resistance, so that VPUMP
* settles at the chain's loaded level.
vpsrc    psrc   0      pwl(0 0 20u {pump_open})
rpump    psrc   vpump  {pump_ohms}
xpumpcap vpump  0      pump_cap

* clock-path rail, reference and bias
vddh     vddh   0      pwl(0 0 2u {vboost})
xreference vref reference level={vref}
xbias    vref vddh vpump icmp izcd iota 0 bias
rcmp     vddh   icmp   100k
rzcd     vddh   izcd   10k

xldo     vpump vref iota fb vout 0 ldo
xdivider vout fb 0 ldo_divider
rload    vout   0      {load_ohms}

.control
set num_threads=1
save v(vout) v(vpump)
tran 20n 80u 0 100n
meas tran vout_peak_v max v(vout)
meas tran vout_end_v avg v(vout) from=70u to=80u
meas tran vpump_end_v avg v(vpump) from=70u to=80u
rusage totalcputime
.endc
.end
