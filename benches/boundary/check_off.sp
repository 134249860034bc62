Level shifter VDD current after VDDL falls, waveforms written for a second reading
.csparam supply={vdd}

* VDDL and, in the copy that held A high, A fall at 1 us, as in the boundary bench
Voff_a off_a 0 PWL(0 {vddl} 1u {vddl} 1.001u 0)

Voff_high_vdd off_high_vdd 0 {vdd}
Voff_high_vddl off_high_vddl 0 PWL(0 {vddl} 1u {vddl} 1.001u 0)
Xoff_high off_a off_high_x off_high_vddl off_high_vdd 0 daslice_lsbuf_lh
Coff_high off_high_x 0 5f

Voff_low_vdd off_low_vdd 0 {vdd}
Voff_low_vddl off_low_vddl 0 PWL(0 {vddl} 1u {vddl} 1.001u 0)
Xoff_low 0 off_low_x off_low_vddl off_low_vdd 0 daslice_lsbuf_lh
Coff_low off_low_x 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* a quarter of the bench's largest step
option method=gear
tran 5n 101.1u
let high_current = -i(voff_high_vdd)
let low_current = -i(voff_low_vdd)
wrdata off.txt v(off_high_x) v(off_low_x) high_current low_current
echo "supply_v = $&supply"
.endc

.end
