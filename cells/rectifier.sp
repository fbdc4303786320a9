* ---------------------------------------------------------------------------
* rectifier.sp   Synchronous rectifier with zero-current detector
* ---------------------------------------------------------------------------
.subckt rectifier LX VIN VBOOST VDDH PULSE RUN IZCD DONE GND

* ---------------------------------------------------------------------------
* Power devices
* ---------------------------------------------------------------------------

xrect  LX  gp VBOOST VBOOST  sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=250 $ 5 mm, 5 Ohm, balances conduction and gate loss

* The diode carries the dead-time and start-up current at 0.1 V below the rectifier's own drain junction.
* Its deep n-well must be tied to LX. On VBOOST the p-well to deep n-well junction would be forward-biased
* by the same drop as the diode, and its own vertical PNP would send the start-up current to the substrate.
xdiode LX  LX VBOOST LX      sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=150 $ 3 mm, 0.67 V at 13 mA

* ---------------------------------------------------------------------------
* Control
* ---------------------------------------------------------------------------

* input inverters
xplbp  pulseb PULSE VDDH VDDH sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 3x the nfet
xplbn  pulseb PULSE GND  GND  sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xrunp  runb   RUN   VDDH VDDH sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 3x the nfet
xrunn  runb   RUN   GND  GND  sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic

* arm = PULSE and RUN
xarp1  armx   pulseb VDDH VDDH sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series pair, twice the inverter pfet
xarp2  arm    runb   armx VDDH sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series pair, twice the inverter pfet
xarn1  arm    pulseb GND  GND  sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xarn2  arm    runb   GND  GND  sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic

* seen latch, set once the current reads positive, cleared by PULSE
xsep1  seenx  PULSE  VDDH VDDH  sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series pair
xsep2  seen   seenn  seenx VDDH sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series pair
xsen1  seen   PULSE  GND  GND   sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xsen2  seen   seenn  GND  GND   sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xsnp1  seennx zpos   VDDH VDDH  sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series pair
xsnp2  seenn  seen   seennx VDDH sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series pair
xsnn1  seenn  zpos   GND  GND   sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xsnn2  seenn  seen   GND  GND   sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic

* late, 20 to 40 ns after PULSE falls
* The fall is starved by a resistor rather than a long nfet. The stack node under a
* long gate floats while the rails ramp from zero and the model charges it past 3 V.
xlt1p  pulsed  pulseb VDDH VDDH  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast rise with PULSE
xlt1n  pulsed  pulseb ltx  GND   sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, keeps the coupling off pulsed
xlt1r  ltx     GND    GND        sky130_fd_pr__res_high_po w=0.35 l=320 $ 320 kOhm on 80 fF, starves the fall
xltc   GND pulsed GND GND        sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 80 fF delay capacitor
xlt2p1 latex   PULSE  VDDH VDDH  sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series pair
xlt2p2 late    pulsed latex VDDH sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series pair
xlt2n1 late    PULSE  GND  GND   sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xlt2n2 late    pulsed GND  GND   sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic

* zero crossing = current no longer positive, once seen positive or once late
* The late term ends a conduction that never read positive, which would otherwise hold DONE low for good.
xslp1  slx     seen   VDDH VDDH  sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series pair
xslp2  sln     late   slx  VDDH  sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series pair
xsln1  sln     seen   GND  GND   sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xsln2  sln     late   GND  GND   sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xzcp1  zerox   sln    VDDH VDDH  sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series pair
xzcp2  zero    zpos   zerox VDDH sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series pair
xzcn1  zero    sln    GND  GND   sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xzcn2  zero    zpos   GND  GND   sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic

* on latch, set by arm, cleared by zero or by RUN low
xonp1  onx1   zero   VDDH VDDH  sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.35 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ three in series
xonp2  onx2   runb   onx1 VDDH  sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.35 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ three in series
xonp3  on     onn    onx2 VDDH  sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.35 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ three in series
xonn1  on     zero   GND  GND   sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xonn2  on     runb   GND  GND   sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xonn3  on     onn    GND  GND   sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xofp1  onnx   arm    VDDH VDDH  sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series pair
xofp2  onn    on     onnx VDDH  sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series pair
xofn1  onn    arm    GND  GND   sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xofn2  onn    on     GND  GND   sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic

* DONE and detector enable
xdop   DONE   on     VDDH VDDH  sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the switch logic
xdon   DONE   on     GND  GND   sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the switch logic

