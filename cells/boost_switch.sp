* ---------------------------------------------------------------------------
* boost_switch.sp   Cascoded boost switch with sampled enable
* ---------------------------------------------------------------------------
.subckt boost_switch LX VCASC VDDH PH1 SKIP HOLD DONE PULSE GND

* ---------------------------------------------------------------------------
* Enable, sampled at the rise of PH1
* ---------------------------------------------------------------------------

* done inverter
xdonp  doneb DONE VDDH VDDH  sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ about the L 0.35 nfet's current below threshold
xdonn  doneb DONE GND  GND   sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L 0.35, an L 0.15 nfet stalls below threshold at 0.55 V

* enable = not SKIP, not HOLD and DONE
xenp0  enh   HOLD  VDDH VDDH sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.35 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ stack of three, as strong as the pair of 3 um it replaced
xenp1  enx   SKIP  enh  VDDH sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.35 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ stack of three, as strong as the pair of 3 um it replaced
xenp2  en    doneb enx  VDDH sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.35 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ stack of three, as strong as the pair of 3 um it replaced
xenn0  en    HOLD  GND  GND  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L 0.35, an L 0.15 nfet stalls below threshold at 0.55 V
xenn1  en    SKIP  GND  GND  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L 0.35, an L 0.15 nfet stalls below threshold at 0.55 V
xenn2  en    doneb GND  GND  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L 0.35, an L 0.15 nfet stalls below threshold at 0.55 V

* complements
xenbp  enb   en  VDDH VDDH   sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ about the L 0.35 nfet's current below threshold
xenbn  enb   en  GND  GND    sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L 0.35, an L 0.15 nfet stalls below threshold at 0.55 V
xphbp  ph1b  PH1 VDDH VDDH   sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ sets the switch turn-off delay at 0.6 V
xphbn  ph1b  PH1 GND  GND    sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3 $ 6 um at L 0.35 drives the shifter and both latch stacks

* latch, transparent while PH1 is low
* ph1b drives the upper device of the set and reset stacks. At the bottom it
* left the stack node floating at ground, and each fall pulled that node to
* -0.45 V, the worst 1.8 V stress of the chain.
xsp1   setn  en   VDDH VDDH  sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ nand pull-up
xsp2   setn  ph1b VDDH VDDH  sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ nand pull-up
xsn1   setn  ph1b sx   GND   sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 $ 4 um at L 0.35 pulls fully low within half a period at 0.55 V
xsn2   sx    en   GND  GND   sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 $ 4 um at L 0.35 pulls fully low within half a period at 0.55 V
xrp1   rstn  enb  rtx  VDDH  sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ nand pull-up
xrp2   rstn  ph1b rtx  VDDH  sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ nand pull-up
xrtp   rtx   timeout VDDH VDDH sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series with the pull-ups, twice their width
xrtn   rstn  timeout GND GND sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clears the latch at the time-out
xrn1   rstn  ph1b rx   GND   sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 $ 4 um at L 0.35 pulls fully low within half a period at 0.55 V
xrn2   rx    enb  GND  GND   sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 $ 4 um at L 0.35 pulls fully low within half a period at 0.55 V
xqp1   q     setn VDDH VDDH  sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ nand pull-up
xqp2   q     qb   VDDH VDDH  sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ nand pull-up
xqn1   q     setn qx   GND   sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 $ 4 um at L 0.35 pulls fully low within half a period at 0.55 V
xqn2   qx    qb   GND  GND   sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 $ 4 um at L 0.35 pulls fully low within half a period at 0.55 V
xqbp1  qb    rstn VDDH VDDH  sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ nand pull-up
xqbp2  qb    q    VDDH VDDH  sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ nand pull-up
xqbn1  qb    rstn qbx  GND   sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 $ 4 um at L 0.35 pulls fully low within half a period at 0.55 V
xqbn2  qbx   q    GND  GND   sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 $ 4 um at L 0.35 pulls fully low within half a period at 0.55 V

