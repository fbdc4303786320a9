* ---------------------------------------------------------------------------
* input_hold.sp   Undervoltage hold of the boost switch
* ---------------------------------------------------------------------------
.subckt input_hold VIN VDDH HOLD GND

* ---------------------------------------------------------------------------
* Detector on VIN
* ---------------------------------------------------------------------------
* The sense nfet's gate is VIN itself, so the release follows its threshold
* over the corners and lies highest at slow_cold. While released a second,
* wider nfet joins it, so VIN must fall further to hold again.

xpull1  VIN    pmid   GND           sky130_fd_pr__res_high_po   w=0.35 l=1000                                                $ 1 MOhm
xpull2  pmid   det    GND           sky130_fd_pr__res_high_po   w=0.35 l=1000                                                $ 2 MOhm in all, 0.15 uA at the trip
xsense  det    VIN    GND    GND    sky130_fd_pr__nfet_01v8_lvt w=1    l=4  ad=0.29   as=0.29   pd=2.58 ps=2.58          $ release near 0.57 V at slow_cold
xhysn   det    VIN    hysx   GND    sky130_fd_pr__nfet_01v8_lvt w=5    l=4  ad=1.45   as=1.45   pd=10.58 ps=10.58 m=2    $ ten times the sense nfet
xhyss   hysx   ready  GND    GND    sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29   pd=2.58 ps=2.58          $ joins the hysteresis nfet once released

* inverter on VIN
xinvp   ready  det    VIN    VIN    sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ slow edge of det, kept small
xinvn   ready  det    GND    GND    sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ slow edge of det, kept small

* ---------------------------------------------------------------------------
* Output on VDDH
* ---------------------------------------------------------------------------
* ready swings to VIN only, so once VDDH is VBOOST the pfet stays partly on
* and is kept weak enough for the nfet to hold HOLD low.

xoutp   HOLD   ready  VDDH   VDDH   sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ weak, a few uA at most
xoutn   HOLD   ready  GND    GND    sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29   pd=2.58 ps=2.58          $ wins against the weak pfet from VIN = 0.4 V

.ends input_hold
