* ---------------------------------------------------------------------------
* supply_select.sp   VDDH from the higher of VIN and VBOOST
* ---------------------------------------------------------------------------
.subckt supply_select VIN VBOOST VDDH RUN GND

* power switches
* The VIN switch is a stack of two, which more than halves its off-state leakage from
* VBOOST back into VIN at ff, 70 C for the same drop at a cold start.
xswin1   vddh     gin      midin    vddh     sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58   as=0.58   pd=4.58  ps=4.58  m=100  $ 200 um each, 31 mV drop at 25 uA at ss, 0 C, 0.55 V
xswin2   midin    gin      vin      vddh     sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58   as=0.58   pd=4.58  ps=4.58  m=100  $ 200 um each, 31 mV drop at 25 uA at ss, 0 C, 0.55 V
xswboost vddh     gboost   vboost   vddh     sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58   as=0.58   pd=4.58  ps=4.58  m=20   $ 40 um, 0.4 mA from 0.87 V at ss, 0 C

* VDDH decap
xdecmos  gnd      vddh     gnd      gnd      sky130_fd_pr__nfet_01v8     w=10   l=10   ad=2.9    as=2.9    pd=20.58 ps=20.58 m=100 $ 60 pF at 0.55 V, 78 pF at 1.4 V
xdecmim  vddh     gnd                        sky130_fd_pr__cap_mim_m3_1  w=10   l=10                                                     m=100 $ 20 pF over the MOS capacitor

* VBOOST divider
* The lower end is shorted while VBOOST is not selected, so VDDH is handed over near
* VIN + 0.3 V and handed back about 0.1 V lower.
xdivtop  vboost   tap      gnd               sky130_fd_pr__res_high_po   w=0.35 l=400                                                        $ 400 kOhm, 0.7 uA from VBOOST at 1.6 V
xdivmid  tap      lower    gnd               sky130_fd_pr__res_high_po   w=0.35 l=1081                                                       $ tap at 0.73 VBOOST while shorted
xdivhys  lower    gnd      gnd               sky130_fd_pr__res_high_po   w=0.35 l=779                                                        $ tap at 0.82 VBOOST once open
xhys     lower    gboost   gnd      gnd      sky130_fd_pr__nfet_01v8_lvt w=2    l=0.35 ad=0.58   as=0.58   pd=4.58  ps=4.58  m=2    $ 13 kOhm at 0.55 V, 2 % of the shorted resistor

* comparator bias
xbiasr1  vin      bias1    gnd               sky130_fd_pr__res_high_po   w=0.35 l=500                                                        $ 1.5 MOhm in all, 0.1 to 0.3 uA over the corners
xbiasr2  bias1    bias2    gnd               sky130_fd_pr__res_high_po   w=0.35 l=500                                                        $ 1.5 MOhm in all, 0.1 to 0.3 uA over the corners
xbiasr3  bias2    nbias    gnd               sky130_fd_pr__res_high_po   w=0.35 l=500                                                        $ 1.5 MOhm in all, 0.1 to 0.3 uA over the corners
xbiasn   nbias    nbias    gnd      gnd      sky130_fd_pr__nfet_01v8_lvt w=1    l=1    ad=0.29   as=0.29   pd=2.58  ps=2.58         $ long, matches the two sinks

* replica comparator
* Both pfets carry the same sink current, so sense goes high once the tap passes VIN whatever the threshold.
xrefr    vin      refsrc   gnd               sky130_fd_pr__res_high_po   w=0.35 l=300                                                        $ matches the 300 kOhm source resistance of the tap
xrefp    gate     gate     refsrc   refsrc   sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29   as=0.29   pd=2.58  ps=2.58         $ matched pair, bulk at its own source
xrefn    gate     nbias    gnd      gnd      sky130_fd_pr__nfet_01v8_lvt w=1    l=1    ad=0.29   as=0.29   pd=2.58  ps=2.58         $ sink, long for matching
xcmpp    sense    gate     tap      tap      sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29   as=0.29   pd=2.58  ps=2.58         $ matched pair, bulk at its own source
xcmpn    sense    nbias    gnd      gnd      sky130_fd_pr__nfet_01v8_lvt w=1    l=1    ad=0.29   as=0.29   pd=2.58  ps=2.58         $ sink, long for matching

