* ---------------------------------------------------------------------------
* input_rectifier.sp   Full-wave rectifier from the harvester coil to VIN
* ---------------------------------------------------------------------------
.subckt input_rectifier AC1 AC2 VIN VDDH RUN VOUT VREF GND

* ---------------------------------------------------------------------------
* Power devices
* ---------------------------------------------------------------------------

* lower pair, gates cross-coupled
xlow1   AC1    AC2    GND    GND    sky130_fd_pr__nfet_01v8_lvt w=5    l=0.15 ad=1.45  as=1.45  pd=10.58 ps=10.58 m=4000 $ 20 mm, 0.43 Ohm at tt and 0.83 Ohm at ss with 0.7 V on the gate
xlow2   AC2    AC1    GND    GND    sky130_fd_pr__nfet_01v8_lvt w=5    l=0.15 ad=1.45  as=1.45  pd=10.58 ps=10.58 m=4000 $ 20 mm, 0.43 Ohm at tt and 0.83 Ohm at ss with 0.7 V on the gate

* upper switches
xhigh1  AC1    gate1  VIN    well1  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35 ad=1.45  as=1.45  pd=10.58 ps=10.58 m=5000 $ 25 mm, 0.84 Ohm at tt and 1.46 Ohm at ss with 0.7 V of drive
xhigh2  AC2    gate2  VIN    well2  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35 ad=1.45  as=1.45  pd=10.58 ps=10.58 m=5000 $ 25 mm, 0.84 Ohm at tt and 1.46 Ohm at ss with 0.7 V of drive

* well selectors
* Each well follows the higher of its pin and VIN, so that no p+ on either
* side forward-biases into it once the two differ by a threshold.
xwell1a well1  VIN    AC1    well1  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35 ad=1.45  as=1.45  pd=10.58 ps=10.58 m=4    $ only charges the well
xwell1b well1  AC1    VIN    well1  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35 ad=1.45  as=1.45  pd=10.58 ps=10.58 m=4    $ only charges the well
xwell2a well2  VIN    AC2    well2  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35 ad=1.45  as=1.45  pd=10.58 ps=10.58 m=4    $ only charges the well
xwell2b well2  AC2    VIN    well2  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35 ad=1.45  as=1.45  pd=10.58 ps=10.58 m=4    $ only charges the well

* ---------------------------------------------------------------------------
* Passive path
* ---------------------------------------------------------------------------
* Upper pfets gated by the opposite pin carry the cold start until RUN. They
* conduct backwards near each crossing and from VIN to the grounded pins in
* DC mode, so they are kept weak and RUN opens them once VBOOST takes over.

xpas1   AC1    AC2    pas1   well1  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35 ad=1.45  as=1.45  pd=10.58 ps=10.58 m=40   $ 0.2 mm, 100 Ohm at tt
xpen1   pas1   RUN    VIN    well1  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35 ad=1.45  as=1.45  pd=10.58 ps=10.58 m=40   $ 0.2 mm, 100 Ohm at tt
xpas2   AC2    AC1    pas2   well2  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35 ad=1.45  as=1.45  pd=10.58 ps=10.58 m=40   $ 0.2 mm, 100 Ohm at tt
xpen2   pas2   RUN    VIN    well2  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35 ad=1.45  as=1.45  pd=10.58 ps=10.58 m=40   $ 0.2 mm, 100 Ohm at tt

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------

xbiasr  VDDH   biasr  GND           sky130_fd_pr__res_high_po   w=0.35 l=500                                                $ 0.5 MOhm
xbiasr2 biasr  nbias  GND           sky130_fd_pr__res_high_po   w=0.35 l=500                                                $ 1 MOhm in all, 0.6 to 1 uA
xbiasn  nbias  nbias  GND    GND    sky130_fd_pr__nfet_01v8_lvt w=4    l=4    ad=1.16  as=1.16  pd=8.58  ps=8.58           $ same size as the sinks
xbiasm  pbias  nbias  GND    GND    sky130_fd_pr__nfet_01v8_lvt w=4    l=4    ad=1.16  as=1.16  pd=8.58  ps=8.58           $ feeds the pfet mirror
xbiasp  pbias  pbias  VDDH   VDDH   sky130_fd_pr__pfet_01v8_lvt w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58           $ second-stage loads

