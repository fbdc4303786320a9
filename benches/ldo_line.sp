* LDO output over the whole pump range, 2.7 to 4.8 V, 10 kOhm
* ---------------------------------------------------------------------------
* ldo_line.sp   Regulation from a falling pump rail
* ---------------------------------------------------------------------------
.include sources.inc

.param vref=1.2 vboost=1.40

* pump rail, up to 4.8 V, then down to 2.7 V at the node under full load
vpsrc    psrc   0      pwl(0 0 5u 5.25 40u 5.25 140u 3.15)
rpump    psrc   vpump  1.7k
xpumpcap vpump  0      pump_cap

* clock-path rail, reference and bias
vddh     vddh   0      {vboost}
xreference vref reference level={vref}
xbias    vref vddh vpump icmp izcd iota 0 bias
rcmp     vddh   icmp   100k
rzcd     vddh   izcd   10k

xldo     vpump vref iota fb vout 0 ldo
xdivider vout fb 0 ldo_divider
rload    vout   0      10k

.control
set num_threads=1
save v(vout) v(vpump) v(xldo.gate)
tran 20n 140u 0 100n
meas tran vpump_top_v max v(vpump) from=40u to=140u
meas tran vpump_bottom_v min v(vpump) from=40u to=140u
meas tran vout_min_v min v(vout) from=40u to=140u
meas tran vout_max_v max v(vout) from=40u to=140u
meas tran gate_min_v min v(xldo.gate) from=40u to=140u
meas tran gate_max_v max v(xldo.gate) from=40u to=140u
rusage totalcputime
.endc
.end
