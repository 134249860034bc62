Isolation cell mismatch per path, on the kit's lpflow_isobufsrc_1
.lib corners.lib tt
.include kit.spice
.csparam supply={supply}

* STIMULUS
* A toggles with SLEEP low, then SLEEP toggles with A high; 50 ps ramps, 5 fF on X
VDD VDD 0 {supply}
VA A 0 PWL(0 0 2n 0 2.05n {supply} 4n {supply} 4.05n 0 6n 0 6.05n {supply})
VSLEEP SLEEP 0 PWL(0 0 8n 0 8.05n {supply} 10n {supply} 10.05n 0)
XDUT A SLEEP 0 0 VDD VDD X sky130_fd_sc_hd__lpflow_isobufsrc_1
CX X 0 5f

.tran 2p 12n

.control
set num_threads=1
run
let vhalf = supply/2
meas tran a_rise_at when v(x)=vhalf rise=1 td=2n
meas tran a_fall_at when v(x)=vhalf fall=1 td=4n
meas tran sleep_fall_at when v(x)=vhalf fall=1 td=8n
meas tran sleep_rise_at when v(x)=vhalf rise=1 td=10n
let x_a_rise = a_rise_at-2.025n
let x_a_fall = a_fall_at-4.025n
let x_sleep_fall = sleep_fall_at-8.025n
let x_sleep_rise = sleep_rise_at-10.025n
echo "x_a_rise = $&x_a_rise"
echo "x_a_fall = $&x_a_fall"
echo "x_sleep_rise = $&x_sleep_rise"
echo "x_sleep_fall = $&x_sleep_fall"
.endc

.end