* ---------------------------------------------------------------------------
* Pin comparators
* ---------------------------------------------------------------------------
* Common-gate pairs with their sources on the pin and on VIN. The pair shares
* the selected well, so the bulks match near the crossing. A pfet pair then
* compares cmp with cg, which meet exactly when the pin equals VIN, so the
* second stage adds no trip offset at any corner. While the switch is off a
* second sink holds the turn-on about 25 mV above VIN. Without it the pin
* falls back to VIN at each turn-on and the switch chatters.

xref1   cg1    cg1    VIN    well1  sky130_fd_pr__pfet_01v8_lvt w=80   l=2    ad=23.2  as=23.2  pd=160.58 ps=160.58        $ 160 um2 for matching, weak inversion keeps cg clear of ground at ss
xsen1   cmp1   cg1    AC1    well1  sky130_fd_pr__pfet_01v8_lvt w=82   l=2    ad=23.78 as=23.78 pd=164.58 ps=164.58        $ 2.5 % wider, ends conduction at 1.1 to 1.5 mV of reverse drop
xrsk1   cg1    nbias  GND    GND    sky130_fd_pr__nfet_01v8_lvt w=4    l=4    ad=1.16  as=1.16  pd=8.58  ps=8.58           $ long sink, low gm for matching
xssk1   cmp1   nbias  GND    GND    sky130_fd_pr__nfet_01v8_lvt w=4    l=4    ad=1.16  as=1.16  pd=8.58  ps=8.58           $ long sink, low gm for matching
xhsk1   hys1   nbias  GND    GND    sky130_fd_pr__nfet_01v8_lvt w=4    l=4    ad=1.16  as=1.16  pd=8.58  ps=8.58           $ doubles the sense sink while off
xhsw1   cmp1   onb1   hys1   GND    sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ opens once the switch is on
xdt1    tail1  pbias  VDDH   VDDH   sky130_fd_pr__pfet_01v8_lvt w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58           $ second-stage tail
xdp1a   amp1   cmp1   tail1  tail1  sky130_fd_pr__pfet_01v8_lvt w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58          $ pair, 10 um2
xdp1b   mir1   cg1    tail1  tail1  sky130_fd_pr__pfet_01v8_lvt w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58          $ pair, 10 um2
xdm1a   amp1   mir1   GND    GND    sky130_fd_pr__nfet_01v8_lvt w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58           $ mirror, amp low when the pin leads VIN
xdm1b   mir1   mir1   GND    GND    sky130_fd_pr__nfet_01v8_lvt w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58           $ mirror
xlda1p  lead1  pbias  VDDH   VDDH   sky130_fd_pr__pfet_01v8_lvt w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58           $ current-source load, amp swings only to the tail
xlda1n  lead1  amp1   GND    GND    sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ third stage, full swing
xlag1p  lag1   lead1  VDDH   VDDH   sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ small logic
xlag1n  lag1   lead1  GND    GND    sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ small logic

