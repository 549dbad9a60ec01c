* selector slices: the 17 VCS rails of the selector benches

* 17 slices, each with 40 fF of cells and 5 fF of estimated wire
* 40 fF is the charge 16 dr_bitcell draw on a VDD to VMAX step of VCS
* (schematic, tt, ss_cold, sf_cold and ff_hot alike).
XSL0 vcs0 vmax vdd vret vnw smax_b svdd_b sret_b dr_vslice
XSL1 vcs1 vmax vdd vret vnw smax_b svdd_b sret_b dr_vslice
XSL2 vcs2 vmax vdd vret vnw smax_b svdd_b sret_b dr_vslice
XSL3 vcs3 vmax vdd vret vnw smax_b svdd_b sret_b dr_vslice
XSL4 vcs4 vmax vdd vret vnw smax_b svdd_b sret_b dr_vslice
XSL5 vcs5 vmax vdd vret vnw smax_b svdd_b sret_b dr_vslice
XSL6 vcs6 vmax vdd vret vnw smax_b svdd_b sret_b dr_vslice
XSL7 vcs7 vmax vdd vret vnw smax_b svdd_b sret_b dr_vslice
XSL8 vcs8 vmax vdd vret vnw smax_b svdd_b sret_b dr_vslice
XSL9 vcs9 vmax vdd vret vnw smax_b svdd_b sret_b dr_vslice
XSL10 vcs10 vmax vdd vret vnw smax_b svdd_b sret_b dr_vslice
XSL11 vcs11 vmax vdd vret vnw smax_b svdd_b sret_b dr_vslice
XSL12 vcs12 vmax vdd vret vnw smax_b svdd_b sret_b dr_vslice
XSL13 vcs13 vmax vdd vret vnw smax_b svdd_b sret_b dr_vslice
XSL14 vcs14 vmax vdd vret vnw smax_b svdd_b sret_b dr_vslice
XSL15 vcs15 vmax vdd vret vnw smax_b svdd_b sret_b dr_vslice
XSL16 vcs16 vmax vdd vret vnw smax_b svdd_b sret_b dr_vslice
CVCS0 vcs0 0 45f
CVCS1 vcs1 0 45f
CVCS2 vcs2 0 45f
CVCS3 vcs3 0 45f
CVCS4 vcs4 0 45f
CVCS5 vcs5 0 45f
CVCS6 vcs6 0 45f
CVCS7 vcs7 0 45f
CVCS8 vcs8 0 45f
CVCS9 vcs9 0 45f
CVCS10 vcs10 0 45f
CVCS11 vcs11 0 45f
CVCS12 vcs12 0 45f
CVCS13 vcs13 0 45f
CVCS14 vcs14 0 45f
CVCS15 vcs15 0 45f
CVCS16 vcs16 0 45f
