* ---------------------------------------------------------------------------
* nonoverlap.sp   Two-phase clock with dead time
* ---------------------------------------------------------------------------
.subckt nonoverlap CLKH VDDH PH1 PH2 GND

* clock inverter
xclkp   clkb    clkh    vddh    vddh    sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58   as=0.58   pd=4.58 ps=4.58         $ matches one NOR input
xclkn   clkb    clkh    gnd     gnd     sky130_fd_pr__nfet_01v8_lvt w=2    l=0.35 ad=0.58   as=0.58   pd=4.58 ps=4.58         $ matches one NOR input

* NOR of clkb and delayed set2
xnor1pa nor1a   clkb    vddh    vddh    sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58   as=0.58   pd=4.58 ps=4.58         $ two in series, pfet is the strong side at 0.55 V
xnor1pb set1    late2   nor1a   vddh    sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58   as=0.58   pd=4.58 ps=4.58         $ late input next to the output
xnor1na set1    clkb    gnd     gnd     sky130_fd_pr__nfet_01v8_lvt w=2    l=0.35 ad=0.58   as=0.58   pd=4.58 ps=4.58 m=2     $ L 0.35 carries 3x the current of L 0.15 at ss, 0.55 V
xnor1nb set1    late2   gnd     gnd     sky130_fd_pr__nfet_01v8_lvt w=2    l=0.35 ad=0.58   as=0.58   pd=4.58 ps=4.58 m=2     $ L 0.35 carries 3x the current of L 0.15 at ss, 0.55 V

* NOR of clkh and delayed set1
xnor2pa nor2a   clkh    vddh    vddh    sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58   as=0.58   pd=4.58 ps=4.58         $ two in series, pfet is the strong side at 0.55 V
xnor2pb set2    late1   nor2a   vddh    sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58   as=0.58   pd=4.58 ps=4.58         $ late input next to the output
xnor2na set2    clkh    gnd     gnd     sky130_fd_pr__nfet_01v8_lvt w=2    l=0.35 ad=0.58   as=0.58   pd=4.58 ps=4.58 m=2     $ L 0.35 carries 3x the current of L 0.15 at ss, 0.55 V
xnor2nb set2    late1   gnd     gnd     sky130_fd_pr__nfet_01v8_lvt w=2    l=0.35 ad=0.58   as=0.58   pd=4.58 ps=4.58 m=2     $ L 0.35 carries 3x the current of L 0.15 at ss, 0.55 V

* PH1 driver
xph1p1  drive1  set1    vddh    vddh    sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58   as=0.58   pd=4.58 ps=4.58         $ taper of four into the output stage
xph1n1  drive1  set1    gnd     gnd     sky130_fd_pr__nfet_01v8_lvt w=2    l=0.35 ad=0.58   as=0.58   pd=4.58 ps=4.58 m=4     $ taper of four into the output stage
xph1p2  ph1     drive1  vddh    vddh    sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58   as=0.58   pd=4.58 ps=4.58 m=4     $ 120 fF load, 10 ns edge at 0.55 V
xph1n2  ph1     drive1  gnd     gnd     sky130_fd_pr__nfet_01v8_lvt w=2    l=0.35 ad=0.58   as=0.58   pd=4.58 ps=4.58 m=8     $ 120 fF load, 10 ns edge at 0.55 V

* PH2 driver
xph2p1  drive2  set2    vddh    vddh    sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58   as=0.58   pd=4.58 ps=4.58         $ taper of four into the output stage
xph2n1  drive2  set2    gnd     gnd     sky130_fd_pr__nfet_01v8_lvt w=2    l=0.35 ad=0.58   as=0.58   pd=4.58 ps=4.58 m=4     $ taper of four into the output stage
xph2p2  ph2     drive2  vddh    vddh    sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58   as=0.58   pd=4.58 ps=4.58 m=4     $ 120 fF load, 10 ns edge at 0.55 V
xph2n2  ph2     drive2  gnd     gnd     sky130_fd_pr__nfet_01v8_lvt w=2    l=0.35 ad=0.58   as=0.58   pd=4.58 ps=4.58 m=8     $ 120 fF load, 10 ns edge at 0.55 V

* dead-time delays
* The feedback is taken from the NOR outputs rather than from PH1 and PH2, which keeps two
* slow gate delays out of the dead time at a cold start. The RC still keeps the outputs apart.
xdel1r  set1    late1   gnd     sky130_fd_pr__res_high_po   w=0.35 l=150                                                   $ 150 kOhm, RC of 8 ns that does not scale with VDDH
xdel1c  gnd     late1   gnd     gnd     sky130_fd_pr__nfet_01v8     w=2.5  l=2.5  ad=0.725  as=0.725  pd=5.58 ps=5.58         $ MOS capacitor, about 50 fF
xdel2r  set2    late2   gnd     sky130_fd_pr__res_high_po   w=0.35 l=150                                                   $ 150 kOhm, RC of 8 ns that does not scale with VDDH
xdel2c  gnd     late2   gnd     gnd     sky130_fd_pr__nfet_01v8     w=2.5  l=2.5  ad=0.725  as=0.725  pd=5.58 ps=5.58         $ MOS capacitor, about 50 fF

.ends nonoverlap
