* ---------------------------------------------------------------------------
* ldo_divider.sp   Regulator feedback divider, 2.40 V to 1.20 V
* ---------------------------------------------------------------------------
.subckt ldo_divider VOUT FB GND

* upper half, four 16 kOhm units
xdivider1     VOUT           div1           GND                           sky130_fd_pr__res_high_po    w=1.41  l=68                                                 $ eight equal units of 96 um2 for 0.1 % ratio sigma
xdivider2     div1           div2           GND                           sky130_fd_pr__res_high_po    w=1.41  l=68
xdivider3     div2           div3           GND                           sky130_fd_pr__res_high_po    w=1.41  l=68
xdivider4     div3           FB             GND                           sky130_fd_pr__res_high_po    w=1.41  l=68

* lower half
xdivider5     FB             div5           GND                           sky130_fd_pr__res_high_po    w=1.41  l=68
xdivider6     div5           div6           GND                           sky130_fd_pr__res_high_po    w=1.41  l=68
xdivider7     div6           div7           GND                           sky130_fd_pr__res_high_po    w=1.41  l=68
xdivider8     div7           GND            GND                           sky130_fd_pr__res_high_po    w=1.41  l=68

.ends ldo_divider
