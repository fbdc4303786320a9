* ---------------------------------------------------------------------------
* awalift.sp   Awalift step-up supply macro, top level
* ---------------------------------------------------------------------------
.subckt awalift VIN LX CLK VREF VOUT GND AC1 AC2

* supplies
xselect   VIN  VBOOST VDDH RUN GND                        supply_select
xcascode  VIN  CLK    VCASC GND                           cascode_bias

* clock path
xshaper   CLK  VIN    VDDH CLKH GND                       duty_shaper
xphases   CLKH VDDH   PH1  PH2  GND                       nonoverlap

* boost
xskip     VBOOST VREF VDDH PH2 RUN ICMP SKIP GND          skip_comparator
xhold     VIN  RUN    HOLD GND                            input_hold
xswitch   LX   VCASC  VDDH PH1 SKIP HOLD DONE PULSE GND   boost_switch
xrect     LX   VIN    VBOOST VDDH PULSE RUN IZCD DONE GND rectifier
xboostcap VBOOST GND                                      boost_cap

* bias
xbias     VREF VDDH   VPUMP ICMP IZCD IOTA GND            bias

* AC input
xinrect   AC1  AC2    VIN  VDDH RUN VOUT VREF GND        input_rectifier

* pump and regulator
xpump     VBOOST VPUMP PH1 PH2 GND                        pump
xpumpcap  VPUMP GND                                       pump_cap
xldo      VPUMP VREF  IOTA FB VOUT GND                    ldo
xdivider  VOUT  FB    GND                                 ldo_divider

* estimated wire loads
* Long routes between blocks only, at about 0.1 fF/um of metal 2 to 3. The
* pump is drawn and extracted, with its own wiring (3 fF on each phase), so no
* estimate reaches inside it.
cw_lx     LX     GND 2p
cw_ph1    PH1    GND 150f
cw_ph2    PH2    GND 150f
cw_clkh   CLKH   GND 50f
cw_vcasc  VCASC  GND 50f
cw_skip   SKIP   GND 30f
cw_hold   HOLD   GND 30f
cw_done   DONE   GND 30f
cw_pulse  PULSE  GND 30f
cw_run    RUN    GND 50f
cw_icmp   ICMP   GND 30f
cw_izcd   IZCD   GND 30f
cw_iota   IOTA   GND 80f
cw_fb     FB     GND 20f

* estimated substrate parasitics
* A p+ region that rises above its n-well injects into the substrate through
* the vertical PNP, which the MOS models leave out. Each is the kit's PNP in
* W0p68L0p68 emitter units over the p+ area, and the MOS junction to the well
* stays in its model, so the junction current is about doubled (pessimistic).
* The cascode_bias top plates are reached by their hierarchical names, and a
* test fails if either name no longer meets a net of that cell.
xsub_rectifier  GND VBOOST LX             sky130_fd_pr__pnp_05v5_W0p68L0p68 m=3142 $ 1453 um2, rectifier drains and detector source on LX, wells on VBOOST
xsub_cascode_a  GND VCASC  xcascode.topa  sky130_fd_pr__pnp_05v5_W0p68L0p68 m=60   $ 28 um2, output pfet drains on topa, well on VCASC
xsub_cascode_b  GND VCASC  xcascode.topb  sky130_fd_pr__pnp_05v5_W0p68L0p68 m=60   $ 28 um2, output pfet drains on topb, well on VCASC
xsub_precharge  GND VCASC  VIN            sky130_fd_pr__pnp_05v5_W0p68L0p68 m=38   $ 17.4 um2, pre-charge pfet sources on VIN, well on VCASC
* The rectifier's NMOS diode has its deep n-well on LX, over the substrate.
xsub_diode_well GND LX     sky130_fd_pr__model__parasitic__diode_ps2dn area=4700 perim=275 $ 150 gates of 20 um in three rows, 65 x 72 um with its ring
* The pump's switch pfets inject at each plate edge, when a drain rises above
* its well before the channel turns on, which the pump's start-up clamps keep
* small. The pump's deep n-wells sit on their own p-wells, so that junction
* has no bias and only the deep n-well to substrate remains, reverse-biased.
xsub_pump_p1a   GND xpump.vmid xpump.n1a  sky130_fd_pr__pnp_05v5_W0p68L0p68 m=125 $ 58 um2, xp1a drains on n1a, well on vmid
xsub_pump_p1b   GND xpump.vmid xpump.n1b  sky130_fd_pr__pnp_05v5_W0p68L0p68 m=125 $ 58 um2, xp1b drains on n1b, well on vmid
xsub_pump_p2a   GND VPUMP      xpump.n2a  sky130_fd_pr__pnp_05v5_W0p68L0p68 m=125 $ 58 um2, xp2a drains on n2a, well on VPUMP
xsub_pump_p2b   GND VPUMP      xpump.n2b  sky130_fd_pr__pnp_05v5_W0p68L0p68 m=125 $ 58 um2, xp2b drains on n2b, well on VPUMP
xsub_pump_well1 GND VBOOST     sky130_fd_pr__model__parasitic__diode_ps2dn area=900 perim=122 $ stage-1 nfet pair, 25 x 36 um with its ring
xsub_pump_well2 GND xpump.vmid sky130_fd_pr__model__parasitic__diode_ps2dn area=900 perim=122 $ stage-2 nfet pair, 25 x 36 um with its ring
xsub_clamp_1a   GND xpump.n1a  sky130_fd_pr__model__parasitic__diode_ps2dn area=500 perim=90 $ each clamp 25 x 20 um with its ring
xsub_clamp_1b   GND xpump.n1b  sky130_fd_pr__model__parasitic__diode_ps2dn area=500 perim=90
xsub_clamp_2a   GND xpump.n2a  sky130_fd_pr__model__parasitic__diode_ps2dn area=500 perim=90
xsub_clamp_2b   GND xpump.n2b  sky130_fd_pr__model__parasitic__diode_ps2dn area=500 perim=90

* The input rectifier's pins dip below ground at each half-cycle start. The
* upper pfets' p+ on each pin sits in a well that follows the higher of pin
* and VIN, and the lower nfets' n+ on each pin lies in the substrate, where
* the nearest n-well (the same well) collects it, estimated with the kit's NPN.
xsub_inrect_ac1 GND xinrect.well1 AC1     sky130_fd_pr__pnp_05v5_W0p68L0p68 m=15810 $ 7310 um2, upper switch, passive path and well selector drains on AC1
xsub_inrect_ac2 GND xinrect.well2 AC2     sky130_fd_pr__pnp_05v5_W0p68L0p68 m=15810 $ 7310 um2, the same on AC2
xsub_inrect_vi1 GND xinrect.well1 VIN     sky130_fd_pr__pnp_05v5_W0p68L0p68 m=15810 $ 7310 um2, upper switch and passive path sources on VIN, well 1
xsub_inrect_vi2 GND xinrect.well2 VIN     sky130_fd_pr__pnp_05v5_W0p68L0p68 m=15810 $ 7310 um2, the same in well 2
xsub_inrect_n1  xinrect.well1 GND AC1 GND sky130_fd_pr__npn_05v5_W1p00L1p00 m=5800 $ 5800 um2, lower nfet drains on AC1
xsub_inrect_n2  xinrect.well2 GND AC2 GND sky130_fd_pr__npn_05v5_W1p00L1p00 m=5800 $ 5800 um2, lower nfet drains on AC2

.ends awalift
