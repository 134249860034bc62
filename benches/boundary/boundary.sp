Boundary cells and the CMA slice beside their sky130_fd_sc_hd counterparts

.param lower=0.9
.csparam supply={vdd}
.csparam low={vddl}
.csparam lower={lower}

* LEVEL SHIFTERS, SWITCHING AT VDDL
* A rises at 2 ns and falls at 22 ns; each state is held 20 ns for its static current
* a 0 V source in series with each load carries its charge alone
Vls_a ls_a 0 PWL(0 0 2n 0 2.05n {vddl} 22n {vddl} 22.05n 0)

Vls_vdd ls_vdd 0 {vdd}
Vls_vddl ls_vddl 0 {vddl}
Xls ls_a ls_x ls_vddl ls_vdd 0 daslice_lsbuf_lh
Vls_load ls_x ls_load 0
Cls ls_load 0 5f

Vkit_ls_vdd kit_ls_vdd 0 {vdd}
Vkit_ls_vddl kit_ls_vddl 0 {vddl}
Xkit_ls ls_a kit_ls_vddl 0 kit_ls_vdd kit_ls_vdd kit_ls_x sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1
Vkit_ls_load kit_ls_x kit_ls_load 0
Ckit_ls kit_ls_load 0 5f

* LEVEL SHIFTERS, SWITCHING AT 0.90 V
* windows of 25 ns, because the kit's cell takes about 15 ns to fall here at tt
Vls090_a ls090_a 0 PWL(0 0 2n 0 2.05n {lower} 27n {lower} 27.05n 0)

Vls090_vdd ls090_vdd 0 {vdd}
Vls090_vddl ls090_vddl 0 {lower}
Xls090 ls090_a ls090_x ls090_vddl ls090_vdd 0 daslice_lsbuf_lh
Cls090 ls090_x 0 5f

Vkit_ls090_vdd kit_ls090_vdd 0 {vdd}
Vkit_ls090_vddl kit_ls090_vddl 0 {lower}
Xkit_ls090 ls090_a kit_ls090_vddl 0 kit_ls090_vdd kit_ls090_vdd kit_ls090_x
+ sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1
Ckit_ls090 kit_ls090_x 0 5f

* LEVEL SHIFTERS, VDDL FALLING
* VDDL falls at 1 us. In a column A comes from a gate on VDDL, so the instance that holds
* A high has its A fall with VDDL; the other holds A low.
Voff_a off_a 0 PWL(0 {vddl} 1u {vddl} 1.001u 0)

Vls_offh_vdd ls_offh_vdd 0 {vdd}
Vls_offh_vddl ls_offh_vddl 0 PWL(0 {vddl} 1u {vddl} 1.001u 0)
Xls_offh off_a ls_offh_x ls_offh_vddl ls_offh_vdd 0 daslice_lsbuf_lh
Cls_offh ls_offh_x 0 5f

Vls_offl_vdd ls_offl_vdd 0 {vdd}
Vls_offl_vddl ls_offl_vddl 0 PWL(0 {vddl} 1u {vddl} 1.001u 0)
Xls_offl 0 ls_offl_x ls_offl_vddl ls_offl_vdd 0 daslice_lsbuf_lh
Cls_offl ls_offl_x 0 5f

Vkit_ls_offh_vdd kit_ls_offh_vdd 0 {vdd}
Vkit_ls_offh_vddl kit_ls_offh_vddl 0 PWL(0 {vddl} 1u {vddl} 1.001u 0)
Xkit_ls_offh off_a kit_ls_offh_vddl 0 kit_ls_offh_vdd kit_ls_offh_vdd kit_ls_offh_x
+ sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1
Ckit_ls_offh kit_ls_offh_x 0 5f

Vkit_ls_offl_vdd kit_ls_offl_vdd 0 {vdd}
Vkit_ls_offl_vddl kit_ls_offl_vddl 0 PWL(0 {vddl} 1u {vddl} 1.001u 0)
Xkit_ls_offl 0 kit_ls_offl_vddl 0 kit_ls_offl_vdd kit_ls_offl_vdd kit_ls_offl_x
+ sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1
Ckit_ls_offl kit_ls_offl_x 0 5f