xref2   cg2    cg2    VIN    well2  sky130_fd_pr__pfet_01v8_lvt w=80   l=2    ad=23.2  as=23.2  pd=160.58 ps=160.58        $ 160 um2 for matching, weak inversion keeps cg clear of ground at ss
xsen2   cmp2   cg2    AC2    well2  sky130_fd_pr__pfet_01v8_lvt w=82   l=2    ad=23.78 as=23.78 pd=164.58 ps=164.58        $ 2.5 % wider, ends conduction at 1.1 to 1.5 mV of reverse drop
xrsk2   cg2    nbias  GND    GND    sky130_fd_pr__nfet_01v8_lvt w=4    l=4    ad=1.16  as=1.16  pd=8.58  ps=8.58           $ long sink, low gm for matching
xssk2   cmp2   nbias  GND    GND    sky130_fd_pr__nfet_01v8_lvt w=4    l=4    ad=1.16  as=1.16  pd=8.58  ps=8.58           $ long sink, low gm for matching
xhsk2   hys2   nbias  GND    GND    sky130_fd_pr__nfet_01v8_lvt w=4    l=4    ad=1.16  as=1.16  pd=8.58  ps=8.58           $ doubles the sense sink while off
xhsw2   cmp2   onb2   hys2   GND    sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ opens once the switch is on
xdt2    tail2  pbias  VDDH   VDDH   sky130_fd_pr__pfet_01v8_lvt w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58           $ second-stage tail
xdp2a   amp2   cmp2   tail2  tail2  sky130_fd_pr__pfet_01v8_lvt w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58          $ pair, 10 um2
xdp2b   mir2   cg2    tail2  tail2  sky130_fd_pr__pfet_01v8_lvt w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58          $ pair, 10 um2
xdm2a   amp2   mir2   GND    GND    sky130_fd_pr__nfet_01v8_lvt w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58           $ mirror, amp low when the pin leads VIN
xdm2b   mir2   mir2   GND    GND    sky130_fd_pr__nfet_01v8_lvt w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58           $ mirror
xlda2p  lead2  pbias  VDDH   VDDH   sky130_fd_pr__pfet_01v8_lvt w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58           $ current-source load, amp swings only to the tail
xlda2n  lead2  amp2   GND    GND    sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ third stage, full swing
xlag2p  lag2   lead2  VDDH   VDDH   sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ small logic
xlag2n  lag2   lead2  GND    GND    sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ small logic

* other pin low
* A side may conduct only while the opposite pin is below about 0.37 V. With
* that pin high its lower nfet conducts, and the upper switch would short VIN.
xolw1p  low1    AC2    VDDH   VDDH   sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ weak, trips near 0.37 V at every corner
xolw1n  low1    AC2    GND    GND    sky130_fd_pr__nfet_01v8_lvt w=10   l=0.5  ad=2.9   as=2.9   pd=20.58 ps=20.58          $ strong
xolw2p  low2    AC1    VDDH   VDDH   sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ weak, trips near 0.37 V at every corner
xolw2n  low2    AC1    GND    GND    sky130_fd_pr__nfet_01v8_lvt w=10   l=0.5  ad=2.9   as=2.9   pd=20.58 ps=20.58          $ strong

* own pin high
* A latch that a glitch sets at the handover while its pin is held at ground,
* as in DC mode, would turn the switch on from VIN into the grounded pin once
* the stop lets go. Each latch is therefore held reset while its own pin is
* below about 0.37 V, which a conducting pin never is.
xhi1p   high1   low2   VDDH   VDDH   sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ small logic
xhi1n   high1   low2   GND    GND    sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ small logic
xhi2p   high2   low1   VDDH   VDDH   sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ small logic
xhi2n   high2   low1   GND    GND    sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ small logic

* ---------------------------------------------------------------------------
* Over-voltage stop
* ---------------------------------------------------------------------------
* The tap sits at VIN + 0.294 (VOUT - VIN), so it meets VREF at VIN = 0.70 V
* with VOUT at 2.40 V. While VOUT is still low the threshold lies far above
* the input range, so the stop never holds off a start. While stopped the
* tap moves up by 14 mV, so VIN must fall to 0.68 V to release it.

xovt1   VOUT   ovt1   GND           sky130_fd_pr__res_high_po   w=0.35 l=600                                                $ 0.6 MOhm
xovt2   ovt1   ovhys  GND           sky130_fd_pr__res_high_po   w=0.35 l=554                                                $ 1.2 MOhm above the tap
xovt3   ovhys  ovtap  GND           sky130_fd_pr__res_high_po   w=0.35 l=46                                                 $ shorted while stopped
xovhs   ovtap  stopb  ovhys  ovhys  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ release 20 mV lower in VIN
xovb    ovtap  VIN    GND           sky130_fd_pr__res_high_po   w=0.35 l=500                                                $ 0.5 MOhm below, 1 uA from VOUT

