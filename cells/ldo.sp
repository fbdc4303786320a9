* ---------------------------------------------------------------------------
* ldo.sp   Pass-PMOS regulator from VPUMP to 2.40 V
* ---------------------------------------------------------------------------
.subckt ldo VPUMP VREF IOTA FB VOUT GND

* ---------------------------------------------------------------------------
* Bias from IOTA
* ---------------------------------------------------------------------------

* reference mirror
xref_diode    IOTA           IOTA           VPUMP          VPUMP          sky130_fd_pr__pfet_g5v0d10v5 w=2     l=4     ad=0.58  as=0.58  pd=4.58   ps=4.58   m=8    $ 8 units carry the 2 uA sink, 0.25 uA each
xref_mirror   nbias          IOTA           VPUMP          VPUMP          sky130_fd_pr__pfet_g5v0d10v5 w=2     l=4     ad=0.58  as=0.58  pd=4.58   ps=4.58          $ one unit, 0.25 uA into the nmos diode
xbias_diode   nbias          nbias          GND            GND            sky130_fd_pr__nfet_g5v0d10v5 w=4     l=4     ad=1.16  as=1.16  pd=8.58   ps=8.58          $ unit of the tail mirror

* load-following bias
xlimit        replica_source IOTA           VPUMP          VPUMP          sky130_fd_pr__pfet_g5v0d10v5 w=2     l=4     ad=0.58  as=0.58  pd=4.58   ps=4.58   m=4    $ caps the replica at 1 uA when the pass device is driven hard
xreplica      nbias          gate           replica_source VPUMP          sky130_fd_pr__pfet_g5v0d10v5 w=1     l=4     ad=0.29  as=0.29  pd=2.58   ps=2.58          $ about 1/4000 of the pass device, 1 uA more tail at 10 kOhm

* ---------------------------------------------------------------------------
* First stage
* ---------------------------------------------------------------------------

* input pair
xinput_fb     mirror         FB             tail           GND            sky130_fd_pr__nfet_g5v0d10v5 w=20    l=4     ad=5.8   as=5.8   pd=40.58  ps=40.58         $ 80 um2 keeps the pair near 1.3 mV sigma
xinput_ref    gate           ref_soft       tail           GND            sky130_fd_pr__nfet_g5v0d10v5 w=20    l=4     ad=5.8   as=5.8   pd=40.58  ps=40.58         $ matched to the feedback side

* tail
xtail         tail           nbias          GND            GND            sky130_fd_pr__nfet_g5v0d10v5 w=4     l=4     ad=1.16  as=1.16  pd=8.58   ps=8.58   m=14   $ 3.5 uA at no load, 0.35 V/us of gate slew at slow_cold

* pmos mirror to VPUMP
xload_diode   mirror         mirror         VPUMP          VPUMP          sky130_fd_pr__pfet_g5v0d10v5 w=16    l=8     ad=4.64  as=4.64  pd=32.58  ps=32.58         $ keeps the mirror node above the pair at 15 uA and VPUMP 2.2 V
xload_out     gate           mirror         VPUMP          VPUMP          sky130_fd_pr__pfet_g5v0d10v5 w=16    l=8     ad=4.64  as=4.64  pd=32.58  ps=32.58         $ matched to the diode

* soft start
* The reference side of the pair sees VREF through an RC of about 3 us, so
* VOUT rises without emptying the pump capacitor and without driving the pass
* gate into dropout. While held, the RC is cut off from VREF and parked on
* nbias, just under the threshold of the pair, which saves the dead time of a
* ramp from ground and draws nothing from VREF.
xsoft_connect VREF           release        soft_top       GND            sky130_fd_pr__nfet_g5v0d10v5 w=1     l=1     ad=0.29  as=0.29  pd=2.58   ps=2.58          $ small switch, its on-resistance is lost in 1.5 MOhm
xsoft1        soft_top       soft1          GND                           sky130_fd_pr__res_high_po    w=0.35  l=375                                                $ four 375 kOhm units, narrow for area
xsoft2        soft1          soft2          GND                           sky130_fd_pr__res_high_po    w=0.35  l=375
xsoft3        soft2          soft3          GND                           sky130_fd_pr__res_high_po    w=0.35  l=375
xsoft4        soft3          ref_soft       GND                           sky130_fd_pr__res_high_po    w=0.35  l=375
* The MIM generator draws 30 um at most, so the soft-start and Miller capacitors
* are split into units with the model area (w + 0.15)(l + 0.15) of one square.
xsoft_cap     ref_soft       GND                                          sky130_fd_pr__cap_mim_m3_1   w=22.585 l=22.585 m=2                                        $ 2 pF with 1.5 MOhm, as one 32 um square
xsoft_reset   ref_soft       hold           nbias          GND            sky130_fd_pr__nfet_g5v0d10v5 w=1     l=1     ad=0.29  as=0.29  pd=2.58   ps=2.58          $ parks 2 pF well within the hold

