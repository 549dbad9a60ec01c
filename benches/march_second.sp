march, second part: from reset with the first part's words, read and invert words 8 to 15, then read every word
.include ../spice/dr_macro.sp
.include ../spice/dr_ctrl_io.sp
.include fixture.inc
.include state_march_second.inc
.include stimulus/march_second.inc

* supplies: the macro's pins apart from the chip logic's
VDD vdd 0 {vdd}
VCHIP vdd_chip 0 {vdd}
VMAX vmax 0 {vmax}
VRET vret 0 {vret}

.control
save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
let tstop = stop_ns*1e-9
tran 0.1n $&tstop 0 1n uic
linearize v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
wrdata march.dat v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc
.end