* comparator on VOUT
xovbr   VOUT   ovbn   GND           sky130_fd_pr__res_high_po   w=0.35 l=1500                                               $ 1.5 MOhm, 1 uA
xovbd   ovbn   ovbn   GND    GND    sky130_fd_pr__nfet_g5v0d10v5 w=2   l=4    ad=0.58  as=0.58  pd=4.58  ps=4.58           $ tail mirror
xovtl   ovtail ovbn   GND    GND    sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4    ad=0.145 as=0.145 pd=1.58  ps=1.58           $ 0.25 uA tail
xovin   ovout  ovtap  ovtail GND    sky130_fd_pr__nfet_g5v0d10v5 w=10  l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58          $ pair, tap side
xovrf   ovmir  VREF   ovtail GND    sky130_fd_pr__nfet_g5v0d10v5 w=10  l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58          $ pair, reference side
xovmd   ovmir  ovmir  VOUT   VOUT   sky130_fd_pr__pfet_g5v0d10v5 w=2   l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58           $ mirror
xovmo   ovout  ovmir  VOUT   VOUT   sky130_fd_pr__pfet_g5v0d10v5 w=2   l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58           $ mirror, output low once VIN is high

* shift down to VDDH
xovsn   stop   ovout  GND    GND    sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58           $ pulls stop low while VIN is in range
xovsp   stop   pbias  VDDH   VDDH   sky130_fd_pr__pfet_01v8_lvt w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58           $ 1 uA pull-up
xstpp   stopb  stop   VDDH   VDDH   sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ small logic
xstpn   stopb  stop   GND    GND    sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ small logic

* ---------------------------------------------------------------------------
* Gate drive
* ---------------------------------------------------------------------------
* The output stage is kept weak for edges of about 2 us. Faster edges couple through the switch's gate-drain capacitance
* into the pin, which rings with the coil and retriggers the comparator.
* While stopped the pull-down is opened and a second pull-up turns the switch
* off and holds its gate at VDDH. A weak pull-up let the well drag the gate
* far above VDDH as the pin kicked. Held at VDDH, the switch conducts from the
* kicked pin back into VIN a threshold above VDDH until the coil current has
* gone.

* on latch
* A NAND latch set by lead and low and reset by lag once armed, by the
* opposite pin rising, by its own pin low or by RUN. The comparator may end conduction only once
* armed, about 3 us after the turn-on, while the gate edge still pulls the
* pin about VIN through the switch's gate-drain capacitance. The delay is
* charged and cleared through a resistor, so a reset outlasts the latch's
* flip. Cleared at once, it let the reset end with the latch still
* balanced, where it stayed for milliseconds. A stack of long pfets leaves its inner nodes
* floating while off, and the model charges them far above the rails. For
* the same reason each NAND has the input that rests high next to ground.

