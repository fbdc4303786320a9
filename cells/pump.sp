* ---------------------------------------------------------------------------
* pump.sp   Two-stage cross-coupled charge pump tripler
* ---------------------------------------------------------------------------
.subckt pump VBOOST VPUMP PH1 PH2 GND

* phase latch
* The flying capacitors must swap at the same instant. Both bottoms low turns both
* PMOS on and drains VPUMP, both high turns both NMOS on and drains the capacitors,
* so the plates follow a latch set by PH1 and reset by PH2 rather than the phases.
xs1p  s1   PH1  VBOOST VBOOST sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58  as=0.58  pd=4.58   ps=4.58   $ series pair, 2x the nfet
xs2p  qb   q    s1     VBOOST sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58  as=0.58  pd=4.58   ps=4.58
xs1n  qb   PH1  GND    GND    sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58   ps=1.58   $ small, PH1 sees only this
xs2n  qb   q    GND    GND    sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58   ps=1.58
xr1p  r1   PH2  VBOOST VBOOST sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58  as=0.58  pd=4.58   ps=4.58
xr2p  q    qb   r1     VBOOST sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58  as=0.58  pd=4.58   ps=4.58
xr1n  q    PH2  GND    GND    sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58   ps=1.58
xr2n  q    qb   GND    GND    sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58   ps=1.58

* plate driver a
xa1p  a1   qb   VBOOST VBOOST sky130_fd_pr__pfet_01v8_lvt w=4    l=0.35 ad=1.16  as=1.16  pd=8.58   ps=8.58   $ taper of about 5 per stage
xa1n  a1   qb   GND    GND    sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58
xa2p  a2   a1   VBOOST VBOOST sky130_fd_pr__pfet_01v8     w=20   l=0.15 ad=5.8   as=5.8   pd=40.58  ps=40.58
xa2n  a2   a1   GND    GND    sky130_fd_pr__nfet_01v8     w=8    l=0.15 ad=2.32  as=2.32  pd=16.58  ps=16.58
xa3p  cka  a2   VBOOST VBOOST sky130_fd_pr__pfet_01v8     w=100  l=0.15 ad=29    as=29    pd=200.58 ps=200.58 $ 5 ns edge into 150 pF
xa3n  cka  a2   GND    GND    sky130_fd_pr__nfet_01v8     w=40   l=0.15 ad=11.6  as=11.6  pd=80.58  ps=80.58

* plate driver b
xb1p  b1   q    VBOOST VBOOST sky130_fd_pr__pfet_01v8_lvt w=4    l=0.35 ad=1.16  as=1.16  pd=8.58   ps=8.58
xb1n  b1   q    GND    GND    sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58
xb2p  b2   b1   VBOOST VBOOST sky130_fd_pr__pfet_01v8     w=20   l=0.15 ad=5.8   as=5.8   pd=40.58  ps=40.58
xb2n  b2   b1   GND    GND    sky130_fd_pr__nfet_01v8     w=8    l=0.15 ad=2.32  as=2.32  pd=16.58  ps=16.58
xb3p  ckb  b2   VBOOST VBOOST sky130_fd_pr__pfet_01v8     w=100  l=0.15 ad=29    as=29    pd=200.58 ps=200.58
xb3n  ckb  b2   GND    GND    sky130_fd_pr__nfet_01v8     w=40   l=0.15 ad=11.6  as=11.6  pd=80.58  ps=80.58

* flying capacitors
xc1a  n1a  cka  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=100 $ 182 pF, holds 1.25x load at ss with low caps
xc1b  n1b  ckb  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=100
xc2a  n2a  cka  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=100
xc2b  n2b  ckb  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=100

* stage 1, VBOOST to vmid
xn1a  n1a  n1b  VBOOST VBOOST sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=20 ad=58 as=58 pd=120 ps=120 $ 0.9 V of drive at slow_cold, deep n-well
xn1b  n1b  n1a  VBOOST VBOOST sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=20 ad=58 as=58 pd=120 ps=120
xp1a  n1a  n1b  vmid   vmid   sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=40 ad=116 as=116 pd=240 ps=240 $ 2x the nfet for hole mobility
xp1b  n1b  n1a  vmid   vmid   sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=40 ad=116 as=116 pd=240 ps=240

* stage 2, vmid to VPUMP
xn2a  n2a  n2b  vmid   vmid   sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=20 ad=58 as=58 pd=120 ps=120
xn2b  n2b  n2a  vmid   vmid   sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=20 ad=58 as=58 pd=120 ps=120
xp2a  n2a  n2b  VPUMP  VPUMP  sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=40 ad=116 as=116 pd=240 ps=240
xp2b  n2b  n2a  VPUMP  VPUMP  sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=40 ad=116 as=116 pd=240 ps=240

* start-up clamps
* While VBOOST is too low for the pfets, each flying node rises above the stage
* output at every plate edge and the pfet drain junction carries the charge,
* most of it into the substrate through its vertical PNP. An nfet diode in a
* deep n-well on its own anode clamps the node first and delivers it all.
xd1a  n1a  n1a  vmid   n1a    sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=20 ad=58 as=58 pd=120 ps=120 $ switch size, deep n-well on the anode
xd1b  n1b  n1b  vmid   n1b    sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=20 ad=58 as=58 pd=120 ps=120
xd2a  n2a  n2a  VPUMP  n2a    sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=20 ad=58 as=58 pd=120 ps=120
xd2b  n2b  n2b  VPUMP  n2b    sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=20 ad=58 as=58 pd=120 ps=120

.ends pump
