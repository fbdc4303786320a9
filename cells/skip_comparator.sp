* ---------------------------------------------------------------------------
* skip_comparator.sp   Boost rail comparator with per-cycle skip latch
* ---------------------------------------------------------------------------
.subckt skip_comparator VBOOST VREF VDDH PH2 RUN ICMP SKIP GND

* ---------------------------------------------------------------------------
* Divider
* ---------------------------------------------------------------------------

* Every leg is built of one 14 kOhm unit so that the head resistance tracks.
* VBOOST to tapa is 14 units, tapa to tapb 1 unit, tapb to ground 85 units.
* The comparator reads tapb while low (rise at 1.412 V) and tapa while high (fall at 1.395 V).
* Comparator delay and the once-a-cycle latch widen the measured band by about 10 mV.
xr1    VBOOST ru1    GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr2    ru1    ru2    GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr3    ru2    ru3    GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr4    ru3    ru4    GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr5    ru4    ru5    GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr6    ru5    ru6    GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr7    ru6    ru7    GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr8    ru7    ru8    GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr9    ru8    ru9    GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr10   ru9    ru10   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr11   ru10   ru11   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr12   ru11   ru12   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr13   ru12   ru13   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr14   ru13   tapa   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr15   tapa   tapb   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr16   tapb   rl1    GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr17   rl1    rl2    GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr18   rl2    rl3    GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr19   rl3    rl4    GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr20   rl4    rl5    GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr21   rl5    rl6    GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr22   rl6    rl7    GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr23   rl7    rl8    GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr24   rl8    rl9    GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr25   rl9    rl10   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr26   rl10   rl11   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr27   rl11   rl12   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr28   rl12   rl13   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr29   rl13   rl14   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr30   rl14   rl15   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr31   rl15   rl16   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr32   rl16   rl17   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr33   rl17   rl18   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr34   rl18   rl19   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr35   rl19   rl20   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr36   rl20   rl21   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr37   rl21   rl22   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr38   rl22   rl23   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr39   rl23   rl24   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr40   rl24   rl25   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr41   rl25   rl26   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr42   rl26   rl27   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr43   rl27   rl28   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr44   rl28   rl29   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr45   rl29   rl30   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr46   rl30   rl31   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr47   rl31   rl32   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr48   rl32   rl33   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr49   rl33   rl34   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr50   rl34   rl35   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr51   rl35   rl36   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr52   rl36   rl37   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr53   rl37   rl38   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr54   rl38   rl39   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr55   rl39   rl40   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr56   rl40   rl41   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr57   rl41   rl42   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr58   rl42   rl43   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr59   rl43   rl44   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr60   rl44   rl45   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr61   rl45   rl46   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr62   rl46   rl47   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr63   rl47   rl48   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr64   rl48   rl49   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr65   rl49   rl50   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr66   rl50   rl51   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr67   rl51   rl52   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr68   rl52   rl53   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr69   rl53   rl54   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr70   rl54   rl55   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr71   rl55   rl56   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr72   rl56   rl57   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr73   rl57   rl58   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr74   rl58   rl59   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr75   rl59   rl60   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr76   rl60   rl61   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr77   rl61   rl62   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr78   rl62   rl63   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr79   rl63   rl64   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr80   rl64   rl65   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr81   rl65   rl66   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr82   rl66   rl67   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr83   rl67   rl68   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr84   rl68   rl69   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr85   rl69   rl70   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr86   rl70   rl71   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr87   rl71   rl72   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr88   rl72   rl73   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr89   rl73   rl74   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr90   rl74   rl75   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr91   rl75   rl76   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr92   rl76   rl77   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr93   rl77   rl78   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr94   rl78   rl79   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr95   rl79   rl80   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr96   rl80   rl81   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr97   rl81   rl82   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr98   rl82   rl83   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr99   rl83   rl84   GND sky130_fd_pr__res_high_po w=0.69 l=28.6
xr100  rl84   GND    GND sky130_fd_pr__res_high_po w=0.69 l=28.6

* compensation, C1 / C3 = 85 / 14
xc1    tapa VBOOST  sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=3 $ 2.4 pF across the upper leg
xc3    tapb GND     sky130_fd_pr__cap_mim_m3_1 w=14 l=14      $ 0.4 pF with the lower leg parasitics