* on-time limit
* The switch must turn off even when PH1 stays high, which a clock frozen high
* or too small for the duty shaper's shifter leaves it. The timer starts with
* PH1 and ends the pulse by clearing the latch a little after the longest
* normal PH1, and PH1 falling resets it. While VDDH is still VIN at a cold
* start its charging pfet runs below threshold, so it never cuts a pulse there.
xtmp   tmx   ph1b VDDH VDDH  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ standard threshold, long, so the timer stalls at VDDH = VIN
xtmr   tmx   tmr  GND        sky130_fd_pr__res_high_po w=0.35 l=400 $ 400 kOhm, about 150 ns to the inverter threshold at tt
xtmn   tmr   ph1b GND  GND   sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 $ L 0.35, resets the timer while PH1 is low even at 0.55 V
xtmc   GND   tmr  GND  GND   sky130_fd_pr__nfet_01v8 w=8 l=10 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ timer capacitor, 0.6 pF once inverted
xtbp   timeb tmr  VDDH VDDH  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xtbn   timeb tmr  GND  GND   sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xtop   timeout timeb VDDH VDDH sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xton   timeout timeb GND GND sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic

* ---------------------------------------------------------------------------
* Gate driver
* ---------------------------------------------------------------------------

* PH1 drives the shifter directly, so no VDDH gate sits in the turn-on path.
* At VDDH = VIN = 0.6 V and slow_cold each such gate costs 10 to 30 ns.
* The driver runs on VCASC (2 VIN) because a 0.6 V gate leaves the lvt switch
* at under 1 mA at slow_cold during a cold start. VCASC supplies about 3 pC a pulse.
xlsn1  lsa   PH1   lsn  GND   sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 $ 16 um, wins against the pfet stack at 0.6 V
xlsn2  lsn   q     GND  GND   sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 $ 16 um, wins against the pfet stack at 0.6 V
xlsn3  lsb   ph1b  GND  GND   sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 $ 8 um, holds lsb low between pulses
xlsn4  lsb   qb    GND  GND   sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 $ 8 um, holds lsb low between pulses
xlsp1  lsx1  PH1   VCASC VCASC sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, limits the fight
xlsp5  lsx1  q     VCASC VCASC sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lifts lsa once the latch clears with PH1 still high, weak to add little to the fight
xlsp2  lsa   lsb   lsx1 VCASC sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross-coupled load
xlsp3  lsx2  ph1b  VCASC VCASC sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, limits the fight
xlsp4  lsb   lsa   lsx2 VCASC sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross-coupled load

* taper on VCASC, about 5 a stage
xd1p   drv1  lsa   VCASC VCASC sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ taper stage 1
xd1n   drv1  lsa   GND  GND  sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ taper stage 1
xd2p   drv2  drv1  VCASC VCASC sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8 $ taper stage 2, 40 um
xd2n   drv2  drv1  GND  GND  sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4 $ taper stage 2, 12 um
xd3p   gate  drv2  VCASC VCASC sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=40 $ 200 um, switch on within 1 ns
xd3n   gate  drv2  GND  GND  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=12 $ 60 um, switch off within 0.3 ns

* ---------------------------------------------------------------------------
* Power devices
* ---------------------------------------------------------------------------

xsw    mid   gate  GND  GND  sky130_fd_pr__nfet_01v8_lvt   w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=240 $ 1.2 mm, 0.9 Ohm at 1.2 V gate, 3 pC of gate charge
xcasc  LX    VCASC mid  GND  sky130_fd_pr__nfet_g5v0d10v5  w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=350 $ 7 mm, 1.4 Ohm with 1.2 V on its gate

* ---------------------------------------------------------------------------
* Pulse flag
* ---------------------------------------------------------------------------

* Trip low so that PULSE falls only once the switch is nearly off, ahead of the rectifier.
* PULSE rises from drv1, ahead of the gate, to shorten the overlap of the LX damper with the switch.
xpfp1  pfx    drv1 VDDH VDDH sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weak series pull-up sets a low threshold
xpfp2  pulseb gate pfx  VDDH sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weak series pull-up sets a low threshold
xpfn1  pulseb drv1 GND  GND  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ early rise of PULSE
xpfn2  pulseb gate GND  GND  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong pull-down sets a low threshold
xpop   PULSE pulseb VDDH VDDH sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the rectifier logic
xpon   PULSE pulseb GND  GND  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the rectifier logic

.ends boost_switch
