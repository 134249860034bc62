Level shifter and isolation cell delays by trig and targ, edges in the bench's reverse order
.csparam supply={vdd}
.csparam low={vddl}

* LEVEL SHIFTERS
* A starts high, falls at 1 ns and rises at 6 ns
Vls_a ls_a 0 PWL(0 {vddl} 1n {vddl} 1.05n 0 6n 0 6.05n {vddl})

Vls_vdd ls_vdd 0 {vdd}
Vls_vddl ls_vddl 0 {vddl}
Xls ls_a ls_x ls_vddl ls_vdd 0 daslice_lsbuf_lh
Cls ls_x 0 5f

Vkit_ls_vdd kit_ls_vdd 0 {vdd}
Vkit_ls_vddl kit_ls_vddl 0 {vddl}
Xkit_ls ls_a kit_ls_vddl 0 kit_ls_vdd kit_ls_vdd kit_ls_x sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1
Ckit_ls kit_ls_x 0 5f

* ISOLATION CELL
* A starts high with ISO low, falls at 1 ns and rises at 6 ns; ISO rises at 11 ns and falls at 16 ns
Viso_a iso_a 0 PWL(0 {vdd} 1n {vdd} 1.05n 0 6n 0 6.05n {vdd})
Viso_en iso_en 0 PWL(0 0 11n 0 11.05n {vdd} 16n {vdd} 16.05n 0)

Viso_vdd iso_vdd 0 {vdd}
Xiso iso_a iso_en iso_x iso_vdd 0 daslice_iso0
Ciso iso_x 0 5f

.control
set num_threads=1
tran 1p 21n

let half = supply/2
let low_half = low/2
foreach cell ls kit_ls
  meas tran x_fall trig v(ls_a) val=$&low_half fall=1 targ v({$cell}_x) val=$&half fall=1
  meas tran x_rise trig v(ls_a) val=$&low_half rise=1 targ v({$cell}_x) val=$&half rise=1
  let value = x_rise*1e12
  echo "{$cell}_rise_ps = $&value"
  let value = x_fall*1e12
  echo "{$cell}_fall_ps = $&value"
end

meas tran x_fall trig v(iso_a) val=$&half fall=1 targ v(iso_x) val=$&half fall=1
meas tran x_rise trig v(iso_a) val=$&half rise=1 targ v(iso_x) val=$&half rise=1
let value = x_rise*1e12
echo "iso_a_rise_ps = $&value"
let value = x_fall*1e12
echo "iso_a_fall_ps = $&value"
meas tran x_fall trig v(iso_en) val=$&half rise=1 targ v(iso_x) val=$&half fall=2
meas tran x_rise trig v(iso_en) val=$&half fall=1 targ v(iso_x) val=$&half rise=2
let value = x_rise*1e12
echo "iso_en_rise_ps = $&value"
let value = x_fall*1e12
echo "iso_en_fall_ps = $&value"
.endc

.end
