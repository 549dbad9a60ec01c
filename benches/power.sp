power: active power at 50 MHz, alternating read and write
.include ../spice/dr_macro.sp
.include ../spice/dr_ctrl_io.sp
.include fixture.inc
.include state.inc
.include stimulus/power.inc

* supplies: the macro's pins apart from the chip logic's
VDD vdd 0 {vdd}
VCHIP vdd_chip 0 {vdd}
VMAX vmax 0 {vmax}
VRET vret 0 {vret}

.control
save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) vdd#branch vmax#branch vret#branch v(vdd) v(vmax) v(vret)
let tstop = stop_ns*1e-9
tran 0.1n $&tstop 0 1n uic

* charge from each macro pin over the alternating reads and writes
let from = window_from_ns*1e-9
let to = window_to_ns*1e-9
meas tran vdd_charge integ i(VDD) from=$&from to=$&to
meas tran vmax_charge integ i(VMAX) from=$&from to=$&to
meas tran vret_charge integ i(VRET) from=$&from to=$&to
meas tran vdd_level avg v(vdd) from=$&from to=$&to
meas tran vmax_level avg v(vmax) from=$&from to=$&to
meas tran vret_level avg v(vret) from=$&from to=$&to
print from to vdd_charge vmax_charge vret_charge vdd_level vmax_level vret_level > power.txt
linearize v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
wrdata power.dat v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc
.end
