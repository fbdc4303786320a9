* stress scan case: one 1.8 V and one 5 V device under known voltages
* The 1.8 V nfet sees 2.0 V from drain to source at 8 us; its gate-to-source
* peak is 1.2 V. The 5 V nfet sees 3.0 V and must not count.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.subckt pair a g b hv
xlow  a  g  0  0 sky130_fd_pr__nfet_01v8      w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhigh hv b  0  0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pair
vd  drain 0 pwl(0 0 8u 2.0 10u 0)
vg  gate  0 pwl(0 0 4u 1.2 10u 0)
vhv high  0 pwl(0 0 5u 3.0 10u 0)
xdut drain gate gate high pair
.control
set num_threads=1
save v(drain) v(gate) v(high)
tran 20n 10u 0 20n
write stress_case.raw
.endc
.end
