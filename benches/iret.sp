iret: retention current with the clock running, then every word read back
.include ../spice/dr_macro.sp
.include ../spice/dr_ctrl_io.sp
.include fixture.inc
.include state.inc
.include stimulus/iret.inc

* supplies: the macro's pins apart from the chip logic's
VDD vdd 0 {vdd}
VCHIP vdd_chip 0 {vdd}
VMAX vmax 0 {vmax}
VRET vret 0 {vret}

.control
save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) vdd#branch vmax#branch vret#branch v(vdd) v(vmax) v(vret) v(xmacro.xcol0.vcs) v(xmacro.xcol0.bl) v(xmacro.xcol0.blb)
let tstop = stop_ns*1e-9
tran 0.1n $&tstop 0 1n uic

* pin currents in the settled end of retention
let from = window_from_ns*1e-9
let to = window_to_ns*1e-9
meas tran vdd_current avg i(VDD) from=$&from to=$&to
meas tran vmax_current avg i(VMAX) from=$&from to=$&to
meas tran vret_current avg i(VRET) from=$&from to=$&to

* drift of the cell supply and bitlines across that window
meas tran vcs_from find v(xmacro.xcol0.vcs) at=$&from
meas tran vcs_to find v(xmacro.xcol0.vcs) at=$&to
meas tran bl_from find v(xmacro.xcol0.bl) at=$&from
meas tran bl_to find v(xmacro.xcol0.bl) at=$&to
meas tran blb_from find v(xmacro.xcol0.blb) at=$&from
meas tran blb_to find v(xmacro.xcol0.blb) at=$&to
print from to vdd_current vmax_current vret_current vcs_from vcs_to bl_from bl_to blb_from blb_to > iret.txt
linearize v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
wrdata iret.dat v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc
.end