* detector logic
xdetp1   detmid   sense    vddh     vddh     sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42         $ two weak pfets, sense only reaches 0.82 VBOOST
xdetp2   senseb   sense    detmid   vddh     sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42         $ two weak pfets, sense only reaches 0.82 VBOOST
xdetn1   senseb   sense    gnd      gnd      sky130_fd_pr__nfet_01v8_lvt w=2    l=0.35 ad=0.58   as=0.58   pd=4.58  ps=4.58  m=2    $ puts the trip near half VDDH against the weak pfets
xdetp3   detect   senseb   vddh     vddh     sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29   as=0.29   pd=2.58  ps=2.58         $ small logic
xdetn3   detect   senseb   gnd      gnd      sky130_fd_pr__nfet_01v8_lvt w=2    l=0.35 ad=0.58   as=0.58   pd=4.58  ps=4.58         $ small logic

* break before make
* Each enable waits until the other switch's gate has been seen off.
xnorapa  norab    detect   vddh     vddh     sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58   as=0.58   pd=4.58  ps=4.58         $ two in series
xnorapb  enin     boost    norab    vddh     sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58   as=0.58   pd=4.58  ps=4.58         $ two in series
xnorana  enin     detect   gnd      gnd      sky130_fd_pr__nfet_01v8_lvt w=2    l=0.35 ad=0.58   as=0.58   pd=4.58  ps=4.58         $ small logic
xnoranb  enin     boost    gnd      gnd      sky130_fd_pr__nfet_01v8_lvt w=2    l=0.35 ad=0.58   as=0.58   pd=4.58  ps=4.58         $ small logic
xnorbpa  norbb    senseb   vddh     vddh     sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58   as=0.58   pd=4.58  ps=4.58         $ two in series
xnorbpb  enboost  input    norbb    vddh     sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58   as=0.58   pd=4.58  ps=4.58         $ two in series
xnorbna  enboost  senseb   gnd      gnd      sky130_fd_pr__nfet_01v8_lvt w=2    l=0.35 ad=0.58   as=0.58   pd=4.58  ps=4.58         $ small logic
xnorbnb  enboost  input    gnd      gnd      sky130_fd_pr__nfet_01v8_lvt w=2    l=0.35 ad=0.58   as=0.58   pd=4.58  ps=4.58         $ small logic

* gate drivers
xginp    gin      enin     vddh     vddh     sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58   as=0.58   pd=4.58  ps=4.58  m=6    $ 1.5 pF switch gate
xginn    gin      enin     gnd      gnd      sky130_fd_pr__nfet_01v8_lvt w=2    l=0.35 ad=0.58   as=0.58   pd=4.58  ps=4.58  m=12   $ 1.5 pF switch gate
xgbp     gboost   enboost  vddh     vddh     sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58   as=0.58   pd=4.58  ps=4.58  m=2    $ 150 fF switch gate
xgbn     gboost   enboost  gnd      gnd      sky130_fd_pr__nfet_01v8_lvt w=2    l=0.35 ad=0.58   as=0.58   pd=4.58  ps=4.58  m=2    $ 150 fF switch gate

* start-up hold
* VDDH logic is dead while VDDH is low at power-up, so two weak devices keyed by the comparator
* hold the VIN switch on and the VBOOST switch off until VBOOST is seen. The gate drivers
* override them at once.
xstartp  startup  sense    vin      vin      sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42         $ small, on VIN
xstartn  startup  sense    gnd      gnd      sky130_fd_pr__nfet_01v8_lvt w=1    l=0.35 ad=0.29   as=0.29   pd=2.58  ps=2.58         $ small, on VIN
xhold    gin      startup  gnd      gnd      sky130_fd_pr__nfet_01v8_lvt w=1    l=0.35 ad=0.29   as=0.29   pd=2.58  ps=2.58         $ 1 uA at 0.6 V, far slower than the logic on 1.5 pF
xholdb   gboost   sense    vddh     vddh     sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42         $ minimum size, loses to the gate driver

* gate state feedback
xfbinp   input    gin      vddh     vddh     sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29   as=0.29   pd=2.58  ps=2.58         $ small logic
xfbinn   input    gin      gnd      gnd      sky130_fd_pr__nfet_01v8_lvt w=2    l=0.35 ad=0.58   as=0.58   pd=4.58  ps=4.58         $ small logic
xfbbp    boost    gboost   vddh     vddh     sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29   as=0.29   pd=2.58  ps=2.58         $ small logic
xfbbn    boost    gboost   gnd      gnd      sky130_fd_pr__nfet_01v8_lvt w=2    l=0.35 ad=0.58   as=0.58   pd=4.58  ps=4.58         $ small logic

* RUN output
xrunp    run      gboost   vddh     vddh     sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58   as=0.58   pd=4.58  ps=4.58         $ drives a few boost control gates
xrunn    run      gboost   gnd      gnd      sky130_fd_pr__nfet_01v8_lvt w=2    l=0.35 ad=0.58   as=0.58   pd=4.58  ps=4.58  m=2    $ drives a few boost control gates

.ends supply_select
