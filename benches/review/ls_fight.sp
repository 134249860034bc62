Level shifter pull-down against the latch pull-up it must overcome
.lib corners.lib tt
.csparam supply={supply}

* MN3 of daslice_lsbuf_lh, one finger of 0.65, gate at VDDL, against the pull-up of its branch:
* MS5, 0.55, gate at VDDL, over MP5, 0.55, gate at 0 V. Both drains sit at VDD/2, where the latch
* trips, and the pull-down must sink more than the stack sources.
VGN GN 0 {vddl}
VDN DN 0 {supply/2}
XMN3 DN GN 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
VSP SP 0 {supply}
VGS GS 0 {vddl}
VDP DP 0 {supply/2}
XMS5 P1 GS SP SP sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMP5 DP 0 P1 SP sky130_fd_pr__pfet_01v8 w=0.55 l=0.15

.control
set num_threads=1
op
let pull_down_ua = i(vdn)*(-1e6)
let stack_ua = i(vdp)*1e6
let ratio = pull_down_ua/stack_ua
echo "pull_down_ua = $&pull_down_ua"
echo "stack_ua = $&stack_ua"
echo "ratio = $&ratio"
.endc

.end
