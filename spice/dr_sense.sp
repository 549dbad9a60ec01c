* dr_sense: StrongARM sense amplifier with output latch
.include dr_logic.sp

.subckt dr_sense BL BLB SAE Q VDD VSS
* tail: enough current to resolve 0.2 V in under 0.5 ns at ss_cold
XMTAIL TAIL SAE VSS VSS sg13_lv_nmos w=1.0u l=0.13u

* input pair: 1.0/0.2 puts the pair's sigma Vt near 12 mV
XMINL XL BL TAIL VSS sg13_lv_nmos w=1.0u l=0.2u
XMINR XR BLB TAIL VSS sg13_lv_nmos w=1.0u l=0.2u

* cross-coupled latch
XMNL OUTL OUTR XL VSS sg13_lv_nmos w=0.5u l=0.13u
XMNR OUTR OUTL XR VSS sg13_lv_nmos w=0.5u l=0.13u
XMPL OUTL OUTR VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMPR OUTR OUTL VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* reset while SAE is low
XMRL OUTL SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMRR OUTR SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMRXL XL SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMRXR XR SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* output latch holds Q until the next read
XSET OUTL QN QI VDD VSS dr_nand2
XRST OUTR QI QN VDD VSS dr_nand2

* Q driver for 20 fF
XQBUF1 QI QD VDD VSS dr_inv
XQBUF2 QD Q VDD VSS dr_inv wn=0.6u wp=1.0u
.ends dr_sense
