Level shifter operating points: each input state with VDDL on, each held state with VDDL at 0 V
.csparam supply={vdd}

* VDDL ON
Von_low_vdd on_low_vdd 0 {vdd}
Von_low_vddl on_low_vddl 0 {vddl}
Xon_low 0 on_low_x on_low_vddl on_low_vdd 0 daslice_lsbuf_lh
Con_low on_low_x 0 5f

Von_high_a on_high_a 0 {vddl}
Von_high_vdd on_high_vdd 0 {vdd}
Von_high_vddl on_high_vddl 0 {vddl}
Xon_high on_high_a on_high_x on_high_vddl on_high_vdd 0 daslice_lsbuf_lh
Con_high on_high_x 0 5f

* VDDL AT 0 V
* Both pull-downs are off, so the latch could settle either way: the nodesets pick the state
* that each instance held before VDDL fell.
Voff_high_vdd off_high_vdd 0 {vdd}
Voff_high_vddl off_high_vddl 0 0
Xoff_high 0 off_high_x off_high_vddl off_high_vdd 0 daslice_lsbuf_lh
Coff_high off_high_x 0 5f
.nodeset v(xoff_high.qn)=0 v(xoff_high.q)={vdd} v(off_high_x)={vdd}

Voff_low_vdd off_low_vdd 0 {vdd}
Voff_low_vddl off_low_vddl 0 0
Xoff_low 0 off_low_x off_low_vddl off_low_vdd 0 daslice_lsbuf_lh
Coff_low off_low_x 0 5f
.nodeset v(xoff_low.qn)={vdd} v(xoff_low.q)=0 v(off_low_x)=0

.control
set num_threads=1
op

foreach state on_low on_high off_high off_low
  let value = -i(v{$state}_vdd)*1e9
  echo "{$state}_vdd_na = $&value"
  let value = v({$state}_x)
  echo "{$state}_x_v = $&value"
end
foreach state on_low on_high
  let value = -i(v{$state}_vddl)*1e9
  echo "{$state}_vddl_na = $&value"
end
.endc

.end
