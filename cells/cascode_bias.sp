* ---------------------------------------------------------------------------
* cascode_bias.sp   Clocked doubler for the cascode gate
* ---------------------------------------------------------------------------
.subckt cascode_bias VIN CLK VCASC GND

* ---------------------------------------------------------------------------
* Bottom-plate drivers on VIN
* ---------------------------------------------------------------------------

* Path B skips the input inverter so that the bottom plates are complementary.
* They cross within about 1 ns of each other at tt. Nfets are twice the pfet
* width because at 0.6 V, ss, 0 C the nfet_01v8_lvt gives 0.9 uA/um against
* 2.2 uA/um for the pfet.

* input inverter
xinp     clkb     clk      vin      vin      sky130_fd_pr__pfet_01v8_lvt w=2  l=0.35 ad=0.58 as=0.58 pd=4.58  ps=4.58  m=2   $ light load on CLK through 1 kOhm
xinn     clkb     clk      gnd      gnd      sky130_fd_pr__nfet_01v8_lvt w=2  l=0.35 ad=0.58 as=0.58 pd=4.58  ps=4.58  m=4   $ L 0.35 gives more current than 0.15 below threshold

* predrivers
xpreap   drivea   clkb     vin      vin      sky130_fd_pr__pfet_01v8_lvt w=2  l=0.35 ad=0.58 as=0.58 pd=4.58  ps=4.58  m=14  $ taper of six
xprean   drivea   clkb     gnd      gnd      sky130_fd_pr__nfet_01v8_lvt w=2  l=0.35 ad=0.58 as=0.58 pd=4.58  ps=4.58  m=28  $ taper of six
xprebp   driveb   clk      vin      vin      sky130_fd_pr__pfet_01v8_lvt w=2  l=0.35 ad=0.58 as=0.58 pd=4.58  ps=4.58  m=14  $ taper of six
xprebn   driveb   clk      gnd      gnd      sky130_fd_pr__nfet_01v8_lvt w=2  l=0.35 ad=0.58 as=0.58 pd=4.58  ps=4.58  m=28  $ taper of six

* drivers
xdrvap   pumpa    drivea   vin      vin      sky130_fd_pr__pfet_01v8_lvt w=2  l=0.35 ad=0.58 as=0.58 pd=4.58  ps=4.58  m=80  $ 160 um, sets the cold start time at ss, 0 C
xdrvan   pumpa    drivea   gnd      gnd      sky130_fd_pr__nfet_01v8_lvt w=2  l=0.35 ad=0.58 as=0.58 pd=4.58  ps=4.58  m=160 $ 320 um, sets the cold start time at ss, 0 C
xdrvbp   pumpb    driveb   vin      vin      sky130_fd_pr__pfet_01v8_lvt w=2  l=0.35 ad=0.58 as=0.58 pd=4.58  ps=4.58  m=80  $ 160 um, sets the cold start time at ss, 0 C
xdrvbn   pumpb    driveb   gnd      gnd      sky130_fd_pr__nfet_01v8_lvt w=2  l=0.35 ad=0.58 as=0.58 pd=4.58  ps=4.58  m=160 $ 320 um, sets the cold start time at ss, 0 C

* ---------------------------------------------------------------------------
* Gate doubler
* ---------------------------------------------------------------------------

* The switch gates come from a small unloaded doubler that shares the bottom
* plates. A latched doubler gated from its own top plates stalls near 0.3 V
* when its output holds a large reservoir, because the loaded tops never rise
* far enough to turn on the opposite charging switch.

* gate capacitors
xgatea   gatea    pumpa                      sky130_fd_pr__cap_mim_m3_1  w=30 l=30                                     m=2   $ 3.6 pF, five times the switch gates it drives
xgateb   gateb    pumpb                      sky130_fd_pr__cap_mim_m3_1  w=30 l=30                                     m=2   $ 3.6 pF, five times the switch gates it drives

* cross-coupled gate switches, p-well at VIN in deep n-well tied to VIN
xgchga   gatea    gateb    vin      vin      sky130_fd_pr__nfet_01v8_lvt w=2  l=0.35 ad=0.58 as=0.58 pd=4.58  ps=4.58  m=4   $ 8 um, restores the gate charge each half cycle
xgchgb   gateb    gatea    vin      vin      sky130_fd_pr__nfet_01v8_lvt w=2  l=0.35 ad=0.58 as=0.58 pd=4.58  ps=4.58  m=4   $ 8 um, restores the gate charge each half cycle

