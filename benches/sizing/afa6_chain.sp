daslice_afa6 eight-stage carry chain
.lib corners.lib tt

* SIZES
.param wmn1=0.66 wmn2=0.51 wmn3=0.51 wmn4=0.68 wmn5=0.42
.param wmn6=0.42 wmn7=0.42 wmn8=0.70 wmn9=0.60
.param wmp1=0.51 wmp2=1.47 wmp3=1.47 wmp4=0.51 wmp5=0.52
.param wmp6=0.96 wmp7=0.96 wmp8=0.55 wmp9=0.74
.param diff=0.29

.csparam supply={supply}
.csparam vin={vin}
* CELL
.subckt daslice_afa6 A B CIN COUT S VDD VSS
* carry, pull-down
XMN1 COUTB A n1 VSS sky130_fd_pr__nfet_01v8 l=0.15 w={wmn1}
+ ad={wmn1*diff} as={wmn1*diff} pd={2*(wmn1+diff)} ps={2*(wmn1+diff)}
XMN2 n1 B VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w={wmn2}
+ ad={wmn2*diff} as={wmn2*diff} pd={2*(wmn2+diff)} ps={2*(wmn2+diff)}
XMN3 n1 CIN VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w={wmn3}
+ ad={wmn3*diff} as={wmn3*diff} pd={2*(wmn3+diff)} ps={2*(wmn3+diff)}

* carry, pull-up
XMP1 COUTB A VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w={wmp1}
+ ad={wmp1*diff} as={wmp1*diff} pd={2*(wmp1+diff)} ps={2*(wmp1+diff)}
XMP2 p1 B VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w={wmp2}
+ ad={wmp2*diff} as={wmp2*diff} pd={2*(wmp2+diff)} ps={2*(wmp2+diff)}
XMP3 COUTB CIN p1 VDD sky130_fd_pr__pfet_01v8 l=0.15 w={wmp3}
+ ad={wmp3*diff} as={wmp3*diff} pd={2*(wmp3+diff)} ps={2*(wmp3+diff)}

* sum, pull-down
XMN4 SUMB CIN VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w={wmn4}
+ ad={wmn4*diff} as={wmn4*diff} pd={2*(wmn4+diff)} ps={2*(wmn4+diff)}
XMN5 SUMB COUTB n2 VSS sky130_fd_pr__nfet_01v8 l=0.15 w={wmn5}
+ ad={wmn5*diff} as={wmn5*diff} pd={2*(wmn5+diff)} ps={2*(wmn5+diff)}
XMN6 n2 A VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w={wmn6}
+ ad={wmn6*diff} as={wmn6*diff} pd={2*(wmn6+diff)} ps={2*(wmn6+diff)}
XMN7 n2 B VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w={wmn7}
+ ad={wmn7*diff} as={wmn7*diff} pd={2*(wmn7+diff)} ps={2*(wmn7+diff)}

* sum, pull-up
XMP4 p2 CIN VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w={wmp4}
+ ad={wmp4*diff} as={wmp4*diff} pd={2*(wmp4+diff)} ps={2*(wmp4+diff)}
XMP5 SUMB COUTB p2 VDD sky130_fd_pr__pfet_01v8 l=0.15 w={wmp5}
+ ad={wmp5*diff} as={wmp5*diff} pd={2*(wmp5+diff)} ps={2*(wmp5+diff)}
XMP6 SUMB A p3 VDD sky130_fd_pr__pfet_01v8 l=0.15 w={wmp6}
+ ad={wmp6*diff} as={wmp6*diff} pd={2*(wmp6+diff)} ps={2*(wmp6+diff)}
XMP7 p3 B p2 VDD sky130_fd_pr__pfet_01v8 l=0.15 w={wmp7}
+ ad={wmp7*diff} as={wmp7*diff} pd={2*(wmp7+diff)} ps={2*(wmp7+diff)}

* output inverters
XMN8 COUT COUTB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w={wmn8}
+ ad={wmn8*diff} as={wmn8*diff} pd={2*(wmn8+diff)} ps={2*(wmn8+diff)}
XMP8 COUT COUTB VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w={wmp8}
+ ad={wmp8*diff} as={wmp8*diff} pd={2*(wmp8+diff)} ps={2*(wmp8+diff)}
XMN9 S SUMB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w={wmn9}
+ ad={wmn9*diff} as={wmn9*diff} pd={2*(wmn9+diff)} ps={2*(wmn9+diff)}
XMP9 S SUMB VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w={wmp9}
+ ad={wmp9*diff} as={wmp9*diff} pd={2*(wmp9+diff)} ps={2*(wmp9+diff)}
.ends

* CHAIN
* A = 1 and B = 0 in every stage, so each stage propagates its carry. The carry falls 10 ns after
* it rises, because eight stages on VDDL at ss take most of that after extraction.
VDD VDD 0 {supply}
VSS VSS 0 0
VA A 0 {vin}
VB B 0 0
VCIN C0 0 PWL(0 0 1n 0 1.05n {supply} 11n {supply} 11.05n 0)
X0 A B C0 C1 S0 VDD VSS daslice_afa6
X1 A B C1 C2 S1 VDD VSS daslice_afa6
X2 A B C2 C3 S2 VDD VSS daslice_afa6
X3 A B C3 C4 S3 VDD VSS daslice_afa6
X4 A B C4 C5 S4 VDD VSS daslice_afa6
X5 A B C5 C6 S5 VDD VSS daslice_afa6
X6 A B C6 C7 S6 VDD VSS daslice_afa6
X7 A B C7 C8 S7 VDD VSS daslice_afa6
CS0 S0 0 5f
CS1 S1 0 5f
CS2 S2 0 5f
CS3 S3 0 5f
CS4 S4 0 5f
CS5 S5 0 5f
CS6 S6 0 5f
CS7 S7 0 5f
CCOUT C8 0 5f

.tran 5p 21n

.control
set num_threads=1
run

let vhalf = supply/2
let ramp = 50p
let trise = 1n+ramp/2
let tfall = 11n+ramp/2
let previous_rise = 0
let previous_fall = 0

foreach stage 1 2 3 4 5 6 7 8
  meas tran crossing_rise when v(c$stage)=$&vhalf rise=1 td=$&trise
  meas tran crossing_fall when v(c$stage)=$&vhalf fall=1 td=$&tfall
  let rise = crossing_rise-trise
  let fall = crossing_fall-tfall
  let stage_rise = rise-previous_rise
  let stage_fall = fall-previous_fall
  echo "carry_rise_stage$stage = $&stage_rise"
  echo "carry_fall_stage$stage = $&stage_fall"
  let previous_rise = rise
  let previous_fall = fall
end

echo "carry_rise_total = $&previous_rise"
echo "carry_fall_total = $&previous_fall"
.endc

.end
