* dr_logic: periphery gates and flip-flop

* inverter
.subckt dr_inv A Y VDD VSS wn=0.3u wp=0.5u
* p wider than n for near-equal edges
XMP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u
XMN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends dr_inv

* two-input nand
.subckt dr_nand2 A B Y VDD VSS wn=0.4u wp=0.5u
* stacked n widened against the series drop
XMPA Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u
XMPB Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u
XMNA Y A MID VSS sg13_lv_nmos w={wn} l=0.13u
XMNB MID B VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends dr_nand2

* three-input nand
.subckt dr_nand3 A B C Y VDD VSS wn=0.5u wp=0.5u
* three in series, so n is widest here
XMPA Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u
XMPB Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u
XMPC Y C VDD VDD sg13_lv_pmos w={wp} l=0.13u
XMNA Y A MID1 VSS sg13_lv_nmos w={wn} l=0.13u
XMNB MID1 B MID2 VSS sg13_lv_nmos w={wn} l=0.13u
XMNC MID2 C VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends dr_nand3

* two-input nor
.subckt dr_nor2 A B Y VDD VSS wn=0.3u wp=1.0u
* series p doubled
XMPA MID A VDD VDD sg13_lv_pmos w={wp} l=0.13u
XMPB Y B MID VDD sg13_lv_pmos w={wp} l=0.13u
XMNA Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u
XMNB Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends dr_nor2

* three-input nor
.subckt dr_nor3 A B C Y VDD VSS wn=0.3u wp=1.5u
* three p in series, tripled
XMPA MID1 A VDD VDD sg13_lv_pmos w={wp} l=0.13u
XMPB MID2 B MID1 VDD sg13_lv_pmos w={wp} l=0.13u
XMPC Y C MID2 VDD sg13_lv_pmos w={wp} l=0.13u
XMNA Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u
XMNB Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u
XMNC Y C VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends dr_nor3

* rising-edge flip-flop
.subckt dr_dff D CK Q QB VDD VSS
* local clock phases
XCKB CK CKB VDD VSS dr_inv
XCKI CKB CKI VDD VSS dr_inv

* master, open while the clock is low
XMTN1 D CKB M VSS sg13_lv_nmos w=0.3u l=0.13u
XMTP1 D CKI M VDD sg13_lv_pmos w=0.3u l=0.13u
XMINV M MB VDD VSS dr_inv
* keeper: minimum so the input gate overrides it
XMFB MB MF VDD VSS dr_inv wn=0.15u wp=0.15u
XMTN2 MF CKI M VSS sg13_lv_nmos w=0.15u l=0.13u
XMTP2 MF CKB M VDD sg13_lv_pmos w=0.15u l=0.13u

* slave, open while the clock is high
XMTN3 MB CKI S VSS sg13_lv_nmos w=0.3u l=0.13u
XMTP3 MB CKB S VDD sg13_lv_pmos w=0.3u l=0.13u
XSINV S Q VDD VSS dr_inv
XSFB Q SF VDD VSS dr_inv wn=0.15u wp=0.15u
XMTN4 SF CKB S VSS sg13_lv_nmos w=0.15u l=0.13u
XMTP4 SF CKI S VDD sg13_lv_pmos w=0.15u l=0.13u

* complement output
XQB Q QB VDD VSS dr_inv
.ends dr_dff