* ISOLATION CELLS
* A rises at 2 ns and falls at 12 ns with the enable low; A rises again at 22 ns, then the
* enable (ISO, or the kit's SLEEP) rises at 32 ns and falls at 42 ns
Viso_a iso_a 0 PWL(0 0 2n 0 2.05n {vdd} 12n {vdd} 12.05n 0 22n 0 22.05n {vdd})
Viso_en iso_en 0 PWL(0 0 32n 0 32.05n {vdd} 42n {vdd} 42.05n 0)

Viso_vdd iso_vdd 0 {vdd}
Xiso iso_a iso_en iso_x iso_vdd 0 daslice_iso0
Ciso iso_x 0 5f

Vkit_inputiso_vdd kit_inputiso_vdd 0 {vdd}
Xkit_inputiso iso_a iso_en 0 0 kit_inputiso_vdd kit_inputiso_vdd kit_inputiso_x
+ sky130_fd_sc_hd__lpflow_inputiso0p_1
Ckit_inputiso kit_inputiso_x 0 5f

Vkit_isobufsrc_vdd kit_isobufsrc_vdd 0 {vdd}
Xkit_isobufsrc iso_a iso_en 0 0 kit_isobufsrc_vdd kit_isobufsrc_vdd kit_isobufsrc_x
+ sky130_fd_sc_hd__lpflow_isobufsrc_1
Ckit_isobufsrc kit_isobufsrc_x 0 5f

* MIRROR ADDER AND FULL ADDER
* 24 input changes, 3 ns apart from 2 ns on, walk every directed edge of the (A, B, CIN) cube
* once: each input rises and falls under each of the four states of the other two.
Vfa_a fa_a 0 PWL(0 0 2n 0 2.05n {vdd} 5n {vdd} 5.05n 0 11n 0 11.05n {vdd} 14n {vdd} 14.05n 0
+ 23n 0 23.05n {vdd} 26n {vdd} 26.05n 0 32n 0 32.05n {vdd} 59n {vdd} 59.05n 0)
Vfa_b fa_b 0 PWL(0 0 8n 0 8.05n {vdd} 17n {vdd} 17.05n 0 29n 0 29.05n {vdd} 35n {vdd} 35.05n 0
+ 38n 0 38.05n {vdd} 44n {vdd} 44.05n 0 53n 0 53.05n {vdd} 68n {vdd} 68.05n 0)
Vfa_cin fa_cin 0 PWL(0 0 20n 0 20.05n {vdd} 41n {vdd} 41.05n 0 47n 0 47.05n {vdd} 50n {vdd}
+ 50.05n 0 56n 0 56.05n {vdd} 62n {vdd} 62.05n 0 65n 0 65.05n {vdd} 71n {vdd} 71.05n 0)

Vcma_vdd cma_vdd 0 {vdd}
Xcma fa_a fa_b fa_cin cma_cout cma_s cma_vdd 0 daslice_cma
Ccma_cout cma_cout 0 5f
Ccma_s cma_s 0 5f

Vkit_fa_vdd kit_fa_vdd 0 {vdd}
Xkit_fa fa_a fa_b fa_cin 0 0 kit_fa_vdd kit_fa_vdd kit_fa_cout kit_fa_s sky130_fd_sc_hd__fa_1
Ckit_fa_cout kit_fa_cout 0 5f
Ckit_fa_s kit_fa_s 0 5f

.control
set num_threads=1

let vhalf = supply/2
let ramp = 50p
* a missing edge gives this mismatch, which fails any bound on it
let broken = 1

* SWITCHING
tran 5p 76n

* level shifters: delay, energy, static current and swing
foreach cell ls kit_ls
  let trise = 20n
  let tfall = 20n
  meas tran x_low_before find v({$cell}_x) at=2n
  meas tran x_high find v({$cell}_x) at=22n
  meas tran x_low_after find v({$cell}_x) at=42n
  if x_low_before < vhalf & x_high > vhalf
    meas tran x_up when v({$cell}_x)=vhalf cross=last from=2n to=22n
    let trise = x_up-2n-ramp/2
  end
  if x_high > vhalf & x_low_after < vhalf
    meas tran x_down when v({$cell}_x)=vhalf cross=last from=22n to=42n
    let tfall = x_down-22n-ramp/2
  end
  let mismatch = abs(trise-tfall)/max(trise, tfall)
  if trise >= 20n | tfall >= 20n
    let mismatch = broken
  end

  let power = -i(v{$cell}_vdd)*supply-i(v{$cell}_vddl)*low
  meas tran e_up integ power from=2n to=12n
  meas tran e_down integ power from=22n to=32n
  let energy = e_up+e_down

  * energy by supply and the load's part
  * The load takes its charge from VDD while X rises and returns it to ground while X falls, so its
  * part is that charge times VDD. VDDL feeds the input inverters alone, so what VDD gives beyond the
  * load is taken by the latch and the output stage.
  let power_vdd = -i(v{$cell}_vdd)*supply
  let power_vddl = -i(v{$cell}_vddl)*low
  meas tran e_vdd_up integ power_vdd from=2n to=12n
  meas tran e_vdd_down integ power_vdd from=22n to=32n
  meas tran e_vddl_up integ power_vddl from=2n to=12n
  meas tran e_vddl_down integ power_vddl from=22n to=32n
  meas tran q_load integ i(v{$cell}_load) from=2n to=12n
  let energy_vdd = e_vdd_up+e_vdd_down
  let energy_vddl = e_vddl_up+e_vddl_down
  let energy_load = q_load*supply
  let energy_latch = energy_vdd-energy_load

  meas tran i_vdd_high avg i(v{$cell}_vdd) from=20n to=22n
  meas tran i_vddl_high avg i(v{$cell}_vddl) from=20n to=22n
  meas tran i_vdd_low avg i(v{$cell}_vdd) from=40n to=42n
  meas tran i_vddl_low avg i(v{$cell}_vddl) from=40n to=42n
  let static = max(max(abs(i_vdd_high), abs(i_vddl_high)), max(abs(i_vdd_low), abs(i_vddl_low)))
  meas tran x_settled_high avg v({$cell}_x) from=20n to=22n
  meas tran x_settled_low avg v({$cell}_x) from=40n to=42n
  let swing_loss = max(abs(supply-x_settled_high), abs(x_settled_low))

  let value = trise*1e12
  echo "{$cell}_rise_ps = $&value"
  let value = tfall*1e12
  echo "{$cell}_fall_ps = $&value"
  echo "{$cell}_rise_fall_mismatch = $&mismatch"
  let value = energy*1e15
  echo "{$cell}_energy_fj = $&value"
  let value = energy_vdd*1e15
  echo "{$cell}_energy_vdd_fj = $&value"
  let value = energy_vddl*1e15
  echo "{$cell}_energy_vddl_fj = $&value"
  let value = energy_load*1e15
  echo "{$cell}_energy_load_fj = $&value"
  let value = energy_latch*1e15
  echo "{$cell}_energy_latch_fj = $&value"
  let value = static*1e9
  echo "{$cell}_static_na = $&value"
  echo "{$cell}_swing_loss_v = $&swing_loss"
end

* isolation cells: A to X with the enable low, enable to X with A high
compose x_rises_at values 2n 42n
compose x_falls_at values 12n 32n
foreach cell iso kit_inputiso kit_isobufsrc
  let worst = 0
  let path_index = 0
  foreach path a en
    let t_up = x_rises_at[path_index]
    let t_up_end = t_up+10n
    let t_down = x_falls_at[path_index]
    let t_down_end = t_down+10n
    let trise = 10n
    let tfall = 10n
    meas tran x_before_up find v({$cell}_x) at=$&t_up
    meas tran x_after_up find v({$cell}_x) at=$&t_up_end
    meas tran x_before_down find v({$cell}_x) at=$&t_down
    meas tran x_after_down find v({$cell}_x) at=$&t_down_end
    if x_before_up < vhalf & x_after_up > vhalf
      meas tran x_up when v({$cell}_x)=vhalf cross=last from=$&t_up to=$&t_up_end
      let trise = x_up-t_up-ramp/2
    end
    if x_before_down > vhalf & x_after_down < vhalf
      meas tran x_down when v({$cell}_x)=vhalf cross=last from=$&t_down to=$&t_down_end
      let tfall = x_down-t_down-ramp/2
    end
    let mismatch = abs(trise-tfall)/max(trise, tfall)
    if trise >= 10n | tfall >= 10n
      let mismatch = broken
    end
    let worst = max(worst, mismatch)
    let path_index = path_index+1

    let value = trise*1e12
    echo "{$cell}_{$path}_rise_ps = $&value"
    let value = tfall*1e12
    echo "{$cell}_{$path}_fall_ps = $&value"
    echo "{$cell}_{$path}_mismatch = $&mismatch"
  end
  echo "{$cell}_rise_fall_mismatch = $&worst"
end

* adders: slowest delay and slew of each output over the changes that toggle it, and energy
* per input change from VDD
compose toggles_expected values 12 24
foreach cell cma kit_fa
  let output = 0
  foreach out cout s
    let rise = 0
    let fall = 0
    let slew_rise = 0
    let slew_fall = 0
    let toggles = 0
    let change = 0
    while change < 24
      let t_in = 2n+3n*change
      let t_next = t_in+3n
      meas tran before find v({$cell}_{$out}) at=$&t_in
      meas tran after find v({$cell}_{$out}) at=$&t_next
      if (before < 0.1*supply & after > 0.9*supply) | (before > 0.9*supply & after < 0.1*supply)
        let toggles = toggles+1
        meas tran t_mid when v({$cell}_{$out})=vhalf cross=last from=$&t_in to=$&t_next
        meas tran t_20 when v({$cell}_{$out})=0.2*supply cross=last from=$&t_in to=$&t_next
        meas tran t_80 when v({$cell}_{$out})=0.8*supply cross=last from=$&t_in to=$&t_next
        let delay = t_mid-t_in-ramp/2
        if after > vhalf
          let rise = max(rise, delay)
          let slew_rise = max(slew_rise, t_80-t_20)
        else
          let fall = max(fall, delay)
          let slew_fall = max(slew_fall, t_20-t_80)
        end
      end
      let change = change+1
    end
    if toggles = toggles_expected[output] & rise > 0 & fall > 0
      let mismatch = abs(rise-fall)/max(rise, fall)
    else
      let mismatch = broken
    end
    let output = output+1

    let value = rise*1e12
    echo "{$cell}_{$out}_rise_ps = $&value"
    let value = fall*1e12
    echo "{$cell}_{$out}_fall_ps = $&value"
    let value = slew_rise*1e12
    echo "{$cell}_{$out}_slew_rise_ps = $&value"
    let value = slew_fall*1e12
    echo "{$cell}_{$out}_slew_fall_ps = $&value"
    echo "{$cell}_{$out}_mismatch = $&mismatch"
  end
  let power = -i(v{$cell}_vdd)*supply
  meas tran e_changes integ power from=2n to=74n
  let value = e_changes/24*1e15
  echo "{$cell}_energy_fj = $&value"
end

* level shifters at 0.90 V
* a crossing that never comes gives the window's length and switched = 0
foreach cell ls kit_ls
  let trise = 25n
  let tfall = 25n
  meas tran x_low_before find v({$cell}090_x) at=2n
  meas tran x_high find v({$cell}090_x) at=27n
  meas tran x_low_after find v({$cell}090_x) at=52n
  if x_low_before < vhalf & x_high > vhalf
    meas tran x_up when v({$cell}090_x)=vhalf cross=last from=2n to=27n
    let trise = x_up-2n-ramp/2
  end
  if x_high > vhalf & x_low_after < vhalf
    meas tran x_down when v({$cell}090_x)=vhalf cross=last from=27n to=52n
    let tfall = x_down-27n-ramp/2
  end
  let switched = 0
  if trise < 25n & tfall < 25n
    let switched = 1
  end

  let value = trise*1e12
  echo "{$cell}_vddl090_rise_ps = $&value"
  let value = tfall*1e12
  echo "{$cell}_vddl090_fall_ps = $&value"
  echo "{$cell}_vddl090_switched = $&switched"
end

* VDDL FALLING
* Gear integration for this run: trapezoidal steps of 20 ns ring by a few nA in the supply
* current, a hundred times the leakage that this run measures.
option method=gear
tran 20n 101.1u
* The current counts only while X holds its level. A latch that lets go prints no current, so
* the row fails as missing rather than passing on a cell that lost its state.
foreach cell ls kit_ls
  let i_high = abs(i(v{$cell}_offh_vdd))
  let i_low = abs(i(v{$cell}_offl_vdd))
  meas tran peak_high max i_high from=2.001u to=101.001u
  meas tran peak_low max i_low from=2.001u to=101.001u
  meas tran x_high_lowest min v({$cell}_offh_x) from=1u to=101.001u
  meas tran x_low_highest max v({$cell}_offl_x) from=1u to=101.001u
  let held = 0
  if x_high_lowest > supply-0.05 & x_low_highest < 0.05
    let held = 1
  end
  echo "{$cell}_off_held = $&held"
  if held = 1
    let value = max(peak_high, peak_low)*1e9
    echo "{$cell}_off_peak_na = $&value"
  end
end
.endc

.end
