Level shifter pull-down against the latch pfet it must overcome
.lib corners.lib tt
.csparam supply={supply}

* MN3 of daslice_lsbuf_lh, three fingers of 0.70, gate at VDDL; MP5, 0.42, fully on. Both drains
* sit at VDD/2, where the latch trips, and the pull-down must sink more than the pfet sources.
VGN GN 0 {vddl}
VDN DN 0 {supply/2}
XMN3 DN GN 0 0 sky130_fd_pr__nfet_01v8 w=2.10 l=0.15
VSP SP 0 {supply}
VDP DP 0 {supply/2}
XMP5 DP 0 SP SP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

.control
set num_threads=1
op
let pull_down_ua = i(vdn)*(-1e6)
let pfet_ua = i(vdp)*1e6
let ratio = pull_down_ua/pfet_ua
echo "pull_down_ua = $&pull_down_ua"
echo "pfet_ua = $&pfet_ua"
echo "ratio = $&ratio"
.endc

.end
