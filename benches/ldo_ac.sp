* LDO loop gain at 10 kOhm, 100 kOhm and the divider alone, broken at the feedback gate
* ---------------------------------------------------------------------------
* ldo_ac.sp   Regulator loop gain and phase margin
* ---------------------------------------------------------------------------
.include sources.inc

.param vref=1.2 vboost=1.40 vpump=3.6
.param break_henry=1n break_farad=1f load_ohms=10k
.param pump_open=4.13 pump_ohms=1.3e3 low_rail=0

* pump behind its output resistance, with its reservoir
* The pump's own open-circuit level and output resistance put VPUMP at the
* chain's loaded level. low_rail feeds the corner's vpump through 1.7 kOhm
* instead, which leaves the pass device near dropout at slow_cold.
vpsrc    psrc   0      {low_rail ? vpump : pump_open}
rpump    psrc   vpump  {low_rail ? 1.7e3 : pump_ohms}
xpumpcap vpump  0      pump_cap

* clock-path rail, reference and bias
vddh     vddh   0      {vboost}
xreference vref reference level={vref}
xbias    vref vddh vpump icmp izcd iota 0 bias
rcmp     vddh   icmp   100k
rzcd     vddh   izcd   10k

* regulator, loop opened at the feedback gate
* The inductor closes the loop at DC and the capacitor injects the test signal,
* so the operating point is the closed-loop one.
xldo     vpump vref iota fbin vout 0 ldo
xdivider vout fb 0 ldo_divider
lbreak   fb     fbin   {break_henry}
cbreak   fbin   inject {break_farad}
vinject  inject 0      dc 0 ac 1
rload    vout   0      {load_ohms}

* operating point from a settled start-up
* The hold latch gives the regulator a second DC solution with its pass gate
* shut, and the plain solver lands there at slow_cold. The bench therefore
* settles a start-up transient with the break network shorted, restarts the
* solver from its last point, and prints the DC output at each load.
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
let vout_10k_v = v(vout)
print vout_10k_v
let vpump_10k_v = v(vpump)
print vpump_10k_v
ac dec 40 10 100meg
let loop = -v(fb) / v(fbin)
let phase = 180 / pi * cph(loop)
let gain = db(loop)
meas ac cross_10k when gain=0 fall=1
meas ac phase_10k find phase at=cross_10k
let pm_10k_deg = 180 + phase_10k
print pm_10k_deg
* loop gain for the documents
* An AC plot is written as complex even for real vectors, so the curves are
* copied into a real plot first.
let hz = real(frequency)
set loop_plot = $curplot
setplot new
let frequency_hz = {$loop_plot}.hz
let gain_db = {$loop_plot}.gain
let phase_deg = {$loop_plot}.phase
setscale frequency_hz
write ldo_ac_10k.raw frequency_hz gain_db phase_deg
setplot $loop_plot

* 100 kOhm, settled with the break shorted
alterparam load_ohms = 100k
alterparam break_henry = 1n
alterparam break_farad = 1f
reset
tran 100n 200u 0 1u uic
let last = length(time) - 1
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

* 100 kOhm, loop broken
alterparam break_henry = 1e6
alterparam break_farad = 1
reset
op
let vout_100k_v = v(vout)
print vout_100k_v
ac dec 40 10 100meg
let loop = -v(fb) / v(fbin)
let phase = 180 / pi * cph(loop)
let gain = db(loop)
meas ac cross_100k when gain=0 fall=1
meas ac phase_100k find phase at=cross_100k
let pm_100k_deg = 180 + phase_100k
print pm_100k_deg
* loop gain for the documents
let hz = real(frequency)
set loop_plot = $curplot
setplot new
let frequency_hz = {$loop_plot}.hz
let gain_db = {$loop_plot}.gain
let phase_deg = {$loop_plot}.phase
setscale frequency_hz
write ldo_ac_100k.raw frequency_hz gain_db phase_deg
setplot $loop_plot

* divider alone, settled with the break shorted
alterparam load_ohms = 1e12
alterparam break_henry = 1n
alterparam break_farad = 1f
reset
tran 100n 200u 0 1u uic
let last = length(time) - 1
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

* divider alone, loop broken
alterparam break_henry = 1e6
alterparam break_farad = 1
reset
op
let vout_divider_v = v(vout)
print vout_divider_v
ac dec 40 10 100meg
let loop = -v(fb) / v(fbin)
let phase = 180 / pi * cph(loop)
let gain = db(loop)
meas ac cross_divider when gain=0 fall=1
meas ac phase_divider find phase at=cross_divider
let pm_divider_deg = 180 + phase_divider
print pm_divider_deg
* loop gain for the documents
let hz = real(frequency)
set loop_plot = $curplot
setplot new
let frequency_hz = {$loop_plot}.hz
let gain_db = {$loop_plot}.gain
let phase_deg = {$loop_plot}.phase
setscale frequency_hz
write ldo_ac_divider.raw frequency_hz gain_db phase_deg
setplot $loop_plot
* 10 kOhm on the low rail, settled with the break shorted
alterparam low_rail = 1
alterparam load_ohms = 10k
alterparam break_henry = 1n
alterparam break_farad = 1f
reset
tran 100n 200u 0 1u uic
let last = length(time) - 1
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

* 10 kOhm on the low rail, loop broken
alterparam break_henry = 1e6
alterparam break_farad = 1
reset
op
let vout_low_rail_v = v(vout)
print vout_low_rail_v
let vpump_low_rail_v = v(vpump)
print vpump_low_rail_v
ac dec 40 10 100meg
let loop = -v(fb) / v(fbin)
let phase = 180 / pi * cph(loop)
let gain = db(loop)
meas ac cross_low_rail when gain=0 fall=1
meas ac phase_low_rail find phase at=cross_low_rail
let pm_low_rail_deg = 180 + phase_low_rail
print pm_low_rail_deg
rusage totalcputime
.endc
.end
