* dr_ctrl_io: controller RTL in Icarus with analog pins

.subckt dr_ctrl_io CLK RST_N CE WE RET_REQ VMAX_OK VMAX_GOOD ENA WR RET RDY VDD VSS

* sample the input pins
* The 0.4 to 0.5 V band stays inside the middle of the rail from VDD 0.8 V
* to 1.1 V. The controller top holds its last level while a pin is in the band.
AIN [%vd(CLK VSS) %vd(RST_N VSS) %vd(CE VSS) %vd(WE VSS) %vd(RET_REQ VSS) %vd(VMAX_OK VSS) %vd(VMAX_GOOD VSS)]
+ [clk_d rst_n_d ce_d we_d ret_req_d vmax_ok_d vmax_good_d] dr_ctrl_pin_in
.model dr_ctrl_pin_in adc_bridge in_low=0.4 in_high=0.5 rise_delay=10p fall_delay=10p

* controller RTL
* Icarus maps the vectors onto the ports of dr_ctrl_cosim in declaration
* order. d_cosim adds 1 ns to every output unless its delay is set. signoff
* writes the project root for $ROOT, and the design must be compiled first:
* iverilog -g2012 -s dr_ctrl_cosim -o build/rtl/dr_ctrl.vvp rtl/dr_ctrl_cosim.sv rtl/dr_ctrl.sv
ACTRL [clk_d rst_n_d ce_d we_d ret_req_d vmax_ok_d vmax_good_d] [ena_d wr_d ret_d rdy_d] dr_ctrl_rtl
.model dr_ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/dr_ctrl.vvp"] delay=10p

* drive the output cells at the supply level
AOUT [ena_d wr_d ret_d rdy_d] [ena_a wr_a ret_a rdy_a] dr_ctrl_pin_out
.model dr_ctrl_pin_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

* output cells
* buf_2: a real source for the selector's level shifters and the
* replica's clock gate, about 20 fF each with wire
XENA ENA ena_a VDD VSS sg13g2_buf_2
XWR WR wr_a VDD VSS sg13g2_buf_2
XRET RET ret_a VDD VSS sg13g2_buf_2
XRDY RDY rdy_a VDD VSS sg13g2_buf_2

.ends dr_ctrl_io
