* ---------------------------------------------------------------------------
* sources.inc   Harvester, inductor, clock and reference of the benches
* ---------------------------------------------------------------------------

* harvester cell and board
* The cell rises from initial to start in 1 us and steps to final with a 1 us
* edge at step_at. Benches without a step leave step_at far beyond their end.
.subckt harvester vin params: initial=0 start=0.6 final=0.75 step_at=1
vsrc    src    0      pwl(0 {initial} 1u {start} {step_at} {start} {step_at + 1u} {final})
rsrc    src    board  0.5
cboard  board  0      1u
vmeas   board  vin    0
.ends harvester

* off-core inductor, Q 30 at 4 MHz
.subckt inductor vin lx
lext    vin    lxl    4.7u
rext    lxl    lx     3.9
.ends inductor

* chip clock at input-rail swing, 2 ns edges, 1 kOhm
.subckt clock vin clk
vphase  phase  0      pulse(0 1 20n 2n 2n 123n 250n)
bclk    drive  0      v = v(vin) * v(phase)
rclk    drive  clk    1k
.ends clock

* reference through 10 kOhm
.subckt reference vref params: level=1.2
vsrc    src    0      {level}
rref    src    vref   10k
.ends reference
