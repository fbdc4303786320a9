* Awalift chain: cold start at vdd, step to vin_high, 10 kOhm load
* ---------------------------------------------------------------------------
* chain.sp   Whole macro from cold start through an input step
* ---------------------------------------------------------------------------
.include ../cells/awalift.sp
.include chain_saves.inc

.param vin_high=0.75 vref=1.2

* harvester cell and board
vsrc    src    0      pwl(0 0 1u {vdd} 60u {vdd} 61u {vin_high})
rsrc    src    board  0.5
cboard  board  0      1u
vmeas   board  vin    0

* off-core inductor, Q 30 at 4 MHz
lext    vin    lxl    4.7u
rext    lxl    lx     3.9

* chip clock at input-rail swing, 2 ns edges, 1 kOhm
vphase  phase  0      pulse(0 1 20n 2n 2n 123n 250n)
bclk    clkdrv 0      v = v(vin) * v(phase)
rclk    clkdrv clk    1k

* reference
vrefsrc refsrc 0      {vref}
rref    refsrc vref   10k

xdut    vin lx clk vref vout 0 awalift
rload   vout   0      10k

.save v(vin) i(vmeas) i(lext) v(lx) v(vout) v(xdut.vboost) v(xdut.vpump) v(xdut.vddh) v(xdut.vcasc) v(xdut.pulse)

.control
set num_threads=1
tran 0.5n 100u 0 2n
write chain.raw
shell sh $ROOT/benches/cputime.sh
.endc
.end
