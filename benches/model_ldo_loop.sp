* Model parameters: regulator loop gain, crossover, supply path, supply current and dropout
* ---------------------------------------------------------------------------
* model_ldo_loop.sp   Regulator loop, supply path and dropout
* ---------------------------------------------------------------------------
.include sources.inc

.param vref=1.2 hold=1.40 pump_level=3.75 ramp_from=1
.param break_henry=1n break_farad=1f load_ohms=10k

* pump behind its output resistance, with its reservoir
* The pump rail ramps down from ramp_from for the dropout run only.
vpsrc    psrc   0      dc {pump_level} ac 0 pwl(0 {pump_level} {ramp_from} {pump_level} {ramp_from + 100u} 2.3)
rpump    psrc   vpump  1.7k
xpumpcap vpump  0      pump_cap

* clock-path rail, reference and bias
vddh     vddh   0      {hold}
xreference vref reference level={vref}
xbias    vref vddh vpump icmp izcd iota 0 bias
rcmp     vddh   icmp   100k
rzcd     vddh   izcd   10k

* regulator, loop opened at the feedback gate
* The inductor closes the loop at DC and the capacitor injects the test signal,
* so the operating point is the closed-loop one.
xldo     vpump vref iota fbin vout 0 ldo
xdivider divtop fb 0 ldo_divider
vdiv     vout   divtop 0
lbreak   fb     fbin   {break_henry}
cbreak   fbin   inject {break_farad}
vinject  inject 0      dc 0 ac 1
rload    vout   0      {load_ohms}

* operating point from a settled start-up
* The hold latch gives the regulator a second DC solution with its pass gate
* shut, and the plain solver lands there at slow_cold. The bench therefore
* settles a start-up transient with the break network shorted, restarts the
* solver from its last point, and prints the DC output.
.param start_vout=0 start_fb=0 start_fbin=0 start_vpump=0 start_iota=0 start_hold=0 start_ok=0 start_release=0 start_awake=0 start_unclamp=0 start_ref_soft=0 start_soft_top=0 start_gate=0 start_mirror=0 start_tail=0 start_nbias=0 start_det=0 start_miller=0 start_cmp_mirror=0 start_cmp_tail=0 start_replica_source=0
.nodeset v(vout)={start_vout}
.nodeset v(fb)={start_fb}
.nodeset v(fbin)={start_fbin}
.nodeset v(vpump)={start_vpump}
.nodeset v(iota)={start_iota}
.nodeset v(xldo.hold)={start_hold}
.nodeset v(xldo.ok)={start_ok}
.nodeset v(xldo.release)={start_release}
.nodeset v(xldo.awake)={start_awake}
.nodeset v(xldo.unclamp)={start_unclamp}
.nodeset v(xldo.ref_soft)={start_ref_soft}
.nodeset v(xldo.soft_top)={start_soft_top}
.nodeset v(xldo.gate)={start_gate}
.nodeset v(xldo.mirror)={start_mirror}
.nodeset v(xldo.tail)={start_tail}
.nodeset v(xldo.nbias)={start_nbias}
.nodeset v(xldo.det)={start_det}
.nodeset v(xldo.miller)={start_miller}
.nodeset v(xldo.cmp_mirror)={start_cmp_mirror}
.nodeset v(xldo.cmp_tail)={start_cmp_tail}
.nodeset v(xldo.replica_source)={start_replica_source}
.control
set num_threads=1

