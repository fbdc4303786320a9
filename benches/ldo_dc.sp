* LDO output with its bias, fed through the pump's output resistance, 10 kOhm
* ---------------------------------------------------------------------------
* ldo_dc.sp   Regulated output at one pump level
* ---------------------------------------------------------------------------
.include sources.inc

.param vin_high=0.75 vref=1.2 vboost=1.40 vpump=3.6

* pump as a source behind its output resistance
vpsrc    psrc   0      pwl(0 0 5u {vpump})
rpump    psrc   vpump  1.7k
xpumpcap vpump  0      pump_cap

* clock-path rail and reference
vddh     vddh   0      {vboost}
xreference vref reference level={vref}

xbias    vref vddh vpump icmp izcd iota 0 bias
xldo     vpump vref iota fb vout 0 ldo
xdivider vout fb 0 ldo_divider
rload    vout   0      10k

* stand-ins for the boost's bias consumers
rcmp     vddh   icmp   100k
rzcd     vddh   izcd   10k

.control
set num_threads=1
save v(vout) v(vpump)
tran 10n 40u 0 50n
meas tran vout_v avg v(vout) from=35u to=40u
rusage totalcputime
.endc
.end
