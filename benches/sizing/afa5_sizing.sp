daslice_afa5 rise and fall balance
.lib corners.lib tt

* SIZES
.param wmn1=0.60 wmn2=0.60 wmn3=0.60 wmn4=0.60
.param wmp1=0.42 wmp2=0.42 wmp3=0.42 wmp4=0.42
.param diff=0.29

.csparam supply={supply}
.csparam vin={vin}
.csparam gate_area_a={0.15*(wmn1+wmp1)}
.csparam gate_area_b={0.15*(wmn2+wmp2)}

* CELL
.subckt daslice_afa5 A B COUT S VDD VSS
* nand
XMN1 X A n1 VSS sky130_fd_pr__nfet_01v8 l=0.15 w={wmn1}
+ ad={wmn1*diff} as={wmn1*diff} pd={2*(wmn1+diff)} ps={2*(wmn1+diff)}
XMN2 n1 B VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w={wmn2}
+ ad={wmn2*diff} as={wmn2*diff} pd={2*(wmn2+diff)} ps={2*(wmn2+diff)}
XMP1 X A VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w={wmp1}
+ ad={wmp1*diff} as={wmp1*diff} pd={2*(wmp1+diff)} ps={2*(wmp1+diff)}
XMP2 X B VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w={wmp2}
+ ad={wmp2*diff} as={wmp2*diff} pd={2*(wmp2+diff)} ps={2*(wmp2+diff)}

* carry inverter
XMN3 COUT X VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w={wmn3}
+ ad={wmn3*diff} as={wmn3*diff} pd={2*(wmn3+diff)} ps={2*(wmn3+diff)}
XMP3 COUT X VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w={wmp3}
+ ad={wmp3*diff} as={wmp3*diff} pd={2*(wmp3+diff)} ps={2*(wmp3+diff)}

* sum inverter
XMN4 S COUT VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w={wmn4}
+ ad={wmn4*diff} as={wmn4*diff} pd={2*(wmn4+diff)} ps={2*(wmn4+diff)}
XMP4 S COUT VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w={wmp4}
+ ad={wmp4*diff} as={wmp4*diff} pd={2*(wmp4+diff)} ps={2*(wmp4+diff)}
.ends

* STIMULUS
* One window of 6 ns per input change. The named input rises 2 ns into the window and falls
* 2 ns later, while the other inputs hold the values listed in port order.
* A    toggles with B = 0 1
* B    toggles with A = 0 1
VDD VDD 0 {supply}
VSS VSS 0 0
VA A 0 PWL(0 0 2n 0 2.05n {vin} 4n {vin} 4.05n 0 8n 0 8.05n {vin}
+ 10n {vin} 10.05n 0 18n 0 18.05n {vin})
VB B 0 PWL(0 0 6n 0 6.05n {vin} 12n {vin} 12.05n 0 14n 0 14.05n {vin}
+ 16n {vin} 16.05n 0 20n 0 20.05n {vin} 22n {vin} 22.05n 0)

* LOAD
XDUT A B COUT S VDD VSS daslice_afa5
CCOUT COUT 0 5f
CS S 0 5f

.tran 5p 24n

.control
set num_threads=1
run

let vhalf = supply/2
let period = 2n
let ramp = 50p
let window = 0

foreach pin a b
  let charge = 0
  foreach side 0 1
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
  let cin = charge/(2*vin)
  echo "cin_$pin = $&cin"
end

echo "gate_area_a = $&gate_area_a"
echo "gate_area_b = $&gate_area_b"
.endc

.end
