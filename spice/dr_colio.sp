* dr_colio: precharge, data flip-flop and write driver
.include dr_logic.sp

.subckt dr_colio BL BLB D GCLK PCH_B WEN RET VDD VSS
* precharge: about 20 fF back to VDD in well under a low phase
XMPCHL BL PCH_B VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMPCHR BLB PCH_B VDD VDD sg13_lv_pmos w=0.4u l=0.13u
* equalize
XMEQ BL PCH_B BLB VDD sg13_lv_pmos w=0.3u l=0.13u

* data flip-flop
XDATA D GCLK DQ DQB VDD VSS dr_dff

* write driver: a stack of 1.0u pairs beats the 0.3u access device at VMAX
XMDL BL DQB NL VSS sg13_lv_nmos w=1.0u l=0.13u
XMEL NL WEN VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XMDR BLB DQ NR VSS sg13_lv_nmos w=1.0u l=0.13u
XMER NR WEN VSS VSS sg13_lv_nmos w=1.0u l=0.13u

* retention: bitlines held at VSS
* Floating bitlines drift for microseconds at ff_hot towards much the same
* level, so they are tied low and the array settles at once.
XMRETL BL RET VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMRETR BLB RET VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends dr_colio
