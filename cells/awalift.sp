* ---------------------------------------------------------------------------
* awalift.sp   Awalift step-up supply macro, top level
* ---------------------------------------------------------------------------
.subckt awalift VIN LX CLK VREF VOUT GND

* supplies
xselect   VIN  VBOOST VDDH RUN GND                        supply_select
xcascode  VIN  CLK    VCASC GND                           cascode_bias

* clock path
xshaper   CLK  VIN    VDDH CLKH GND                       duty_shaper
xphases   CLKH VDDH   PH1  PH2  GND                       nonoverlap

* boost
xskip     VBOOST VREF VDDH PH2 RUN ICMP SKIP GND          skip_comparator
xswitch   LX   VCASC  VDDH PH1 SKIP DONE PULSE GND        boost_switch
xrect     LX   VIN    VBOOST VDDH PULSE RUN IZCD DONE GND rectifier
xboostcap VBOOST GND                                      boost_cap

* bias
xbias     VREF VDDH   VPUMP ICMP IZCD IOTA GND            bias

* pump and regulator
xpump     VBOOST VPUMP PH1 PH2 GND                        pump
xpumpcap  VPUMP GND                                       pump_cap
xldo      VPUMP VREF  IOTA FB VOUT GND                    ldo
xdivider  VOUT  FB    GND                                 ldo_divider

* estimated wire loads
* Long routes only, at about 0.1 fF/um of metal 2 to 3. The pump core loses
* its share once it is drawn and extracted.
cw_lx     LX     GND 2p
cw_ph1    PH1    GND 150f
cw_ph2    PH2    GND 150f
cw_clkh   CLKH   GND 50f
cw_vcasc  VCASC  GND 50f
cw_skip   SKIP   GND 30f
cw_done   DONE   GND 30f
cw_pulse  PULSE  GND 30f
cw_run    RUN    GND 50f
cw_icmp   ICMP   GND 30f
cw_izcd   IZCD   GND 30f
cw_iota   IOTA   GND 80f
cw_fb     FB     GND 20f

.ends awalift
