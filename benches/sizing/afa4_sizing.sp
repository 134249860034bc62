daslice_afa4 rise and fall balance
.lib corners.lib tt

* SIZES
* The carry is balanced on the extracted netlist, whose wiring on COUTB slows the nand's pull-up
* at VDDL. Without it this deck shows COUT erring toward slow rises at tt and ss.
.param wmn1=0.70 wmn2=0.70 wmn3=0.42 wmn4=0.42 wmn5=0.42 wmn6=0.42 wmn7=0.42 wmn8=0.42
.param wmp1=0.72 wmp2=0.80 wmp3=0.42 wmp4=1.56 wmp5=1.56 wmp6=1.56 wmp7=0.42 wmp8=0.84
.param diff=0.29

.csparam supply={supply}
.csparam vin={vin}
.csparam gate_area_a={0.15*(wmn1+wmp1+wmn5+wmp5)}
.csparam gate_area_b={0.15*(wmn2+wmp2+wmn6+wmp6)}
.csparam gate_area_cin={0.15*(wmn4+wmp4)}

* CELL
.subckt daslice_afa4 A B CIN COUT S VDD VSS
* nand
XMN1 COUTB A n1 VSS sky130_fd_pr__nfet_01v8 l=0.15 w={wmn1}
+ ad={wmn1*diff} as={wmn1*diff} pd={2*(wmn1+diff)} ps={2*(wmn1+diff)}
XMN2 n1 B VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w={wmn2}
+ ad={wmn2*diff} as={wmn2*diff} pd={2*(wmn2+diff)} ps={2*(wmn2+diff)}
XMP1 COUTB A VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w={wmp1}
+ ad={wmp1*diff} as={wmp1*diff} pd={2*(wmp1+diff)} ps={2*(wmp1+diff)}
XMP2 COUTB B VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w={wmp2}
+ ad={wmp2*diff} as={wmp2*diff} pd={2*(wmp2+diff)} ps={2*(wmp2+diff)}

* carry inverter
XMN3 COUT COUTB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w={wmn3}
+ ad={wmn3*diff} as={wmn3*diff} pd={2*(wmn3+diff)} ps={2*(wmn3+diff)}
XMP3 COUT COUTB VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w={wmp3}
+ ad={wmp3*diff} as={wmp3*diff} pd={2*(wmp3+diff)} ps={2*(wmp3+diff)}

* sum, pull-down
XMN4 SUMB CIN VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w={wmn4}
+ ad={wmn4*diff} as={wmn4*diff} pd={2*(wmn4+diff)} ps={2*(wmn4+diff)}
XMN5 n2 A VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w={wmn5}
+ ad={wmn5*diff} as={wmn5*diff} pd={2*(wmn5+diff)} ps={2*(wmn5+diff)}
XMN6 n2 B VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w={wmn6}
+ ad={wmn6*diff} as={wmn6*diff} pd={2*(wmn6+diff)} ps={2*(wmn6+diff)}
XMN7 SUMB COUTB n2 VSS sky130_fd_pr__nfet_01v8 l=0.15 w={wmn7}
+ ad={wmn7*diff} as={wmn7*diff} pd={2*(wmn7+diff)} ps={2*(wmn7+diff)}

* sum, pull-up
XMP4 p1 CIN VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w={wmp4}
+ ad={wmp4*diff} as={wmp4*diff} pd={2*(wmp4+diff)} ps={2*(wmp4+diff)}
XMP5 SUMB A p2 VDD sky130_fd_pr__pfet_01v8 l=0.15 w={wmp5}
+ ad={wmp5*diff} as={wmp5*diff} pd={2*(wmp5+diff)} ps={2*(wmp5+diff)}
XMP6 p2 B p1 VDD sky130_fd_pr__pfet_01v8 l=0.15 w={wmp6}
+ ad={wmp6*diff} as={wmp6*diff} pd={2*(wmp6+diff)} ps={2*(wmp6+diff)}
XMP7 SUMB COUTB p1 VDD sky130_fd_pr__pfet_01v8 l=0.15 w={wmp7}
+ ad={wmp7*diff} as={wmp7*diff} pd={2*(wmp7+diff)} ps={2*(wmp7+diff)}

