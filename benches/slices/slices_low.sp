Approximate slices on VDDL, slowest rise and fall of every output over every single-input change

.csparam supply={vdd}

* INPUTS
* A and B come from the full-swing part of a column, CIN from the slice below on VDDL
* 24 changes, 3 ns apart from 2 ns on, walk every directed edge of the (A, B, CIN) cube once:
* each input rises and falls under each of the four states of the other two
Va a 0 PWL(0 0 2n 0 2.05n {vddh} 5n {vddh} 5.05n 0 11n 0 11.05n {vddh} 14n {vddh} 14.05n 0
+ 23n 0 23.05n {vddh} 26n {vddh} 26.05n 0 32n 0 32.05n {vddh} 59n {vddh} 59.05n 0)
Vb b 0 PWL(0 0 8n 0 8.05n {vddh} 17n {vddh} 17.05n 0 29n 0 29.05n {vddh} 35n {vddh} 35.05n 0
+ 38n 0 38.05n {vddh} 44n {vddh} 44.05n 0 53n 0 53.05n {vddh} 68n {vddh} 68.05n 0)
Vcin cin 0 PWL(0 0 20n 0 20.05n {vdd} 41n {vdd} 41.05n 0 47n 0 47.05n {vdd} 50n {vdd}
+ 50.05n 0 56n 0 56.05n {vdd} 62n {vdd} 62.05n 0 65n 0 65.05n {vdd} 71n {vdd} 71.05n 0)

* SLICES
Vdd vdd 0 {vdd}
Xafa4 a b cin afa4_cout afa4_s vdd 0 daslice_afa4
Xafa5 a b afa5_cout afa5_s vdd 0 daslice_afa5
Xafa6 a b cin afa6_cout afa6_s vdd 0 daslice_afa6
Xama1 a b cin ama1_cout ama1_s vdd 0 daslice_ama1
Xloa a b loa_cout loa_s vdd 0 daslice_loa

* LOADS
Cafa4_cout afa4_cout 0 5f
Cafa4_s afa4_s 0 5f
Cafa5_cout afa5_cout 0 5f
Cafa5_s afa5_s 0 5f
Cafa6_cout afa6_cout 0 5f
Cafa6_s afa6_s 0 5f
Cama1_cout ama1_cout 0 5f
Cama1_s ama1_s 0 5f
Cloa_cout loa_cout 0 5f
Cloa_s loa_s 0 5f

.control
set num_threads=1

let vhalf = supply/2
let ramp = 50p
let period = 3n

* INPUT ROW AFTER EACH CHANGE
* 4 A + 2 B + CIN, starting from row 0
compose row_after values 4 0 2 6 2 0 1 5 1 3 7 5 7 6 4 5 4 6 7 3 2 3 1 0

* TABLE 1, ROWS 000 TO 111
compose afa4_cout_truth values 0 0 0 0 0 0 1 1
compose afa4_s_truth values 0 1 1 1 1 1 0 1
compose afa5_cout_truth values 0 0 0 0 0 0 1 1
compose afa5_s_truth values 1 1 1 1 1 1 0 0
compose afa6_cout_truth values 0 0 0 0 0 1 1 1
compose afa6_s_truth values 0 1 1 1 1 1 0 1
compose ama1_cout_truth values 0 0 1 1 0 1 1 1
compose ama1_s_truth values 0 1 0 0 0 0 0 1
compose loa_cout_truth values 0 0 0 0 0 0 1 1
compose loa_s_truth values 0 0 1 1 1 1 1 1

tran 5p 76n

* SLOWEST RISE AND FALL
* Only the changes that the truth table says toggle an output are measured, each in its own
* direction. A toggle that does not come fails its measure, which voids the run instead of
* leaving a delay out. Every input is at half its swing at t_in + ramp/2, whether it swings
* to vddh or to vdd.
foreach cell afa4 afa5 afa6 ama1 loa
  foreach out cout s
    let truth = {$cell}_{$out}_truth
    let level = truth[0]
    let rise = 0
    let fall = 0
    let change = 0
    while change < 24
      let t_in = 2n+period*change
      let t_next = t_in+period
      let row = row_after[change]
      let next_level = truth[row]
      if next_level > level
        meas tran t_mid when v({$cell}_{$out})=vhalf rise=last from=$&t_in to=$&t_next
        let rise = max(rise, t_mid-t_in-ramp/2)
      end
      if next_level < level
        meas tran t_mid when v({$cell}_{$out})=vhalf fall=last from=$&t_in to=$&t_next
        let fall = max(fall, t_mid-t_in-ramp/2)
      end
      let level = next_level
      let change = change+1
    end
    let mismatch = abs(rise-fall)/max(rise, fall)

    let value = rise*1e12
    echo "{$cell}_{$out}_rise_ps = $&value"
    let value = fall*1e12
    echo "{$cell}_{$out}_fall_ps = $&value"
    echo "{$cell}_{$out}_mismatch = $&mismatch"
    echo "rise_fall_mismatch = $&mismatch"
  end
end
.endc

.end
