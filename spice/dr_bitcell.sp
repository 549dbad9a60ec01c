* dr_bitcell: 6T cell as two half-cells

* one inverter and its access device
.subckt dr_halfcell IN OUT BIT WL VCS VNW VSS
* load: minimum, so the access device wins a write at cell VDD
XMLOAD OUT IN VCS VNW sg13_lv_pmos w=0.15u l=0.13u
* pull-down: twice the access width for read stability
XMDOWN OUT IN VSS VSS sg13_lv_nmos w=0.6u l=0.13u
* access: 0.3 um keeps sigma Vt near 20 mV
XMPASS BIT WL OUT VSS sg13_lv_nmos w=0.3u l=0.13u
.ends dr_halfcell

.subckt dr_bitcell BL BLB WL VCS VNW VSS
XLEFT QB Q BL WL VCS VNW VSS dr_halfcell
XRIGHT Q QB BLB WL VCS VNW VSS dr_halfcell
.ends dr_bitcell
