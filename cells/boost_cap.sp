* ---------------------------------------------------------------------------
* boost_cap.sp   Boost rail reservoir capacitor
* ---------------------------------------------------------------------------
.subckt boost_cap VBOOST GND

* MOS capacitor under MIM
xmos  GND VBOOST GND GND  sky130_fd_pr__nfet_01v8    w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2800 $ 3.1 pF a cell, inverted at 1.4 V
xmim  VBOOST GND          sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=2800                           $ 0.8 pF a cell, drawn over each MOS cell

.ends boost_cap
