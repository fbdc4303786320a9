* ---------------------------------------------------------------------------
* bias.sp   VREF-derived current sinks for both domains
* ---------------------------------------------------------------------------
.subckt bias VREF VDDH VPUMP ICMP IZCD IOTA GND

* VPUMP is not used here. The IOTA sink takes the VPUMP-side voltage on its
* thick-oxide cascode instead.

* ---------------------------------------------------------------------------
* Reference current
* ---------------------------------------------------------------------------

* follower and resistor, about 0.6 V over 660 kOhm
xfollow      follow_drain  VREF          follow_source GND           sky130_fd_pr__nfet_01v8_lvt  w=2     l=2     ad=0.58  as=0.58  pd=4.58   ps=4.58         $ near 0.6 V of vgs, still saturated at VDDH 1.25 V and slow_cold
xreference1  follow_source reference_mid GND                         sky130_fd_pr__res_high_po    w=0.35  l=330                                               $ two 330 kOhm units, narrow for area
xreference2  reference_mid GND           GND                         sky130_fd_pr__res_high_po    w=0.35  l=330

* pmos diode, six short devices in series
* Stacking gives the mirror output resistance and matching area while every
* device stays at the 0.35 um length used for this flavour.
xdiode1      follow_drain  follow_drain  diode2        VDDH          sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.35  ad=1.16  as=1.16  pd=8.58   ps=8.58         $ narrow for moderate inversion, less gain error from the unequal drain voltages
xdiode2      diode2        follow_drain  diode3        VDDH          sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.35  ad=1.16  as=1.16  pd=8.58   ps=8.58
xdiode3      diode3        follow_drain  diode4        VDDH          sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.35  ad=1.16  as=1.16  pd=8.58   ps=8.58
xdiode4      diode4        follow_drain  diode5        VDDH          sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.35  ad=1.16  as=1.16  pd=8.58   ps=8.58
xdiode5      diode5        follow_drain  diode6        VDDH          sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.35  ad=1.16  as=1.16  pd=8.58   ps=8.58
xdiode6      diode6        follow_drain  VDDH          VDDH          sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.35  ad=1.16  as=1.16  pd=8.58   ps=8.58

* pmos mirror into the nmos diode
xmirror1     sink_gate     follow_drain  mirror2       VDDH          sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.35  ad=1.16  as=1.16  pd=8.58   ps=8.58         $ same stack as the diode
xmirror2     mirror2       follow_drain  mirror3       VDDH          sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.35  ad=1.16  as=1.16  pd=8.58   ps=8.58
xmirror3     mirror3       follow_drain  mirror4       VDDH          sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.35  ad=1.16  as=1.16  pd=8.58   ps=8.58
xmirror4     mirror4       follow_drain  mirror5       VDDH          sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.35  ad=1.16  as=1.16  pd=8.58   ps=8.58
xmirror5     mirror5       follow_drain  mirror6       VDDH          sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.35  ad=1.16  as=1.16  pd=8.58   ps=8.58
xmirror6     mirror6       follow_drain  VDDH          VDDH          sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.35  ad=1.16  as=1.16  pd=8.58   ps=8.58

* ---------------------------------------------------------------------------
* Output sinks
* ---------------------------------------------------------------------------

xsink_diode  sink_gate     sink_gate     GND           GND           sky130_fd_pr__nfet_01v8_lvt  w=4     l=4     ad=1.16  as=1.16  pd=8.58   ps=8.58         $ unit of 1 uA, 16 um2 for about 4 % sigma
xsink_cmp    ICMP          sink_gate     GND           GND           sky130_fd_pr__nfet_01v8_lvt  w=4     l=4     ad=1.16  as=1.16  pd=8.58   ps=8.58         $ 1 uA
xsink_zcd    IZCD          sink_gate     GND           GND           sky130_fd_pr__nfet_01v8_lvt  w=4     l=4     ad=1.16  as=1.16  pd=8.58   ps=8.58   m=10  $ 10 uA

* IOTA sink and its cascode
* The cascode gate sits on VDDH, so the thin-oxide sink under it never sees
* more than VDDH while IOTA rises toward VPUMP.
xsink_ota    ota_sink      sink_gate     GND           GND           sky130_fd_pr__nfet_01v8_lvt  w=4.3   l=4     ad=1.25  as=1.25  pd=9.18   ps=9.18   m=2   $ 7 % wider to make up for its lower vds under the cascode
xcascode_ota IOTA          VDDH          ota_sink      GND           sky130_fd_pr__nfet_g5v0d10v5 w=4     l=1     ad=1.16  as=1.16  pd=8.58   ps=8.58         $ drain up to 4.8 V

.ends bias