* tap select
xtan   inp  cmp   tapa GND   sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, gate load only
xtap   inp  cmpn  tapa VDDH  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ conducts near 1.2 V where the nfet does not
xtbn   inp  cmpn  tapb GND   sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, gate load only
xtbp   inp  cmp   tapb VDDH  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ conducts near 1.2 V where the nfet does not

* ---------------------------------------------------------------------------
* Comparator
* ---------------------------------------------------------------------------

* bias from the 1 uA sink
xbref  ICMP ICMP VDDH VDDH   sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reference diode for the 1 uA sink
xbmir  nb   ICMP VDDH VDDH   sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copies 1 uA
xbdio  nb   nb   GND  GND    sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for mirror accuracy

* The input pair is 5 V so that its higher threshold leaves the tail headroom with inputs at 1.2 V.
xtail  tail nb   GND  GND    sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 uA tail
xinp   o1   inp  tail GND    sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 32 um2 for matching
xinm   o1m  VREF tail GND    sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 32 um2 for matching

* Loads and second stage are stacks of two 0.35 um pfets, which cuts the
* leakage that otherwise holds out2 high at fast_hot and raises the gain.
xldm1  lmx  o1m  VDDH VDDH   sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide, the load mismatch dominates the offset
xldm2  o1m  o1m  lmx  VDDH   sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide, the load mismatch dominates the offset
xldp1  lpx  o1m  VDDH VDDH   sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide, the load mismatch dominates the offset
xldp2  o1   o1m  lpx  VDDH   sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide, the load mismatch dominates the offset

* second stage, 0.5 uA
xs2p1  s2x  o1   VDDH VDDH   sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to the load, no systematic offset
xs2p2  out2 o1   s2x  VDDH   sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to the load, no systematic offset
xs2n   out2 nb   GND  GND    sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the tail

* cmp high while the divided rail is above VREF
xo1p   cmpn out2 VDDH VDDH   sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 3x the nfet
xo1n   cmpn out2 GND  GND    sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xo2p   cmp  cmpn VDDH VDDH   sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ writes the 200 fF held node
xo2n   cmp  cmpn GND  GND    sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ writes the 200 fF held node

* ---------------------------------------------------------------------------
* Skip latch, transparent while PH2 is high
* ---------------------------------------------------------------------------

* The decision is held on a capacitor behind a pass gate, not in a gated SR latch.
* A time step across the fall of PH2 flipped the SR latch for one cycle, and the
* capacitor is large enough against the keeper that no single step can flip held.
xph2bp ph2b  PH2   VDDH VDDH sky130_fd_pr__pfet_01v8_lvt w=1.5  l=0.35 ad=0.435  as=0.435  pd=3.58 ps=3.58 $ 3x the nfet
xph2bn ph2b  PH2   GND  GND  sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58 $ minimum logic
xpgn   held  PH2   cmp  GND  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ pass gate, passes the low level
xpgp   held  ph2b  cmp  VDDH sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ pass gate, passes the high level
xheld  held  GND   sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, written in about 2 ns
xhbp   heldb held  VDDH VDDH sky130_fd_pr__pfet_01v8_lvt w=1.5  l=0.35 ad=0.435  as=0.435  pd=3.58 ps=3.58 $ 3x the nfet
xhbn   heldb held  GND  GND  sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58 $ minimum logic
xkpp   held  heldb VDDH VDDH sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, the pass gate overrides it
xkpn   held  heldb GND  GND  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, the pass gate overrides it

* SKIP = latched decision and RUN, so pulses go on while the comparator is unbiased
xkp1   skipn held  VDDH VDDH sky130_fd_pr__pfet_01v8_lvt w=1.5  l=0.35 ad=0.435  as=0.435  pd=3.58 ps=3.58 $ nand pull-up
xkp2   skipn RUN   VDDH VDDH sky130_fd_pr__pfet_01v8_lvt w=1.5  l=0.35 ad=0.435  as=0.435  pd=3.58 ps=3.58 $ nand pull-up
xkn1   skipn held  kx   GND  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ series pair, twice minimum
xkn2   kx    RUN   GND  GND  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ series pair, twice minimum
xkop   SKIP  skipn VDDH VDDH sky130_fd_pr__pfet_01v8_lvt w=3    l=0.35 ad=0.87   as=0.87   pd=6.58 ps=6.58 $ drives the switch logic
xkon   SKIP  skipn GND  GND  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ drives the switch logic

.ends skip_comparator
