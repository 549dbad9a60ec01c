* dr_vslice: one column's cell-supply switches

.subckt dr_vslice VCS VMAX VDD VRET VNW SMAX_B SVDD_B SRET_B
* read rail: 1 um brings 45 fF of column within 20 mV of VMAX 0.44 ns after
* its gate edge (vsel bench, ss_cold, schematic)
XMMAX VCS SMAX_B VMAX VNW sg13_lv_pmos w=1u l=0.13u
* write rail: 1 um, VCS within 20 mV of VDD 1.6 ns after WR (vsel bench, ss_cold, schematic)
XMVDD VCS SVDD_B VDD VNW sg13_lv_pmos w=1u l=0.13u
* retention rail: untimed, so narrow to keep leakage and gate load low
XMRET VCS SRET_B VRET VNW sg13_lv_pmos w=0.3u l=0.13u
.ends dr_vslice
