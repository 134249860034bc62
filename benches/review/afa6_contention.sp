AFA6 held in each input row, intact and with its CIN pfet left out
.lib corners.lib tt
.include afa6.cdl
.include afa6_no_cin_pfet.cdl
.csparam supply={supply}

* STIMULUS
* rows A B CIN = 000 to 111, 10 ns each; the currents are read over the last 3 ns of a row
VA A 0 DC 0 PWL(0 0 40n 0 40.05n {supply} 80n {supply})
VB B 0 DC 0 PWL(0 0 20n 0 20.05n {supply} 40n {supply} 40.05n 0 60n 0 60.05n {supply} 80n {supply})
VCIN CIN 0 DC 0 PWL(0 0 10n 0 10.05n {supply} 20n {supply} 20.05n 0 30n 0 30.05n {supply} 40n {supply}
+ 40.05n 0 50n 0 50.05n {supply} 60n {supply} 60.05n 0 70n 0 70.05n {supply} 80n {supply})
VINTACT VINTACT 0 {supply}
VFAULT VFAULT 0 {supply}
XINTACT A B CIN COUT_INTACT S_INTACT VINTACT 0 daslice_afa6
XFAULT A B CIN COUT_FAULT S_FAULT VFAULT 0 daslice_afa6_no_cin_pfet
CCI COUT_INTACT 0 5f
CSI S_INTACT 0 5f
CCF COUT_FAULT 0 5f
CSF S_FAULT 0 5f

.tran 10p 81n

.control
set num_threads=1
run
foreach row 0 1 2 3 4 5 6 7
  let from = ($row*10+7)*1n
  let to = ($row*10+10)*1n
  meas tran qi integ i(vintact) from=$&from to=$&to
  meas tran qf integ i(vfault) from=$&from to=$&to
  meas tran vcf avg v(cout_fault) from=$&from to=$&to
  meas tran vci avg v(cout_intact) from=$&from to=$&to
  let idd_intact = -qi/3n
  let idd_fault = -qf/3n
  echo "row{$row}_idd_intact = $&idd_intact"
  echo "row{$row}_idd_fault = $&idd_fault"
  echo "row{$row}_cout_intact = $&vci"
  echo "row{$row}_cout_fault = $&vcf"
end

* the fight of row 101 again, as a DC operating point
let high = supply
alter va dc = $&high
alter vcin dc = $&high
op
let idd_op_fault = -i(vfault)
let idd_op_intact = -i(vintact)
echo "row5_op_idd_fault = $&idd_op_fault"
echo "row5_op_idd_intact = $&idd_op_intact"
.endc

.end
