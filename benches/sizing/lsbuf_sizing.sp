daslice_lsbuf_lh rise and fall balance
.lib corners.lib tt

* SIZES
.param wmn1=0.70 wmn2=0.42 wmn3=0.65 wmn4=0.65 wmn5=0.42 wmn6=0.42 wmn7=0.42
.param wmp1=1.40 wmp2=0.70 wms5=0.55 wms6=0.42 wmp5=0.55 wmp6=0.42 wmp7=0.42
.param diff=0.29

* CELL
.subckt daslice_lsbuf_lh A X VDDL VDD VSS
* input buffer on VDDL
XMN1 AN A VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w={wmn1}
+ ad={wmn1*diff} as={wmn1*diff} pd={2*(wmn1+diff)} ps={2*(wmn1+diff)}
XMP1 AN A VDDL VDDL sky130_fd_pr__pfet_01v8 l=0.15 w={wmp1}
+ ad={wmp1*diff} as={wmp1*diff} pd={2*(wmp1+diff)} ps={2*(wmp1+diff)}
XMN2 AD AN VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w={wmn2}
+ ad={wmn2*diff} as={wmn2*diff} pd={2*(wmn2+diff)} ps={2*(wmn2+diff)}
XMP2 AD AN VDDL VDDL sky130_fd_pr__pfet_01v8 l=0.15 w={wmp2}
+ ad={wmp2*diff} as={wmp2*diff} pd={2*(wmp2+diff)} ps={2*(wmp2+diff)}
* branch QN
XMN3 QN AD VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w={wmn3}
+ ad={wmn3*diff} as={wmn3*diff} pd={2*(wmn3+diff)} ps={2*(wmn3+diff)}
XMS5 P1 AD VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w={wms5}
+ ad={wms5*diff} as={wms5*diff} pd={2*(wms5+diff)} ps={2*(wms5+diff)}
XMP5 QN Q P1 VDD sky130_fd_pr__pfet_01v8 l=0.15 w={wmp5}
+ ad={wmp5*diff} as={wmp5*diff} pd={2*(wmp5+diff)} ps={2*(wmp5+diff)}
XMN5 QN Q VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w={wmn5}
+ ad={wmn5*diff} as={wmn5*diff} pd={2*(wmn5+diff)} ps={2*(wmn5+diff)}
* branch Q
XMN4 Q AN VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w={wmn4}
+ ad={wmn4*diff} as={wmn4*diff} pd={2*(wmn4+diff)} ps={2*(wmn4+diff)}
XMS6 P2 AN VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w={wms6}
+ ad={wms6*diff} as={wms6*diff} pd={2*(wms6+diff)} ps={2*(wms6+diff)}
XMP6 Q QN P2 VDD sky130_fd_pr__pfet_01v8 l=0.15 w={wmp6}
+ ad={wmp6*diff} as={wmp6*diff} pd={2*(wmp6+diff)} ps={2*(wmp6+diff)}
XMN6 Q QN VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w={wmn6}
+ ad={wmn6*diff} as={wmn6*diff} pd={2*(wmn6+diff)} ps={2*(wmn6+diff)}
* output inverter
XMN7 X QN VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w={wmn7}
+ ad={wmn7*diff} as={wmn7*diff} pd={2*(wmn7+diff)} ps={2*(wmn7+diff)}
XMP7 X QN VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w={wmp7}
+ ad={wmp7*diff} as={wmp7*diff} pd={2*(wmp7+diff)} ps={2*(wmp7+diff)}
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