* ---------------------------------------------------------------------------
* Pass device and compensation
* ---------------------------------------------------------------------------

xpass         VOUT           gate           VPUMP          VPUMP          sky130_fd_pr__pfet_g5v0d10v5 w=10    l=0.5   ad=2.9   as=2.9   pd=20.58  ps=20.58  m=30   $ 300 um regulates 260 uA with VPUMP at 2.45 V

* Miller capacitor and nulling resistor
xmiller       miller         VOUT                                         sky130_fd_pr__cap_mim_m3_1   w=27.425 l=27.425 m=4                                        $ about 6 pF as one 55 um square, sets the crossover with the pair
xnulling      miller         gate           GND                           sky130_fd_pr__res_high_po    w=0.69  l=280                                                $ about 130 kOhm, zero near the no-load crossover

* ---------------------------------------------------------------------------
* Output capacitor
* ---------------------------------------------------------------------------

* MIM over a thick-oxide MOS capacitor
xout_mim      VOUT           GND                                          sky130_fd_pr__cap_mim_m3_1   w=20    l=20    m=500                                        $ 400 pF over the MOS array
xout_mos      GND            VOUT           GND            GND            sky130_fd_pr__nfet_g5v0d10v5 w=20    l=20    ad=5.8   as=5.8   pd=40.58  ps=40.58  m=500  $ 600 pF, thick oxide because VOUT is 2.4 V

* ---------------------------------------------------------------------------
* Start-up hold
* ---------------------------------------------------------------------------

* VPUMP divider, 18 units of 600 kOhm, tap under the top ten
* The top six units are shorted once released, so the hold comes back only
* below about 1.8 V and the dip at release cannot retrigger it.
xdetect1      VPUMP          det1           GND                           sky130_fd_pr__res_high_po    w=0.35  l=600                                                $ 11 MOhm in all, 0.33 uA at 3.6 V
xdetect2      det1           det2           GND                           sky130_fd_pr__res_high_po    w=0.35  l=600
xdetect3      det2           det3           GND                           sky130_fd_pr__res_high_po    w=0.35  l=600
xdetect4      det3           det4           GND                           sky130_fd_pr__res_high_po    w=0.35  l=600
xdetect5      det4           det5           GND                           sky130_fd_pr__res_high_po    w=0.35  l=600
xdetect6      det5           det6           GND                           sky130_fd_pr__res_high_po    w=0.35  l=600
xdetect7      det6           det7           GND                           sky130_fd_pr__res_high_po    w=0.35  l=600
xdetect8      det7           det8           GND                           sky130_fd_pr__res_high_po    w=0.35  l=600
xdetect9      det8           det9           GND                           sky130_fd_pr__res_high_po    w=0.35  l=600
xdetect10     det9           det            GND                           sky130_fd_pr__res_high_po    w=0.35  l=600
xdetect11     det            det11          GND                           sky130_fd_pr__res_high_po    w=0.35  l=600
xdetect12     det11          det12          GND                           sky130_fd_pr__res_high_po    w=0.35  l=600
xdetect13     det12          det13          GND                           sky130_fd_pr__res_high_po    w=0.35  l=600
xdetect14     det13          det14          GND                           sky130_fd_pr__res_high_po    w=0.35  l=600
xdetect15     det14          det15          GND                           sky130_fd_pr__res_high_po    w=0.35  l=600
xdetect16     det15          det16          GND                           sky130_fd_pr__res_high_po    w=0.35  l=600
xdetect17     det16          det17          GND                           sky130_fd_pr__res_high_po    w=0.35  l=600
xdetect18     det17          GND            GND                           sky130_fd_pr__res_high_po    w=0.35  l=600
xhysteresis   det6           hold           VPUMP          VPUMP          sky130_fd_pr__pfet_g5v0d10v5 w=1     l=1     ad=0.29  as=0.29  pd=2.58   ps=2.58          $ shorts the top six units

