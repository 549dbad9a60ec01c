* macro fixture: clock, controller, macro and loads

* clock, 50 MHz
VCLK clk_source 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
XBCLK clk clk_source vdd_chip 0 sg13g2_buf_4

* controller
XCTRL clk rst_n ce we ret_req vmaxok vmax_good ena wr ret rdy vdd_chip 0 dr_ctrl_io

* macro
XMACRO clk ena we wr ret a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ vmaxok vdd vmax vret 0 dr_macro

* next stages: a chip register input and wire on each Q
CQ0 q0 0 20f
CQ1 q1 0 20f
CQ2 q2 0 20f
CQ3 q3 0 20f
CQ4 q4 0 20f
CQ5 q5 0 20f
CQ6 q6 0 20f
CQ7 q7 0 20f
CQ8 q8 0 20f
CQ9 q9 0 20f
CQ10 q10 0 20f
CQ11 q11 0 20f
CQ12 q12 0 20f
CQ13 q13 0 20f
CQ14 q14 0 20f
CQ15 q15 0 20f
