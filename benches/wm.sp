* wm: write margin of dr_bitcell

.include ../spice/dr_bitcell.sp

* Full-cell DC sweep of the wordline with hysteresis. Each DC point starts
* from the one before, so the cell keeps its old value until the write wins.
* side 0 writes a 0 into Q through BL, side 1 into QB through BLB.
.param side=0

* cell at VDD, n-well at VMAX
vcell vcs 0 {vdd}
vwell vnw 0 {vmax}
vword wl 0 0
vbitleft bl 0 {vdd*side}
vbitright blb 0 {vdd*(1-side)}
xcell bl blb wl vcs vnw 0 dr_bitcell

* start from the value that the write must overturn
.nodeset v(xcell.q)={vdd*(1-side)} v(xcell.qb)={vdd*side}

.csparam sweepend={vmax+0.3}
.csparam margintop={vmax}

.control
set wr_singlescale
set wr_vecnames
let sides = 0
let measured = 0
let worst = 1e3
while sides lt 2
  * second side on the same sample: reset redraws the same mismatch
  if sides eq 1
    alterparam side=1
    reset
  end
  dc vword 0 $&sweepend 0.001

  * curves of this side into the run folder
  if sides eq 0
    wrdata wm_curves_side0.txt v(xcell.q) v(xcell.qb)
  else
    wrdata wm_curves_side1.txt v(xcell.q) v(xcell.qb)
  end

  * points before the flip
  * Use gt, never >, which nutmeg reads as a redirection into a file.
  if sides eq 0
    let held = v(xcell.q) gt v(xcell.qb)
  else
    let held = v(xcell.qb) gt v(xcell.q)
  end
  let wordline = v(wl)
  let points = length(held)
  let kept = floor(mean(held) * points + 0.5)
  let changes = floor(mean(abs(held[1,points-1] - held[0,points-2])) * (points - 1) + 0.5)
  echo "side $&sides: cell held $&kept of $&points points, $&changes changes"

  * measure only a cell that starts in the value to overturn and flips once
  * A cell that never flips gives no figure, so the run cannot pass.
  if held[0] eq 0
    echo "side $&sides: cell did not start in the value to overturn"
  else
    if changes ne 1
      echo "side $&sides: no single flip up to $&sweepend V"
    else
      let margin = margintop - wordline[kept]
      if margin lt worst
        let worst = margin
      end
      let measured = measured + 1
    end
  end
  let sides = sides + 1
end

* worse side, only when both were measured
if measured eq 2
  let wm = worst * 1e3
  echo "wm_mv = $&wm"
end
.endc
.end
