Second simulation of one daslice_afa6 table point: A to COUT and S at tt, 50 ps input slew, 5 fF load
* check_point.py adds the model section and the extracted netlist after this line
.temp 25
.option method=gear reltol=1e-4

Vvdd vdd 0 1.8
Vvss vss 0 0

* SIDE STATES
* (B, CIN) in Gray order 00, 01, 11, 10 from 1, 9, 17 and 25 ns
Vb b 0 PWL(0 0 17n 0 17.05n 1.8)
Vcin cin 0 PWL(0 0 9n 0 9.05n 1.8 25n 1.8 25.05n 0)

* PIN
* A rises 2 ns and falls 5 ns into every side state, a straight ramp of 83.333 ps (50 ps from 20% to 80%)
Va a 0 PWL(0 0
+ 3n 0 3.083333n 1.8 6n 1.8 6.083333n 0
+ 11n 0 11.083333n 1.8 14n 1.8 14.083333n 0
+ 19n 0 19.083333n 1.8 22n 1.8 22.083333n 0
+ 27n 0 27.083333n 1.8 30n 1.8 30.083333n 0)

Xdut a b cin cout s vdd vss daslice_afa6
Ccout cout 0 5f
Cs s 0 5f

.tran 1p 33n 0 2p

* DELAY AND SLEW
* 50% of 1.8 V is 0.9 V, 20% and 80% are 0.36 V and 1.44 V; each window opens 0.5 ns before A moves
* COUT = A (B + CIN) follows A in side states 01, 11 and 10
.meas tran cout_rise_delay_01 TRIG v(a) VAL=0.9 RISE=1 TD=10.5n TARG v(cout) VAL=0.9 RISE=1 TD=10.5n
.meas tran cout_rise_slew_01 TRIG v(cout) VAL=0.36 RISE=1 TD=10.5n TARG v(cout) VAL=1.44 RISE=1 TD=10.5n
.meas tran cout_fall_delay_01 TRIG v(a) VAL=0.9 FALL=1 TD=13.5n TARG v(cout) VAL=0.9 FALL=1 TD=13.5n
.meas tran cout_fall_slew_01 TRIG v(cout) VAL=1.44 FALL=1 TD=13.5n TARG v(cout) VAL=0.36 FALL=1 TD=13.5n

.meas tran cout_rise_delay_11 TRIG v(a) VAL=0.9 RISE=1 TD=18.5n TARG v(cout) VAL=0.9 RISE=1 TD=18.5n
.meas tran cout_rise_slew_11 TRIG v(cout) VAL=0.36 RISE=1 TD=18.5n TARG v(cout) VAL=1.44 RISE=1 TD=18.5n
.meas tran cout_fall_delay_11 TRIG v(a) VAL=0.9 FALL=1 TD=21.5n TARG v(cout) VAL=0.9 FALL=1 TD=21.5n
.meas tran cout_fall_slew_11 TRIG v(cout) VAL=1.44 FALL=1 TD=21.5n TARG v(cout) VAL=0.36 FALL=1 TD=21.5n

.meas tran cout_rise_delay_10 TRIG v(a) VAL=0.9 RISE=1 TD=26.5n TARG v(cout) VAL=0.9 RISE=1 TD=26.5n
.meas tran cout_rise_slew_10 TRIG v(cout) VAL=0.36 RISE=1 TD=26.5n TARG v(cout) VAL=1.44 RISE=1 TD=26.5n
.meas tran cout_fall_delay_10 TRIG v(a) VAL=0.9 FALL=1 TD=29.5n TARG v(cout) VAL=0.9 FALL=1 TD=29.5n
.meas tran cout_fall_slew_10 TRIG v(cout) VAL=1.44 FALL=1 TD=29.5n TARG v(cout) VAL=0.36 FALL=1 TD=29.5n

* S = (A xor B) + CIN follows A in side state 00 and against it in 10
.meas tran s_rise_delay_00 TRIG v(a) VAL=0.9 RISE=1 TD=2.5n TARG v(s) VAL=0.9 RISE=1 TD=2.5n
.meas tran s_rise_slew_00 TRIG v(s) VAL=0.36 RISE=1 TD=2.5n TARG v(s) VAL=1.44 RISE=1 TD=2.5n
.meas tran s_fall_delay_00 TRIG v(a) VAL=0.9 FALL=1 TD=5.5n TARG v(s) VAL=0.9 FALL=1 TD=5.5n
.meas tran s_fall_slew_00 TRIG v(s) VAL=1.44 FALL=1 TD=5.5n TARG v(s) VAL=0.36 FALL=1 TD=5.5n

.meas tran s_fall_delay_10 TRIG v(a) VAL=0.9 RISE=1 TD=26.5n TARG v(s) VAL=0.9 FALL=1 TD=26.5n
.meas tran s_fall_slew_10 TRIG v(s) VAL=1.44 FALL=1 TD=26.5n TARG v(s) VAL=0.36 FALL=1 TD=26.5n
.meas tran s_rise_delay_10 TRIG v(a) VAL=0.9 FALL=1 TD=29.5n TARG v(s) VAL=0.9 RISE=1 TD=29.5n
.meas tran s_rise_slew_10 TRIG v(s) VAL=0.36 RISE=1 TD=29.5n TARG v(s) VAL=1.44 RISE=1 TD=29.5n

.end
