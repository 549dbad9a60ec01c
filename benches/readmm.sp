readmm: one column read of both values at its farthest, 3 sigma weak cell
.include ../spice/dr_bitcell.sp
.include ../spice/dr_colio.sp
.include ../spice/dr_sense.sp
.include ../spice/dr_vslice.sp
.include ../spice/dr_rowdec.sp
.include ../spice/dr_replica.sp
.include state_column.inc

.param bit=1
.param tck=20n

* supplies
VDD vdd 0 {vdd}
VMAX vmax 0 {vmax}
VRET vret 0 {vret}
* read state of the selector: VCS from VMAX, wordline rail at VDD
VWL vwl 0 {vdd}
VNW vnw 0 {vmax}
VSMAX smax_b 0 0
VSVDD svdd_b 0 {vmax}
VSRET sret_b 0 {vmax}

* clock and inputs through kit cells
* one rise at 2 ns, the read; Q is sampled 14 ns later
VCLK clk_src 0 pulse(0 {vdd} 2n 100p 100p {tck/2-100p} {tck})
XBCLK clk clk_src vdd 0 sg13g2_buf_4
XBENA ena vdd vdd 0 sg13g2_buf_1
XBWE we 0 vdd 0 sg13g2_buf_1
XBRET ret 0 vdd 0 sg13g2_buf_1
XBA0 a0 vdd vdd 0 sg13g2_buf_1
XBA1 a1 vdd vdd 0 sg13g2_buf_1
XBA2 a2 vdd vdd 0 sg13g2_buf_1
XBA3 a3 vdd vdd 0 sg13g2_buf_1
XBD d vdd vdd 0 sg13g2_buf_1

* the column with its timing and decoder
XTIMING clk ena we ret rwl vcsr vnw vdd 0 gclk wlen sae pch_b wen dr_replica
XRSLICE vcsr vmax vdd vret vnw smax_b svdd_b sret_b dr_vslice
XROWS gclk a0 a1 a2 a3 wlen vdd vwl vnw 0
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl dr_rowdec
* the column: dr_column's parts, with its farthest cell 3 sigma weak
XCELL0 bl blb wl0 vcs vnw 0 dr_bitcell
XCELL1 bl blb wl1 vcs vnw 0 dr_bitcell
XCELL2 bl blb wl2 vcs vnw 0 dr_bitcell
XCELL3 bl blb wl3 vcs vnw 0 dr_bitcell
XCELL4 bl blb wl4 vcs vnw 0 dr_bitcell
XCELL5 bl blb wl5 vcs vnw 0 dr_bitcell
XCELL6 bl blb wl6 vcs vnw 0 dr_bitcell
XCELL7 bl blb wl7 vcs vnw 0 dr_bitcell
XCELL8 bl blb wl8 vcs vnw 0 dr_bitcell
XCELL9 bl blb wl9 vcs vnw 0 dr_bitcell
XCELL10 bl blb wl10 vcs vnw 0 dr_bitcell
XCELL11 bl blb wl11 vcs vnw 0 dr_bitcell
XCELL12 bl blb wl12 vcs vnw 0 dr_bitcell
XCELL13 bl blb wl13 vcs vnw 0 dr_bitcell
XCELL14 bl blb wl14 vcs vnw 0 dr_bitcell
* 3 sigma of 0.3/0.13 access is 59 mV, taken off both access gates' drive
XWEAKL cellqb cellq bl wlweak vcs vnw 0 dr_halfcell
XWEAKR cellq cellqb blb wlweak vcs vnw 0 dr_halfcell
VWEAK wl15 wlweak 59m
XIO bl blb d gclk pch_b wen ret vdd 0 dr_colio
XSENSE bl blb sae q vdd 0 dr_sense
XSLICE vcs vmax vdd vret vnw smax_b svdd_b sret_b dr_vslice
* wire loads of the drawn column, as dr_column_wired
CBL bl 0 12f
CBLB blb 0 12f
CVCS vcs 0 26f

* next stages: Q into a register; wire plus the gates of the other 15 columns
CQ q 0 20f
CWL15 wl15 0 19f
CRWL rwl 0 10f
CGCLK gclk 0 42f
CSAE sae 0 52f
CPCH pch_b 0 52f
CWEN wen 0 75f
CWLEN wlen 0 30f

* farthest cell set to the value under test, the output latch to the other
* The transient starts from the bench's initial state with no operating point;
* a 300 uA kick in the first 0.5 ns sets both latches besides, and is open
* well before the read at 2 ns.
ISETQ 0 cellq pwl(0 {bit*300u} 0.5n {bit*300u} 0.6n 0)
ISETQB 0 cellqb pwl(0 {(1-bit)*300u} 0.5n {(1-bit)*300u} 0.6n 0)
ISETOUT 0 xsense.qi pwl(0 {(1-bit)*300u} 0.5n {(1-bit)*300u} 0.6n 0)
ISETOUTB 0 xsense.qn pwl(0 {bit*300u} 0.5n {bit*300u} 0.6n 0)

.control
save v(q) v(sae) v(vdd) v(bl) v(blb)
let errors = 0
let worst = 10
foreach value 1 0
  alterparam bit=$value
  reset
  * steps up to 100 ps: the error control resolves the read's edges, and the
  * split stays within 3.5% of a run at 20 ps; stop just after Q's sample
  tran 20p 16.1n 0 100p uic
  meas tran supply find v(vdd) at=1n
  let half = 0.5*supply
  * a read that never fires SAE leaves the sentinels, a zero split
  let split = 0
  let splitb = 0
  meas tran split find v(bl) when v(sae)=$&half rise=1
  meas tran splitb find v(blb) when v(sae)=$&half rise=1
  meas tran qread find v(q) at=16n
  if $value = 1
    let gap = split - splitb
  else
    let gap = splitb - split
  end
  if gap < worst
    let worst = gap
  end
  if ($value = 1) & (qread < half)
    let errors = errors + 1
  end
  if ($value = 0) & (qread > half)
    let errors = errors + 1
  end
end
let split_mv = worst*1000
echo "errors = $&errors"
echo "split_mv = $&split_mv"
.endc
.end