* ---------------------------------------------------------------------------
* Output doubler
* ---------------------------------------------------------------------------

* flying capacitors
xflya    topa     pumpa                      sky130_fd_pr__cap_mim_m3_1  w=30 l=30                                     m=40  $ 72 pF, output resistance near 3 kOhm at 4 MHz
xflyb    topb     pumpb                      sky130_fd_pr__cap_mim_m3_1  w=30 l=30                                     m=40  $ 72 pF, output resistance near 3 kOhm at 4 MHz

* charging switches, p-well at VIN in deep n-well tied to VIN
xchga    topa     gateb    vin      vin      sky130_fd_pr__nfet_01v8_lvt w=2  l=0.35 ad=0.58 as=0.58 pd=4.58  ps=4.58  m=48  $ 96 um, only 0.6 V of gate drive at a cold start
xchgb    topb     gatea    vin      vin      sky130_fd_pr__nfet_01v8_lvt w=2  l=0.35 ad=0.58 as=0.58 pd=4.58  ps=4.58  m=48  $ 96 um, only 0.6 V of gate drive at a cold start

* output switches
* The n-well follows VCASC, so at a cold start the tops forward-bias it until
* VCASC passes about VIN. On silicon part of that current goes to substrate.
xouta    topa     gateb    vcasc    vcasc    sky130_fd_pr__pfet_01v8_lvt w=2  l=0.35 ad=0.58 as=0.58 pd=4.58  ps=4.58  m=48  $ 96 um, gate only falls to VIN, so the cold start leans on width
xoutb    topb     gatea    vcasc    vcasc    sky130_fd_pr__pfet_01v8_lvt w=2  l=0.35 ad=0.58 as=0.58 pd=4.58  ps=4.58  m=48  $ 96 um, gate only falls to VIN, so the cold start leans on width

* ---------------------------------------------------------------------------
* Reservoir
* ---------------------------------------------------------------------------

* Each switch pulse takes about 9 pC at once, 3 pC of driver charge and the
* rest through the cascode channel as LX falls. The reservoir keeps that dip
* near 60 mV.
xresmos  gnd      vcasc    gnd      gnd      sky130_fd_pr__nfet_01v8     w=10 l=10 ad=2.9  as=2.9  pd=20.58 ps=20.58 m=150 $ 116 pF in inversion at 1.1 V and above
xresmim  vcasc    gnd                        sky130_fd_pr__cap_mim_m3_1  w=10 l=10                                     m=150 $ 30 pF over the MOS capacitor

* ---------------------------------------------------------------------------
* Start-up pre-charge
* ---------------------------------------------------------------------------

* A pfet from VIN fills the reservoir during the input ramp, so the doubler
* starts near VIN instead of from zero. The sense inverter runs on VIN and
* reads VCASC, so the pfet gate is tied to VCASC once VCASC passes the trip,
* before VCASC exceeds VIN. The pfet then never returns charge to VIN.

* sense, trip near 0.75 VIN
xsensep  sense    vcasc    vin      vin      sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58   as=0.58   pd=4.58  ps=4.58        $ strong side, raises the trip to 0.41 V at 0.55 V, ss, 0 C
xsensen  sense    vcasc    gnd      gnd      sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42  ps=1.42        $ long and weak, switches once per start

* hold, on VCASC
xholdp   hold     sense    vcasc    vcasc    sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29   as=0.29   pd=2.58  ps=2.58        $ ties the pre-charge gate to VCASC once the sense falls
xholdn   hold     sense    gnd      gnd      sky130_fd_pr__nfet_01v8_lvt w=1    l=0.35 ad=0.29   as=0.29   pd=2.58  ps=2.58        $ small logic

* pre-charge switch, n-well on VCASC
* Its p+ on VIN forward-biases the well while VCASC is below VIN, like the
* output pfets, and the top level carries its substrate PNP.
xpre     vcasc    hold     vin      vcasc    sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58   as=0.58   pd=4.58  ps=4.58  m=30 $ 60 um, VCASC at 0.45 V by 2.3 us from 0.55 V, ss, 0 C

.ends cascode_bias
