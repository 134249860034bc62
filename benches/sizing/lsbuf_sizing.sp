daslice_lsbuf_lh rise and fall balance
.lib corners.lib tt

* CELL
.subckt daslice_lsbuf_lh A X VDDL VDD VSS
* input buffer on VDDL
XMN1 AN A VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.55 ad=0.160 as=0.160 pd=1.68 ps=1.68
XMP1 AN A VDDL VDDL sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 ad=0.365 as=0.365 pd=3.10 ps=3.10
XMN2 AD AN VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.55 ad=0.160 as=0.160 pd=1.68 ps=1.68
XMP2 AD AN VDDL VDDL sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 ad=0.365 as=0.365 pd=3.10 ps=3.10
* pull-downs, three fingers of 0.70
XMN3 QN AD VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2.10 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMN4 Q AN VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2.10 ad=0.609 as=0.609 pd=4.78 ps=4.78
* latch
XMP5 QN Q VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN5 QN Q VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP6 Q QN VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN6 Q QN VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
* output inverter
XMN7 X QN VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP7 X QN VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends

.csparam supply={supply}
.csparam low={vddl}

* STIMULUS
* A at VDDL swing rises at 2 ns and falls at 10 ns through 50 ps ramps; 5 fF on X
VDD VDD 0 {supply}
VDDL VDDL 0 {vddl}
VA A 0 PWL(0 0 2n 0 2.05n {vddl} 10n {vddl} 10.05n 0)
XDUT A X VDDL VDD 0 daslice_lsbuf_lh
CX X 0 5f

.tran 2p 18n

.control
set num_threads=1
run

* DELAY, A AT VDDL/2 TO X AT VDD/2
let xhalf = supply/2
meas tran rise_at when v(x)=xhalf rise=1 td=2n
meas tran fall_at when v(x)=xhalf fall=1 td=10n
let x_a_0_rise = rise_at-2.025n
let x_a_0_fall = fall_at-10.025n
echo "x_a_0_rise = $&x_a_0_rise"
echo "x_a_0_fall = $&x_a_0_fall"

* ENERGY OF ONE RISE AND ONE FALL FROM BOTH SUPPLIES, LEAKAGE TAKEN OUT
meas tran q_vdd integ i(vdd) from=1.9n to=17.9n
meas tran q_vddl integ i(vddl) from=1.9n to=17.9n
meas tran leak_vdd_high avg i(vdd) from=9n to=9.9n
meas tran leak_vdd_low avg i(vdd) from=17n to=17.9n
meas tran leak_vddl_high avg i(vddl) from=9n to=9.9n
meas tran leak_vddl_low avg i(vddl) from=17n to=17.9n
let energy_a = -(supply*(q_vdd-8n*(leak_vdd_high+leak_vdd_low)) + low*(q_vddl-8n*(leak_vddl_high+leak_vddl_low)))
echo "energy_a = $&energy_a"

* SETTLED LEVELS
meas tran x_high find v(x) at=9.9n
meas tran x_low find v(x) at=17.9n
let swing_loss = max(supply-x_high, x_low)
echo "swing_loss = $&swing_loss"
.endc

.end
