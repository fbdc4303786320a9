* ---------------------------------------------------------------------------
* pump_cap.sp   Pump output reservoir
* ---------------------------------------------------------------------------
.subckt pump_cap VPUMP GND

* reservoir, MIM over thick-oxide MOS
xmos  GND VPUMP GND GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=20 m=770 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 0.90 nF, 5 V oxide for a 4.8 V rail
xmim  VPUMP GND         sky130_fd_pr__cap_mim_m3_1   w=30 l=30 m=330                                 $ 0.60 nF over the MOS array

.ends pump_cap
