CMA slice through the bench's 24 input changes, waveforms written for a second reading
.csparam supply={vdd}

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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p 76n
let supply_current = -i(vcma_vdd)
wrdata adder.txt v(fa_a) v(fa_b) v(fa_cin) v(cma_cout) v(cma_s) supply_current
echo "supply_v = $&supply"
.endc

.end
