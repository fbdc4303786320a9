* ---------------------------------------------------------------------------
* input_hold.sp   Undervoltage hold of the boost switch
* ---------------------------------------------------------------------------
.subckt input_hold VIN RUN HOLD GND

* ---------------------------------------------------------------------------
* Detector on VIN
* ---------------------------------------------------------------------------
* The sense nfet's gate is VIN itself, so the release follows its threshold
* over the corners and lies highest at slow_cold. While released a second,
* wider nfet joins it, so VIN must fall further to hold again.

xpull1  VIN    pmid   GND           sky130_fd_pr__res_high_po   w=0.35 l=1000                                                $ 1 MOhm
xpull2  pmid   det    GND           sky130_fd_pr__res_high_po   w=0.35 l=1000                                                $ 2 MOhm in all, 0.15 uA at the trip
xsense  det    VIN    GND    GND    sky130_fd_pr__nfet_01v8_lvt w=0.5  l=4  ad=0.145  as=0.145  pd=1.58 ps=1.58          $ release near 0.57 V at slow_cold and 0.50 V at tt
xhysn   det    VIN    hysx   GND    sky130_fd_pr__nfet_01v8_lvt w=5    l=4  ad=1.45   as=1.45   pd=10.58 ps=10.58 m=6    $ sixty times the sense nfet, hold about 40 mV lower
xhyss   hysx   ready  GND    GND    sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29   pd=2.58 ps=2.58          $ joins the hysteresis nfet once released

* inverter on VIN
xinvp   ready  det    VIN    VIN    sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29 as=0.29   pd=2.58 ps=2.58          $ small logic
xinvn   ready  det    GND    GND    sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        $ small logic

* ---------------------------------------------------------------------------
* Output, HOLD = not (ready or RUN)
* ---------------------------------------------------------------------------
* HOLD swings to VIN only, a full level while VDDH is still VIN. RUN ends
* the hold at the handover, where VDDH becomes VBOOST and a VIN-high HOLD
* would leave the enable's pfet partly on. An input sag after the start is
* then met as before, by the boost itself.

xoutp   holdx  ready  VIN    VIN    sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58 as=0.58   pd=4.58 ps=4.58          $ drives the enable gates of the switch
xoutrp  HOLD   RUN    holdx  VIN    sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58 as=0.58   pd=4.58 ps=4.58          $ off once RUN is VBOOST, above VIN
xoutn   HOLD   ready  GND    GND    sky130_fd_pr__nfet_01v8_lvt w=1    l=0.35 ad=0.29 as=0.29   pd=2.58 ps=2.58          $ drives the enable gates of the switch
xoutrn  HOLD   RUN    GND    GND    sky130_fd_pr__nfet_01v8_lvt w=1    l=0.35 ad=0.29 as=0.29   pd=2.58 ps=2.58          $ clears the hold after the handover

.ends input_hold