* comparator against VREF
xcmp_det      cmp_mirror     det            cmp_tail       GND            sky130_fd_pr__nfet_g5v0d10v5 w=4     l=2     ad=1.16  as=1.16  pd=8.58   ps=8.58          $ a few mV of offset is ample for the 2.78 V trip
xcmp_ref      ok             VREF           cmp_tail       GND            sky130_fd_pr__nfet_g5v0d10v5 w=4     l=2     ad=1.16  as=1.16  pd=8.58   ps=8.58          $ matched to the divider side
xcmp_tail     cmp_tail       nbias          GND            GND            sky130_fd_pr__nfet_g5v0d10v5 w=4     l=4     ad=1.16  as=1.16  pd=8.58   ps=8.58          $ one unit, 0.25 uA
xcmp_diode    cmp_mirror     cmp_mirror     VPUMP          VPUMP          sky130_fd_pr__pfet_g5v0d10v5 w=2     l=4     ad=0.58  as=0.58  pd=4.58   ps=4.58          $ same unit as the reference mirror
xcmp_out      ok             cmp_mirror     VPUMP          VPUMP          sky130_fd_pr__pfet_g5v0d10v5 w=2     l=4     ad=0.58  as=0.58  pd=4.58   ps=4.58          $ matched to the diode

* Pull ok low while holding so that an unbiased comparator reads as hold.
* The sink is gated by VREF and stays at 0.05 to 0.1 uA, under the comparator
* tail, so it also keeps the hold until the bias is alive.
xleak_switch  ok             hold           leak1          GND            sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=1     ad=0.12  as=0.12  pd=1.42   ps=1.42          $ minimum switch
xleak_upper   leak1          VREF           leak2          GND            sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=20    ad=0.12  as=0.12  pd=1.42   ps=1.42          $ two of the longest bin in series
xleak_lower   leak2          VREF           GND            GND            sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=20    ad=0.12  as=0.12  pd=1.42   ps=1.42          $ same as the upper one

* inverters on VPUMP
xhold_p       hold           ok             VPUMP          VPUMP          sky130_fd_pr__pfet_g5v0d10v5 w=1     l=2     ad=0.29  as=0.29  pd=2.58   ps=2.58          $ long to limit crowbar current while ok moves slowly
xhold_n       hold           ok             GND            GND            sky130_fd_pr__nfet_g5v0d10v5 w=1     l=2     ad=0.29  as=0.29  pd=2.58   ps=2.58          $ long like the pfet
xrelease_p    release        hold           VPUMP          VPUMP          sky130_fd_pr__pfet_g5v0d10v5 w=1     l=1     ad=0.29  as=0.29  pd=2.58   ps=2.58          $ drives only gates
xrelease_n    release        hold           GND            GND            sky130_fd_pr__nfet_g5v0d10v5 w=1     l=1     ad=0.29  as=0.29  pd=2.58   ps=2.58          $ drives only gates

* gate clamp
* The clamp lets go only once the soft-start node has passed the threshold of
* the input pair, because below it the pair is off and the pass gate floats.
xawake_hold   awake          release        VPUMP          VPUMP          sky130_fd_pr__pfet_g5v0d10v5 w=1     l=1     ad=0.29  as=0.29  pd=2.58   ps=2.58          $ sets awake while held, with or without bias
xawake_bias   awake          IOTA           VPUMP          VPUMP          sky130_fd_pr__pfet_g5v0d10v5 w=2     l=10    ad=0.58  as=0.58  pd=4.58   ps=4.58          $ about 0.1 uA
xawake_sense  awake          ref_soft       GND            GND            sky130_fd_pr__nfet_g5v0d10v5 w=2     l=2     ad=0.58  as=0.58  pd=4.58   ps=4.58          $ same flavour as the pair, trips near its threshold
xunclamp_p    unclamp        awake          VPUMP          VPUMP          sky130_fd_pr__pfet_g5v0d10v5 w=1     l=2     ad=0.29  as=0.29  pd=2.58   ps=2.58          $ long to limit crowbar current while awake moves slowly
xunclamp_n    unclamp        awake          GND            GND            sky130_fd_pr__nfet_g5v0d10v5 w=1     l=2     ad=0.29  as=0.29  pd=2.58   ps=2.58          $ long like the pfet
xgate_hold    gate           unclamp        VPUMP          VPUMP          sky130_fd_pr__pfet_g5v0d10v5 w=2     l=0.5   ad=0.58  as=0.58  pd=4.58   ps=4.58          $ overrides the 3.5 uA tail with ease

.ends ldo
