* rsnm: read static noise margin of dr_bitcell

.include ../spice/dr_bitcell.sp

* cell at VMAX, wordline and bitlines at VDD
vcell vcs 0 {vmax}
vwell vnw 0 {vmax}
vword wl 0 {vdd}
vbit bit 0 {vdd}

* loop broken on the cell's own half-cells
* One source sweeps both inputs, which are gates only. Each half-cell is
* its own instance, so each device takes its own mismatch draw.
vsweep in 0 0
xleft in outleft bit wl vcs vnw 0 dr_halfcell
xright in outright bit wl vcs vnw 0 dr_halfcell

.csparam sweepend={vmax}

.control
dc vsweep 0 $&sweepend 0.001

* curves into the run folder, the working directory
set wr_singlescale
set wr_vecnames
wrdata rsnm_curves.txt v(outleft) v(outright)
.endc
.end