* sum inverter
XMN8 S SUMB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w={wmn8}
+ ad={wmn8*diff} as={wmn8*diff} pd={2*(wmn8+diff)} ps={2*(wmn8+diff)}
XMP8 S SUMB VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w={wmp8}
+ ad={wmp8*diff} as={wmp8*diff} pd={2*(wmp8+diff)} ps={2*(wmp8+diff)}
.ends

* STIMULUS
* One window of 6 ns per input change. The named input rises 2 ns into the window and falls
* 2 ns later, while the other inputs hold the values listed in port order.
* A    toggles with B, CIN = 00 01 10 11
* B    toggles with A, CIN = 00 01 10 11
* CIN  toggles with A, B = 00 01 10 11
VDD VDD 0 {supply}
VSS VSS 0 0
VA A 0 PWL(0 0 2n 0 2.05n {vin} 4n {vin} 4.05n 0 8n 0 8.05n {vin}
+ 10n {vin} 10.05n 0 14n 0 14.05n {vin} 16n {vin} 16.05n 0 20n 0 20.05n {vin}
+ 22n {vin} 22.05n 0 36n 0 36.05n {vin} 48n {vin} 48.05n 0 60n 0 60.05n {vin})
VB B 0 PWL(0 0 12n 0 12.05n {vin} 24n {vin} 24.05n 0 26n 0 26.05n {vin}
+ 28n {vin} 28.05n 0 32n 0 32.05n {vin} 34n {vin} 34.05n 0 38n 0 38.05n {vin}
+ 40n {vin} 40.05n 0 44n 0 44.05n {vin} 46n {vin} 46.05n 0 54n 0 54.05n {vin}
+ 60n {vin} 60.05n 0 66n 0 66.05n {vin})
VCIN CIN 0 PWL(0 0 6n 0 6.05n {supply} 12n {supply} 12.05n 0 18n 0 18.05n {supply}
+ 24n {supply} 24.05n 0 30n 0 30.05n {supply} 36n {supply} 36.05n 0 42n 0 42.05n {supply}
+ 48n {supply} 48.05n 0 50n 0 50.05n {supply} 52n {supply} 52.05n 0 56n 0 56.05n {supply}
+ 58n {supply} 58.05n 0 62n 0 62.05n {supply} 64n {supply} 64.05n 0 68n 0 68.05n {supply}
+ 70n {supply} 70.05n 0)

* LOAD
XDUT A B CIN COUT S VDD VSS daslice_afa4
CCOUT COUT 0 5f
CS S 0 5f

.tran 5p 72n

.control
set num_threads=1
run

let vhalf = supply/2
let period = 2n
let ramp = 50p
let window = 0
let swing_a = vin
let swing_b = vin
let swing_cin = supply

foreach pin a b cin
  let charge = 0
  foreach side 00 01 10 11
    let tup = (3*window+1)*period
    let tdown = tup+period
    meas tran qup integ i(v$pin) from=$&tup to=$&tdown
    let charge = charge-qup

    foreach out cout s
      meas tran vbefore find v($out) at=$&tup
      meas tran vafter find v($out) at=$&tdown
      if (vbefore-vhalf)*(vafter-vhalf) < 0
        meas tran tfirst when v($out)=$&vhalf cross=1 td=$&tup
        meas tran tsecond when v($out)=$&vhalf cross=1 td=$&tdown
        let dfirst = tfirst-tup-ramp/2
        let dsecond = tsecond-tdown-ramp/2
        if vafter > vhalf
          let trise = dfirst
          let tfall = dsecond
        else
          let trise = dsecond
          let tfall = dfirst
        end
        echo "{$out}_{$pin}_{$side}_rise = $&trise"
        echo "{$out}_{$pin}_{$side}_fall = $&tfall"
      end
    end

    let window = window+1
  end
  let swing = swing_{$pin}
  let cin = charge/(4*swing)
  echo "cin_$pin = $&cin"
end

echo "gate_area_a = $&gate_area_a"
echo "gate_area_b = $&gate_area_b"
echo "gate_area_cin = $&gate_area_cin"
.endc

.end