xlda1p2 sb1     lead1  VDDH   VDDH   sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ set nand
xlow1p2 sb1     low1   VDDH   VDDH   sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ set nand
xrun1p2 sb1     RUN    VDDH   VDDH   sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ set nand
xlda1n2 sb1     lead1  sx1a   GND    sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ set nand
xlow1n2 sx1a    low1   sx1b   GND    sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ set nand
xrun1n2 sx1b    RUN    GND    GND    sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ set nand
xrst1pa rstb1   lag1   VDDH   VDDH   sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ nand of lag and armed
xrst1pb rstb1   arm1   VDDH   VDDH   sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ nand of lag and armed
xrst1na rstb1   lag1   rstx1  GND    sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ nand of lag and armed
xrst1nb rstx1   arm1   GND    GND    sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ nand of lag and armed
xrst1r  rstb1   rstx1  GND           sky130_fd_pr__res_high_po   w=0.35 l=1000                                               $ 1 MOhm, a DC path for the inner node, idle in DC mode
xkp1a   keep1   rstb1  VDDH   VDDH   sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ keep nand
xkp1b   keep1   low1   VDDH   VDDH   sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ keep nand
xkp1c   keep1   RUN    VDDH   VDDH   sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ keep nand
xkn1b   keep1   low1   kx1a   GND    sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ keep nand
xkn1a   kx1a    rstb1  kx1b   GND    sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ keep nand
xkn1r   keep1   kx1a   GND           sky130_fd_pr__res_high_po   w=0.35 l=1000                                               $ 1 MOhm, a DC path for the inner node, idle in DC mode
xkn1c   kx1b    RUN    kx1c   GND    sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ keep nand
xkn1d   kx1c    high1  GND    GND    sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ keep nand, own pin high
xkn1s   kx1b    kx1c   GND           sky130_fd_pr__res_high_po   w=0.35 l=1000                                               $ 1 MOhm, a DC path for the inner node, idle in DC mode
xkp1d   keep1   high1  VDDH   VDDH   sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ keep nand, own pin high
xki1p   rb1     keep1  VDDH   VDDH   sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ reset, active low
xki1n   rb1     keep1  GND    GND    sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ reset, active low
xqa1p   q1      sb1    VDDH   VDDH   sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ latch nand
xqb1p   q1      onb1   VDDH   VDDH   sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ latch nand
xqb1n   q1      onb1   qx1    GND    sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ latch nand
xqa1n   qx1     sb1    GND    GND    sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ set input next to ground
xna1p   onb1    rb1    VDDH   VDDH   sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ latch nand
xnb1p   onb1    q1     VDDH   VDDH   sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ latch nand
xnb1n   onb1    q1     nx1    GND    sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ latch nand
xna1n   nx1     rb1    GND    GND    sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ reset input next to ground
xon1p   on1    onb1   VDDH   VDDH   sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58  as=0.58  pd=4.58  ps=4.58           $ drives the output stage
xon1n   on1    onb1   GND    GND    sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ drives the output stage
xdl1p   dl1a    onb1   VDDH   VDDH   sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ delay charge switch
xdl1r   dl1a    dly1   GND           sky130_fd_pr__res_high_po   w=0.35 l=1000                                               $ 1 MOhm on 3.4 pF, about 3 us
xdl1n   dl1a    onb1   GND    GND    sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ discharges through the resistor too
xdl1c   GND    dly1   GND    GND    sky130_fd_pr__nfet_01v8     w=10   l=10   ad=2.9   as=2.9   pd=20.58 ps=20.58 m=4    $ 3.4 pF
xar1ap  arb1   dly1   VDDH   VDDH   sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ small logic
xar1an  arb1   dly1   GND    GND    sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ small logic
xar1bp  arm1   arb1   VDDH   VDDH   sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ small logic
xar1bn  arm1   arb1   GND    GND    sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ small logic