* damp = not on, not PULSE and RUN
xdmp1  dmx1   on     VDDH VDDH  sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.35 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ three in series
xdmp2  dmx2   PULSE  dmx1 VDDH  sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.35 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ three in series
xdmp3  dampn  runb   dmx2 VDDH  sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.35 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ three in series
xdmn1  dampn  on     GND  GND   sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xdmn2  dampn  PULSE  GND  GND   sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xdmn3  dampn  runb   GND  GND   sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic

* ---------------------------------------------------------------------------
* Ring damper
* ---------------------------------------------------------------------------

* LX rings around VIN with 1.5 mA after every demagnetisation. The damper
* shorts the inductor once the rectifier is off, so the next pulse starts from zero current.
xdb1p  dampx  dampn  VDDH VDDH  sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=3 $ 9 um, fanout 5
xdb1n  dampx  dampn  GND  GND   sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fanout 5
xdb2p  damp   dampx  VDDH VDDH  sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=9 $ 45 um, drives 6 pF of damper gate
xdb2n  damp   dampx  GND  GND   sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=3 $ 15 um, damper off ahead of the switch
* PULSE also pulls the damper gate down directly. Through the gate chain the damper
* stayed on for a nanosecond after the switch closed and shorted VIN to ground.
xdbk   damp   PULSE  GND  GND   sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 $ 10 um, beats the 45 um pfet for a moment
* The damper is a back-to-back pair in deep n-well with the p-well on the shared source,
* so neither device carries body bias. A single damper with its body at ground conducted
* about 20 times less near VIN at slow_cold and left LX ringing into the next pulse.
xdmpa  LX     damp   dmid dmid  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=90 $ 1.8 mm, LX side of the pair
xdmpb  VIN    damp   dmid dmid  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=90 $ 1.8 mm, VIN side of the pair

* ---------------------------------------------------------------------------
* Rectifier gate driver
* ---------------------------------------------------------------------------

* conduct = on and not PULSE
xcnp1  condn  on     VDDH VDDH  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nand pull-up
xcnp2  condn  pulseb VDDH VDDH  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nand pull-up
xcnn1  condn  on     cx   GND   sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pair
xcnn2  cx     pulseb GND  GND   sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pair

* taper on VDDH, about 5 a stage
xg1p   g1  condn VDDH VDDH  sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ taper stage 1
xg1n   g1  condn GND  GND   sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper stage 1
xg2p   g2  g1    VDDH VDDH  sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=6 $ taper stage 2, 30 um
xg2n   g2  g1    GND  GND   sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 $ taper stage 2, 10 um
xg3p   g3  g2    VDDH VDDH  sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=6 $ taper stage 3, 30 um
xg3n   g3  g2    GND  GND   sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 $ taper stage 3, 10 um

* The last stage runs on VBOOST so that the rectifier gate reaches its source and shuts it off.
xg4p   gp  g3    VBOOST VBOOST sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=30 $ 150 um, rectifier off in 1 ns
xg4n   gp  g3    GND  GND   sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8 $ 40 um, rectifier on in 1 ns

* ---------------------------------------------------------------------------
* Zero-current detector
* ---------------------------------------------------------------------------

* bias, enabled with the on latch
xenbp  zenb   on     VDDH VDDH  sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 3x the nfet
xenbn  zenb   on     GND  GND   sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xbref  IZCD   IZCD   VDDH VDDH  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reference diode for the 10 uA sink
xbsw1  bx1    zenb   VDDH VDDH  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ enable switch, wide for low drop
xbmir  nbias  IZCD   bx1  VDDH  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copies 10 uA
xbdio  nbias  nbias  GND  GND   sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for mirror accuracy
xboff  nbias  zenb   GND  GND   sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the sinks off when idle

* common-gate pair, LX side on 5 V devices
xzpb   zg  zg  VBOOST VBOOST    sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to the LX side
* The LX side well sits on VBOOST because a well on LX kicks zd below ground at every switch edge.
xzpa   zd  zg  LX     VBOOST    sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ source on LX, up to 2.7 V
xznb   zg  nbias GND  GND       sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA into the reference side

* current comparator, a few fF on zo for speed
xznd   zd  zd  GND  GND         sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode load clamps zd well under 1 V
xzno   zo  zd  GND  GND         sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the LX side current
xzsw   zx  zenb VDDH VDDH       sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ enable switch, wide for low drop
xzpo   zo  IZCD zx  VDDH        sky130_fd_pr__pfet_01v8_lvt w=4.8 l=0.35 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ 20 percent above the reference side, trips ahead of zero
xzpu   zo  on   VDDH VDDH       sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds zo high when idle

* zpos high while the inductor current is positive
xzi1p  zpos zo  VDDH VDDH       sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 3x the nfet
xzi1n  zpos zo  GND  GND        sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic

.ends rectifier
