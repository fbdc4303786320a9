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

* electromagnetic harvester coil between ac1 and ac2
* The EMF starts at zero and rises, so ac1 leads in the first half-cycle.
* A phase in degrees starts it later in the cycle.
.subckt coil ac1 ac2 params: emf=0.9 freq=100 phase=0
vemf    emf    ac2    sin(0 {emf} {freq} 0 0 {phase})
rcoil   emf    lc     10
lcoil   lc     end    0.5m
vmeas   end    ac1    0
.ends coil

* off-core storage on VIN, 220 uF with its ESR beside the 1 uF board capacitor
.subckt storage vin
cstore  vin    esr    220u
resr    esr    0      50m
cboard  vin    0      1u
.ends storage