xlda2p2 sb2     lead2  VDDH   VDDH   sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ set nand
xlow2p2 sb2     low2   VDDH   VDDH   sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ set nand
xrun2p2 sb2     RUN    VDDH   VDDH   sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ set nand
xlda2n2 sb2     lead2  sx2a   GND    sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ set nand
xlow2n2 sx2a    low2   sx2b   GND    sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ set nand
xrun2n2 sx2b    RUN    GND    GND    sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ set nand
xrst2pa rstb2   lag2   VDDH   VDDH   sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ nand of lag and armed
xrst2pb rstb2   arm2   VDDH   VDDH   sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ nand of lag and armed
xrst2na rstb2   lag2   rstx2  GND    sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ nand of lag and armed
xrst2nb rstx2   arm2   GND    GND    sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ nand of lag and armed
xrst2r  rstb2   rstx2  GND           sky130_fd_pr__res_high_po   w=0.35 l=1000                                               $ 1 MOhm, a DC path for the inner node, idle in DC mode
xkp2a   keep2   rstb2  VDDH   VDDH   sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ keep nand
xkp2b   keep2   low2   VDDH   VDDH   sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ keep nand
xkp2c   keep2   RUN    VDDH   VDDH   sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ keep nand
xkn2b   keep2   low2   kx2a   GND    sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ keep nand
xkn2a   kx2a    rstb2  kx2b   GND    sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ keep nand
xkn2r   keep2   kx2a   GND           sky130_fd_pr__res_high_po   w=0.35 l=1000                                               $ 1 MOhm, a DC path for the inner node, idle in DC mode
xkn2c   kx2b    RUN    kx2c   GND    sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ keep nand
xkn2d   kx2c    high2  GND    GND    sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ keep nand, own pin high
xkn2s   kx2b    kx2c   GND           sky130_fd_pr__res_high_po   w=0.35 l=1000                                               $ 1 MOhm, a DC path for the inner node, idle in DC mode
xkp2d   keep2   high2  VDDH   VDDH   sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ keep nand, own pin high
xki2p   rb2     keep2  VDDH   VDDH   sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ reset, active low
xki2n   rb2     keep2  GND    GND    sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ reset, active low
xqa2p   q2      sb2    VDDH   VDDH   sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ latch nand
xqb2p   q2      onb2   VDDH   VDDH   sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ latch nand
xqb2n   q2      onb2   qx2    GND    sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ latch nand
xqa2n   qx2     sb2    GND    GND    sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ set input next to ground
xna2p   onb2    rb2    VDDH   VDDH   sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ latch nand
xnb2p   onb2    q2     VDDH   VDDH   sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ latch nand
xnb2n   onb2    q2     nx2    GND    sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ latch nand
xna2n   nx2     rb2    GND    GND    sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ reset input next to ground
xon2p   on2    onb2   VDDH   VDDH   sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58  as=0.58  pd=4.58  ps=4.58           $ drives the output stage
xon2n   on2    onb2   GND    GND    sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ drives the output stage
xdl2p   dl2a    onb2   VDDH   VDDH   sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ delay charge switch
xdl2r   dl2a    dly2   GND           sky130_fd_pr__res_high_po   w=0.35 l=1000                                               $ 1 MOhm on 3.4 pF, about 3 us
xdl2n   dl2a    onb2   GND    GND    sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ discharges through the resistor too
xdl2c   GND    dly2   GND    GND    sky130_fd_pr__nfet_01v8     w=10   l=10   ad=2.9   as=2.9   pd=20.58 ps=20.58 m=4    $ 3.4 pF
xar2ap  arb2   dly2   VDDH   VDDH   sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ small logic
xar2an  arb2   dly2   GND    GND    sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ small logic
xar2bp  arm2   arb2   VDDH   VDDH   sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ small logic
xar2bn  arm2   arb2   GND    GND    sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ small logic

* output stages
xgt1p   gate1  on1    VDDH   VDDH   sky130_fd_pr__pfet_01v8_lvt w=2    l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58           $ about 60 uA, a 2 us edge on 100 pF
xgt1na  gate1  on1    gate1x GND    sky130_fd_pr__nfet_01v8_lvt w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58           $ series pair, about 60 uA
xgt1nb  gate1x stopb  GND    GND    sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58           $ series pair, opened by the stop
xgt1r   gate1x GND    GND           sky130_fd_pr__res_high_po   w=0.35 l=1000                                               $ 1 MOhm, a DC path for the stack's inner node while stopped
xgt1s   gate1  stopb  VDDH   VDDH   sky130_fd_pr__pfet_01v8_lvt w=8    l=0.35 ad=2.32  as=2.32  pd=16.58 ps=16.58          $ turn-off while stopped, holds the gate near VDDH against the kick

xgt2p   gate2  on2    VDDH   VDDH   sky130_fd_pr__pfet_01v8_lvt w=2    l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58           $ about 60 uA, a 2 us edge on 100 pF
xgt2na  gate2  on2    gate2x GND    sky130_fd_pr__nfet_01v8_lvt w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58           $ series pair, about 60 uA
xgt2nb  gate2x stopb  GND    GND    sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58           $ series pair, opened by the stop
xgt2r   gate2x GND    GND           sky130_fd_pr__res_high_po   w=0.35 l=1000                                               $ 1 MOhm, a DC path for the stack's inner node while stopped
xgt2s   gate2  stopb  VDDH   VDDH   sky130_fd_pr__pfet_01v8_lvt w=8    l=0.35 ad=2.32  as=2.32  pd=16.58 ps=16.58          $ turn-off while stopped, holds the gate near VDDH against the kick

.ends input_rectifier
