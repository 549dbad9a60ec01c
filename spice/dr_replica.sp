* dr_replica: clock gate, replica column and cycle timing
.include dr_logic.sp

* replica cell that pulls its bitline: a half-cell holding 0 on the bitline side
.subckt dr_replica_cell RBL RWL VCS VNW VSS
* sizes as dr_bitcell, input tied high so the node stays at 0
XMLOAD NODE VCS VCS VNW sg13_lv_pmos w=0.15u l=0.13u
XMDOWN NODE VCS VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMPASS RBL RWL NODE VSS sg13_lv_nmos w=0.3u l=0.13u
.ends dr_replica_cell

.subckt dr_replica CLK ENA WE RET RWL VCS VNW VDD VSS GCLK WLEN SAE PCH_B WEN
* clock gate: ENA latched while CLK is low
XCKB CLK CKB VDD VSS dr_inv
XMLTN ENA CKB EL VSS sg13_lv_nmos w=0.3u l=0.13u
XMLTP ENA CLK EL VDD sg13_lv_pmos w=0.3u l=0.13u
XELI EL ELB VDD VSS dr_inv
XELF ELB ELF VDD VSS dr_inv wn=0.15u wp=0.15u
XMKTN ELF CLK EL VSS sg13_lv_nmos w=0.15u l=0.13u
XMKTP ELF CKB EL VDD sg13_lv_pmos w=0.15u l=0.13u
XELQ ELB ENL VDD VSS dr_inv
XGATE CLK ENL GCLKB VDD VSS dr_nand2 wn=0.8u wp=1.0u
* GCLK reaches 21 flip-flops and about 30 fF of wire
XGBUF GCLKB GCLK VDD VSS dr_inv wn=1.5u wp=3.0u

* command flip-flop
XCMD WE GCLK WEQ WEQB VDD VSS dr_dff

* start delay: longer than address flip-flop and predecode
XD1 GCLK GD1 VDD VSS dr_inv
XD2 GD1 GD2 VDD VSS dr_inv
XD3 GD2 GD3 VDD VSS dr_inv
XD4 GD3 GD4 VDD VSS dr_inv
XD5 GD4 GDB VDD VSS dr_inv
XD6 GDB GD VDD VSS dr_inv

* replica column: k = 2 cells pull, fourteen only load
XRC0 RBL RWL VCS VNW VSS dr_replica_cell
XRC1 RBL RWL VCS VNW VSS dr_replica_cell
* idle access devices, for the bitline's junction load
XMRL2 RBL VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMRL3 RBL VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMRL4 RBL VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMRL5 RBL VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMRL6 RBL VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMRL7 RBL VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMRL8 RBL VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMRL9 RBL VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMRL10 RBL VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMRL11 RBL VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMRL12 RBL VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMRL13 RBL VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMRL14 RBL VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMRL15 RBL VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* bitline wire of the drawn column (extracted BL 12.1 fF)
CRBL RBL VSS 12f
* replica precharge, as a data column
XMRPCH RBL RPCH_B VDD VDD sg13_lv_pmos w=0.4u l=0.13u

* detector: threshold near VDD/2, so the data split is about VDD/4
XDET RBL DET VDD VSS dr_inv wn=0.3u wp=0.6u

* stop latch: set by the detector in a read, cleared while GCLK is low
XSETN DET WEQB SETB VDD VSS dr_nand2
XSTOP SETB STOPN STOP VDD VSS dr_nand2
XSTPN GCLK STOP STOPN VDD VSS dr_nand2

* sense enable for 16 amplifiers and wire
XSAE1 STOP SAEB VDD VSS dr_inv wn=0.6u wp=1.0u
XSAE2 SAEB SAE VDD VSS dr_inv wn=2.0u wp=3.0u

* wordline enable: delayed clock, not stopped, not in retention
XWLN GDB STOP RET WLENR VDD VSS dr_nor3
XWL1 WLENR WLENB VDD VSS dr_inv wn=0.6u wp=1.0u
XWL2 WLENB WLEN VDD VSS dr_inv wn=1.0u wp=2.0u

* write enable: delayed clock or replica wordline still high
XRWLB RWL RWLB VDD VSS dr_inv
XWACT GD RWL WIDLE VDD VSS dr_nor2
XWEN WEQB WIDLE RET WENR VDD VSS dr_nor3
XWE1 WENR WENB VDD VSS dr_inv wn=0.6u wp=1.0u
XWE2 WENB WEN VDD VSS dr_inv wn=1.5u wp=2.5u

* precharge off while a cycle runs, until a read is done and RWL is low
XDONE STOP RWLB DONEB VDD VSS dr_nand2
XACT GCLK DONEB ACTB VDD VSS dr_nand2
XRPCH ACTB WENB RPCH_B VDD VSS dr_nand2
* data precharge also off in retention, where dr_colio holds the bitlines low
XRETB RET RETB VDD VSS dr_inv
XPCH ACTB WENB RETB PCHR VDD VSS dr_nand3
XPCH1 PCHR PCHRB VDD VSS dr_inv wn=0.6u wp=1.0u
XPCH2 PCHRB PCH_B VDD VSS dr_inv wn=1.5u wp=2.5u
.ends dr_replica
