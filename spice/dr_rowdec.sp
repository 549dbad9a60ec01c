* dr_rowdec: wordline decoder with level shifters
.include dr_logic.sp

* one row: final gate, shifter to VWL and driver
.subckt dr_wlrow PL PH WLEN WL VDD VWL VNW VSS
XFINAL PL PH WLEN SELB VDD VSS dr_nand3
XSEL SELB SEL VDD VSS dr_inv

* shifter: 1.0u n against 0.15/0.2 p, so it flips at sf_cold with VWL at 1.26 V
XMNX X SEL VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XMNY Y SELB VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XMPX X Y VWL VNW sg13_lv_pmos w=0.15u l=0.2u
XMPY Y X VWL VNW sg13_lv_pmos w=0.15u l=0.2u
* shifter wiring, estimated: with device capacitance alone Newton failed at
* ss_cold as X flipped under a write wordline
CX X VSS 1f
CY Y VSS 1f

* driver: about 28 fF of wordline in 0.5 ns at ss_cold
XMPWL WL X VWL VNW sg13_lv_pmos w=1.2u l=0.13u
XMNWL WL X VSS VSS sg13_lv_nmos w=0.6u l=0.13u
.ends dr_wlrow

.subckt dr_rowdec GCLK A0 A1 A2 A3 WLEN VDD VWL VNW VSS
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL
* address flip-flops
XA0 A0 GCLK AQ0 AQB0 VDD VSS dr_dff
XA1 A1 GCLK AQ1 AQB1 VDD VSS dr_dff
XA2 A2 GCLK AQ2 AQB2 VDD VSS dr_dff
XA3 A3 GCLK AQ3 AQB3 VDD VSS dr_dff

* predecode A1 A0
XPLN0 AQB1 AQB0 PLB0 VDD VSS dr_nand2
XPLN1 AQB1 AQ0 PLB1 VDD VSS dr_nand2
XPLN2 AQ1 AQB0 PLB2 VDD VSS dr_nand2
XPLN3 AQ1 AQ0 PLB3 VDD VSS dr_nand2
* each predecode line fans out to four rows
XPLI0 PLB0 PL0 VDD VSS dr_inv wn=0.4u wp=0.8u
XPLI1 PLB1 PL1 VDD VSS dr_inv wn=0.4u wp=0.8u
XPLI2 PLB2 PL2 VDD VSS dr_inv wn=0.4u wp=0.8u
XPLI3 PLB3 PL3 VDD VSS dr_inv wn=0.4u wp=0.8u

* predecode A3 A2
XPHN0 AQB3 AQB2 PHB0 VDD VSS dr_nand2
XPHN1 AQB3 AQ2 PHB1 VDD VSS dr_nand2
XPHN2 AQ3 AQB2 PHB2 VDD VSS dr_nand2
XPHN3 AQ3 AQ2 PHB3 VDD VSS dr_nand2
XPHI0 PHB0 PH0 VDD VSS dr_inv wn=0.4u wp=0.8u
XPHI1 PHB1 PH1 VDD VSS dr_inv wn=0.4u wp=0.8u
XPHI2 PHB2 PH2 VDD VSS dr_inv wn=0.4u wp=0.8u
XPHI3 PHB3 PH3 VDD VSS dr_inv wn=0.4u wp=0.8u

* sixteen rows
XROW0 PL0 PH0 WLEN WL0 VDD VWL VNW VSS dr_wlrow
XROW1 PL1 PH0 WLEN WL1 VDD VWL VNW VSS dr_wlrow
XROW2 PL2 PH0 WLEN WL2 VDD VWL VNW VSS dr_wlrow
XROW3 PL3 PH0 WLEN WL3 VDD VWL VNW VSS dr_wlrow
XROW4 PL0 PH1 WLEN WL4 VDD VWL VNW VSS dr_wlrow
XROW5 PL1 PH1 WLEN WL5 VDD VWL VNW VSS dr_wlrow
XROW6 PL2 PH1 WLEN WL6 VDD VWL VNW VSS dr_wlrow
XROW7 PL3 PH1 WLEN WL7 VDD VWL VNW VSS dr_wlrow
XROW8 PL0 PH2 WLEN WL8 VDD VWL VNW VSS dr_wlrow
XROW9 PL1 PH2 WLEN WL9 VDD VWL VNW VSS dr_wlrow
XROW10 PL2 PH2 WLEN WL10 VDD VWL VNW VSS dr_wlrow
XROW11 PL3 PH2 WLEN WL11 VDD VWL VNW VSS dr_wlrow
XROW12 PL0 PH3 WLEN WL12 VDD VWL VNW VSS dr_wlrow
XROW13 PL1 PH3 WLEN WL13 VDD VWL VNW VSS dr_wlrow
XROW14 PL2 PH3 WLEN WL14 VDD VWL VNW VSS dr_wlrow
XROW15 PL3 PH3 WLEN WL15 VDD VWL VNW VSS dr_wlrow

* replica row, gated by WLEN alone through the same gate depth
XROWR VDD VDD WLEN RWL VDD VWL VNW VSS dr_wlrow
.ends dr_rowdec
