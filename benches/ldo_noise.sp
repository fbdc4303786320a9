* LDO output noise at 10 kOhm, fed through the pump's output resistance
* ---------------------------------------------------------------------------
* ldo_noise.sp   Regulator output noise from .noise
* ---------------------------------------------------------------------------
.include sources.inc

.param vref=1.2 vboost=1.40 vpump=3.6

* KLU gives wrong .noise results in this ngspice, so the Sparse solver is used.
.options sparse

* pump as a source behind its output resistance, with its reservoir
vpsrc    psrc   0      {vpump}
rpump    psrc   vpump  1.7k
xpumpcap vpump  0      pump_cap

* clock-path rail, reference and bias
vddh     vddh   0      {vboost}
xreference vref reference level={vref}
xbias    vref vddh vpump icmp izcd iota 0 bias
rcmp     vddh   icmp   100k
rzcd     vddh   izcd   10k

* regulator and load
xldo     vpump vref iota fb vout 0 ldo
xdivider vout fb 0 ldo_divider
rload    vout   0      10k

* operating point from a settled start-up
* The hold latch gives the regulator a second DC solution with its pass gate
* shut, so the start-up is settled in a transient and its last point is
* handed to the solver as node sets before the noise analysis.
.param start_vout=0 start_fb=0 start_vpump=0 start_iota=0 start_hold=0 start_ok=0 start_release=0 start_awake=0 start_unclamp=0 start_ref_soft=0 start_soft_top=0 start_gate=0 start_mirror=0 start_tail=0 start_nbias=0 start_det=0 start_miller=0 start_cmp_mirror=0 start_cmp_tail=0 start_replica_source=0
.nodeset v(vout)={start_vout}
.nodeset v(fb)={start_fb}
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

* settled start-up
tran 100n 200u 0 1u uic
let last = length(time) - 1
let start_vout = v(vout)[last]
alterparam start_vout = $&start_vout
let start_fb = v(fb)[last]
alterparam start_fb = $&start_fb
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

* regulated operating point
reset
op
let noise_vout_v = v(vout)
print noise_vout_v

* spectrum and integral, 10 Hz to 1 MHz
* The shared reference source has no AC value, and .noise needs one at its input.
alter @v.xreference.vsrc[acmag] = 1
noise v(vout) v.xreference.vsrc dec 20 10 1meg
setplot noise1
write ldo_noise.raw onoise_spectrum
let output_noise_uv = noise2.onoise_total * 1e6
print output_noise_uv

* spot noise at 100 kHz
noise v(vout) v.xreference.vsrc lin 1 100k 100k
let spot_noise_nv = noise3.onoise_spectrum * 1e9
print spot_noise_nv
rusage totalcputime
.endc
.end
