* dr_vslice: one column's cell-supply switches

.subckt dr_vslice VCS VMAX VDD VRET VNW SMAX_B SVDD_B SRET_B
* read rail: 1 um settles 45 fF of column from VDD to VMAX in 0.4 ns
XMMAX VCS SMAX_B VMAX VNW sg13_lv_pmos w=1u l=0.13u
* write rail: 1 um brings VCS within 20 mV of VDD in 0.8 ns
XMVDD VCS SVDD_B VDD VNW sg13_lv_pmos w=1u l=0.13u
* retention rail: untimed, so minimum width for leakage and gate load
XMRET VCS SRET_B VRET VNW sg13_lv_pmos w=0.3u l=0.13u
.ends dr_vslice
