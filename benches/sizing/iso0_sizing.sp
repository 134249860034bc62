daslice_iso0 rise and fall balance
.lib corners.lib tt

* SIZES
.param wmn1=0.42 wmn2=0.42 wmn3=0.42 wmn4=0.42
.param wmp1=0.65 wmp2=1.56 wmp3=0.94 wmp4=0.94
.param diff=0.29

.csparam supply={supply}
.csparam vin={vin}
.csparam gate_area_a={0.15*(wmn1+wmp1)}
.csparam gate_area_iso={0.15*(wmn2+wmp2)}

* CELL
.subckt daslice_iso0 A ISO X VDD VSS
* inverter
XMN1 AN A VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w={wmn1}
+ ad={wmn1*diff} as={wmn1*diff} pd={2*(wmn1+diff)} ps={2*(wmn1+diff)}
XMP1 AN A VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w={wmp1}
+ ad={wmp1*diff} as={wmp1*diff} pd={2*(wmp1+diff)} ps={2*(wmp1+diff)}

* nor
XMN2 X ISO VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w={wmn2}
+ ad={wmn2*diff} as={wmn2*diff} pd={2*(wmn2+diff)} ps={2*(wmn2+diff)}
XMN3 X AN VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w={wmn3}
+ ad={wmn3*diff} as={wmn3*diff} pd={2*(wmn3+diff)} ps={2*(wmn3+diff)}
XMP2 p1 ISO VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w={wmp2}
+ ad={wmp2*diff} as={wmp2*diff} pd={2*(wmp2+diff)} ps={2*(wmp2+diff)}
XMN4 X AN VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w={wmn4}
+ ad={wmn4*diff} as={wmn4*diff} pd={2*(wmn4+diff)} ps={2*(wmn4+diff)}
XMP3 X AN p1 VDD sky130_fd_pr__pfet_01v8 l=0.15 w={wmp3}
+ ad={wmp3*diff} as={wmp3*diff} pd={2*(wmp3+diff)} ps={2*(wmp3+diff)}
XMP4 X AN p1 VDD sky130_fd_pr__pfet_01v8 l=0.15 w={wmp4}
+ ad={wmp4*diff} as={wmp4*diff} pd={2*(wmp4+diff)} ps={2*(wmp4+diff)}
.ends

* STIMULUS
* One window of 6 ns per input change. The named input rises 2 ns into the window and falls
* 2 ns later, while the other input holds the value listed.
* A    toggles with ISO = 0 1
* ISO  toggles with A = 0 1
VDD VDD 0 {supply}
VSS VSS 0 0
VA A 0 PWL(0 0 2n 0 2.05n {vin} 4n {vin} 4.05n 0 8n 0 8.05n {vin}
+ 10n {vin} 10.05n 0 18n 0 18.05n {vin})
VISO ISO 0 PWL(0 0 6n 0 6.05n {vin} 12n {vin} 12.05n 0 14n 0 14.05n {vin}
+ 16n {vin} 16.05n 0 20n 0 20.05n {vin} 22n {vin} 22.05n 0)

* LOAD
XDUT A ISO X VDD VSS daslice_iso0
CX X 0 5f

.tran 5p 24n

.control
set num_threads=1
run

let vhalf = supply/2
let period = 2n
let ramp = 50p
let window = 0

foreach pin a iso
  let charge = 0
  foreach side 0 1
    let tup = (3*window+1)*period
    let tdown = tup+period
    let tend = tdown+period
    meas tran qup integ i(v$pin) from=$&tup to=$&tdown
    let charge = charge-qup

    meas tran vbefore find v(x) at=$&tup
    meas tran vafter find v(x) at=$&tdown
    if (vbefore-vhalf)*(vafter-vhalf) < 0
      meas tran tfirst when v(x)=$&vhalf cross=1 td=$&tup
      meas tran tsecond when v(x)=$&vhalf cross=1 td=$&tdown
      let dfirst = tfirst-tup-ramp/2
      let dsecond = tsecond-tdown-ramp/2
      if vafter > vhalf
        let trise = dfirst
        let tfall = dsecond
      else
        let trise = dsecond
        let tfall = dfirst
      end
      echo "x_{$pin}_{$side}_rise = $&trise"
      echo "x_{$pin}_{$side}_fall = $&tfall"

      * supply energy over the rise and the fall of X, the load's charge included
      meas tran qsupply integ i(vdd) from=$&tup to=$&tend
      let energy = -qsupply*supply
      echo "energy_{$pin} = $&energy"
    end

    let window = window+1
  end
  let cin = charge/(2*vin)
  echo "cin_$pin = $&cin"
end

echo "gate_area_a = $&gate_area_a"
echo "gate_area_iso = $&gate_area_iso"
.endc

.end
