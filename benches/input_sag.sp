* Awalift input sag below the range and a stopped clock, from a settled state at 10 kOhm
* ---------------------------------------------------------------------------
* input_sag.sp   Recovery after an input sag and a frozen clock
* ---------------------------------------------------------------------------
.include ../cells/awalift.sp
.include sources.inc

.param vref=1.2 sag_level=0.45

* solver
.options reltol=2e-3

* harvester cell and board
* The cell sags from vdd to sag_level from 2 to 9 us and is back at vdd by 10 us,
* with 1 us edges.
vsrc       src   0     pwl(0 {vdd} 2u {vdd} 3u {sag_level} 9u {sag_level} 10u {vdd})
rsrc       src   board 0.5
cboard     board 0     1u
vmeas      board vin   0
xinductor  vin   lx    inductor

* chip clock at input-rail swing, 2 ns edges, 1 kOhm, held high from 24 to 27 us
* The regulator comes out of dropout with an overshoot that takes up to about
* 12 us to settle at slow_cold, so the clock stops 14 us after the input is back.
vphase     phase  0     pulse(0 1 20n 2n 2n 123n 250n)
vfreeze    freeze 0     pwl(0 0 24u 0 24.002u 1 27u 1 27.002u 0)
bclk       drive  0     v = v(vin) * max(v(phase), v(freeze))
rclk       drive  clk   1k

xreference vref  reference level={vref}
xdut       vin lx clk vref vout 0 0 0 awalift
rload      vout  0     10k

* settled start, as in the model's comparison run
.ic v(xdut.vboost)=1.40 v(xdut.vddh)=1.40 v(xdut.vpump)=3.75 v(vout)=2.40 v(xdut.vcasc)={2 * vdd}

.save v(vin) i(vmeas) v(vout) v(xdut.vboost) v(xdut.vpump) v(xdut.vddh) v(xdut.ph1) v(xdut.xswitch.gate)

.control
set num_threads=1
tran 0.5n 32u 0 2n
write input_sag.raw
rusage totalcputime
.endc
.end