* 10 kOhm, settled with the break shorted
alterparam load_ohms = 10k
alterparam break_henry = 1n
alterparam break_farad = 1f
reset
tran 100n 200u 0 1u uic
let last = length(time) - 1
let ldo_supply_ua = -1e6 * i(vpsrc)[last]
let ldo_divider_ua = 1e6 * i(vdiv)[last]
let ldo_vpump_v = v(vpump)[last]
print ldo_supply_ua ldo_divider_ua ldo_vpump_v
let start_vout = v(vout)[last]
alterparam start_vout = $&start_vout
let start_fb = v(fb)[last]
alterparam start_fb = $&start_fb
let start_fbin = v(fbin)[last]
alterparam start_fbin = $&start_fbin
let start_vpump = v(vpump)[last]
alterparam start_vpump = $&start_vpump
let start_iota = v(iota)[last]
alterparam start_iota = $&start_iota
let start_hold = v(xldo.hold)[last]
alterparam start_hold = $&start_hold
let start_ok = v(xldo.ok)[last]
alterparam start_ok = $&start_ok
let start_release = v(xldo.release)[last]
alterparam start_release = $&start_release
let start_awake = v(xldo.awake)[last]
alterparam start_awake = $&start_awake
let start_unclamp = v(xldo.unclamp)[last]
alterparam start_unclamp = $&start_unclamp
let start_ref_soft = v(xldo.ref_soft)[last]
alterparam start_ref_soft = $&start_ref_soft
let start_soft_top = v(xldo.soft_top)[last]
alterparam start_soft_top = $&start_soft_top
let start_gate = v(xldo.gate)[last]
alterparam start_gate = $&start_gate
let start_mirror = v(xldo.mirror)[last]
alterparam start_mirror = $&start_mirror
let start_tail = v(xldo.tail)[last]
alterparam start_tail = $&start_tail
let start_nbias = v(xldo.nbias)[last]
alterparam start_nbias = $&start_nbias
let start_det = v(xldo.det)[last]
alterparam start_det = $&start_det
let start_miller = v(xldo.miller)[last]
alterparam start_miller = $&start_miller
let start_cmp_mirror = v(xldo.cmp_mirror)[last]
alterparam start_cmp_mirror = $&start_cmp_mirror
let start_cmp_tail = v(xldo.cmp_tail)[last]
alterparam start_cmp_tail = $&start_cmp_tail
let start_replica_source = v(xldo.replica_source)[last]
alterparam start_replica_source = $&start_replica_source

* 10 kOhm, loop broken
alterparam break_henry = 1e6
alterparam break_farad = 1
reset
op
let ldo_vout_v = v(vout)
print ldo_vout_v
ac dec 40 10 100meg
let loop = -v(fb) / v(fbin)
let phase = 180 / pi * cph(loop)
let gain = db(loop)
meas ac cross_10k when gain=0 fall=1
meas ac loop_low_db find gain at=10
let ldo_loop_gain_db = loop_low_db
let ldo_crossover_10k_khz = cross_10k / 1e3
print ldo_loop_gain_db ldo_crossover_10k_khz

* supply path at 10 kOhm, loop closed
alterparam break_henry = 1n
alterparam break_farad = 1f
reset
alter @vinject[acmag] = 0
alter @vpsrc[acmag] = 1
ac dec 40 10 100meg
let supply = v(vout) / v(vpump)
let supply_re = real(supply)
let supply_im = imag(supply)
meas ac supply_dc_re find supply_re at=10
meas ac supply_dc_im find supply_im at=10
meas ac supply_100k_re find supply_re at=100k
meas ac supply_100k_im find supply_im at=100k
meas ac supply_1meg_re find supply_re at=1meg
meas ac supply_1meg_im find supply_im at=1meg
alter @vpsrc[acmag] = 0
alter @vinject[acmag] = 1

* 100 kOhm and the divider alone, loop broken
* Both start from the nodesets of the 10 kOhm settling, which keeps the solver
* off the shut-gate solution without two more start-up transients.
alterparam break_henry = 1e6
alterparam break_farad = 1
alterparam load_ohms = 100k
reset
op
let ldo_vout_100k_v = v(vout)
print ldo_vout_100k_v
ac dec 40 10 100meg
let gain = db(-v(fb) / v(fbin))
meas ac cross_100k when gain=0 fall=1
let ldo_crossover_100k_khz = cross_100k / 1e3
print ldo_crossover_100k_khz
alterparam load_ohms = 1e12
reset
op
let ldo_vout_divider_v = v(vout)
print ldo_vout_divider_v
ac dec 40 10 100meg
let gain = db(-v(fb) / v(fbin))
meas ac cross_divider when gain=0 fall=1
let ldo_crossover_divider_khz = cross_divider / 1e3
print ldo_crossover_divider_khz
alterparam load_ohms = 10k

* dropout on a falling pump rail
alterparam break_henry = 1n
alterparam break_farad = 1f
alterparam ramp_from = 150u
reset
tran 100n 250u 0 1u uic
meas tran vout_before avg v(vout) from=130u to=150u
let vout_edge = 0.99 * vout_before
meas tran t_drop when v(vout)=vout_edge fall=1 from=150u
meas tran vpump_drop find v(vpump) at=t_drop
let ldo_dropout_v = vpump_drop - vout_edge
print ldo_dropout_v
rusage totalcputime
.endc
.end
