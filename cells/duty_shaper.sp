* ---------------------------------------------------------------------------
* duty_shaper.sp   Clock level shifter from VIN to VDDH
* ---------------------------------------------------------------------------
.subckt duty_shaper CLK VIN VDDH CLKH GND

* input inverter on VIN
xinvp   clkb    clk     vin     vin     sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58   as=0.58   pd=4.58 ps=4.58         $ drives the reset pull-down only
xinvn   clkb    clk     gnd     gnd     sky130_fd_pr__nfet_01v8_lvt w=2    l=0.35 ad=0.58   as=0.58   pd=4.58 ps=4.58 m=2     $ nfet is the weak side at ss, 0 C, 0.55 V

* set branch, mirror into the shift node
xsetn   pull    clk     gnd     gnd     sky130_fd_pr__nfet_01v8_lvt w=2    l=0.35 ad=0.58   as=0.58   pd=4.58 ps=4.58 m=2     $ mirror current, 4 uA at ss 0.55 V
xcut    mirror  shiftb  pull    gnd     sky130_fd_pr__nfet_01v8_lvt w=2    l=0.35 ad=0.58   as=0.58   pd=4.58 ps=4.58 m=2     $ ends the mirror current once shift is high
xdiode  mirror  mirror  vddh    vddh    sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58   as=0.58   pd=4.58 ps=4.58 m=2     $ wide, so the diode leaves headroom at 0.55 V
xsource shift   mirror  vddh    vddh    sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58   as=0.58   pd=4.58 ps=4.58 m=4     $ 2:1 mirror for a fast rising edge

* reset branch
xresetn shift   clkb    gnd     gnd     sky130_fd_pr__nfet_01v8_lvt w=2    l=0.35 ad=0.58   as=0.58   pd=4.58 ps=4.58 m=4     $ beats the keeper 3:1 at ss, 0.60 V in, 1.5 V rail

* keeper
xkeep1  keep1   clkb    vddh    vddh    sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ off while reset pulls down at VDDH = VIN
xkeep2  keep2   shiftb  keep1   vddh    sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ weak stack, holds leakage only
xkeep3  shift   shiftb  keep2   vddh    sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ weak stack, holds leakage only

* inverter after the shift node
xinvbp  shiftb  shift   vddh    vddh    sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29   as=0.29   pd=2.58 ps=2.58         $ light load on the shift node
xinvbn  shiftb  shift   gnd     gnd     sky130_fd_pr__nfet_01v8_lvt w=2    l=0.35 ad=0.58   as=0.58   pd=4.58 ps=4.58         $ light load on the shift node

* falling-edge delay chain
xchp1   chain1  shiftb  vddh    vddh    sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ small, so the delay grows fast as VDDH falls
xchn1   chain1  shiftb  gnd     gnd     sky130_fd_pr__nfet_01v8_lvt w=1    l=0.35 ad=0.29   as=0.29   pd=2.58 ps=2.58         $ small, so the delay grows fast as VDDH falls
xchp2   chain2  chain1  vddh    vddh    sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ small, so the delay grows fast as VDDH falls
xchn2   chain2  chain1  gnd     gnd     sky130_fd_pr__nfet_01v8_lvt w=1    l=0.35 ad=0.29   as=0.29   pd=2.58 ps=2.58         $ small, so the delay grows fast as VDDH falls
xchp3   chain3  chain2  vddh    vddh    sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ small, so the delay grows fast as VDDH falls
xchn3   chain3  chain2  gnd     gnd     sky130_fd_pr__nfet_01v8_lvt w=1    l=0.35 ad=0.29   as=0.29   pd=2.58 ps=2.58         $ small, so the delay grows fast as VDDH falls
xchp4   chain4  chain3  vddh    vddh    sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ small, so the delay grows fast as VDDH falls
xchn4   chain4  chain3  gnd     gnd     sky130_fd_pr__nfet_01v8_lvt w=1    l=0.35 ad=0.29   as=0.29   pd=2.58 ps=2.58         $ small, so the delay grows fast as VDDH falls
xchp5   chain5  chain4  vddh    vddh    sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ small, so the delay grows fast as VDDH falls
xchn5   chain5  chain4  gnd     gnd     sky130_fd_pr__nfet_01v8_lvt w=1    l=0.35 ad=0.29   as=0.29   pd=2.58 ps=2.58         $ small, so the delay grows fast as VDDH falls
xchp6   lateb   chain5  vddh    vddh    sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ small, so the delay grows fast as VDDH falls
xchn6   lateb   chain5  gnd     gnd     sky130_fd_pr__nfet_01v8_lvt w=1    l=0.35 ad=0.29   as=0.29   pd=2.58 ps=2.58         $ small, so the delay grows fast as VDDH falls

* duty stage
* The rising edge goes through the resistor, so it keeps a fixed RC delay at any VDDH. The falling
* edge waits for the chain, which is fast at 1.4 V and slow below threshold, to keep PH1 wide at a cold start.
xdutyp  rtop    shiftb  vddh    vddh    sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58   as=0.58   pd=4.58 ps=4.58 m=2     $ keeps the resistor in charge of the rise
xdutyr  rtop    duty    gnd     sky130_fd_pr__res_high_po   w=0.35 l=200                                                    $ 200 kOhm, 12 ns rise with the capacitor
xdutyc  gnd     duty    gnd     gnd     sky130_fd_pr__nfet_01v8     w=3.5  l=3.5  ad=1.015  as=1.015  pd=7.58 ps=7.58         $ MOS capacitor, about 100 fF
xdutyn1 duty    shiftb  stack   gnd     sky130_fd_pr__nfet_01v8_lvt w=2    l=0.35 ad=0.58   as=0.58   pd=4.58 ps=4.58 m=2     $ fast fall at 1.4 V
xdutyn2 stack   lateb   gnd     gnd     sky130_fd_pr__nfet_01v8_lvt w=2    l=0.35 ad=0.58   as=0.58   pd=4.58 ps=4.58 m=2     $ fast fall at 1.4 V

* output buffer
xbufp1  dutyb   duty    vddh    vddh    sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29   as=0.29   pd=2.58 ps=2.58         $ light load on the RC node
xbufn1  dutyb   duty    gnd     gnd     sky130_fd_pr__nfet_01v8_lvt w=2    l=0.35 ad=0.58   as=0.58   pd=4.58 ps=4.58         $ light load on the RC node
xbufp2  clkh    dutyb   vddh    vddh    sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58   as=0.58   pd=4.58 ps=4.58         $ drives the nonoverlap inputs
xbufn2  clkh    dutyb   gnd     gnd     sky130_fd_pr__nfet_01v8_lvt w=2    l=0.35 ad=0.58   as=0.58   pd=4.58 ps=4.58 m=2     $ drives the nonoverlap inputs

.ends duty_shaper
