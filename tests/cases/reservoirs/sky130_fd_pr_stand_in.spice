* ---------------------------------------------------------------------------
* sky130_fd_pr_stand_in.spice   Linear stand-ins for the reservoir devices
* ---------------------------------------------------------------------------
* The name holds the kit's prefix, so the netlist reader skips it as a kit file.

.subckt sky130_fd_pr__cap_mim_m3_1 top bottom w=1 l=1
cmim top bottom {2e-15 * w * l}
.ends sky130_fd_pr__cap_mim_m3_1

.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1
cgate g s {8e-15 * w * l}
.ends sky130_fd_pr__nfet_01v8
