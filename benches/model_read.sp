model_read: the drawn column's read of both values at its farthest cell
.include ../spice/dr_column.sp
.include ../spice/dr_rowdec.sp
.include ../spice/dr_replica.sp

* The read path of readmm.sp with no mismatch, through dr_column, which
* signoff gives as the drawn and extracted column: bit 0 of the macro, whose
* sense amplifier's inner wiring makes it the slowest bit. Inner nets are
* named as in the schematic; scripts/model_bench.py renames them for the
* extracted netlist, and sets vdd, vmax, vret and the temperature of each
* grid point after the corner's.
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
XCOL wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 d q gclk pch_b wen sae ret
+ vmax vdd vret vnw smax_b svdd_b sret_b 0 dr_column

* next stages: Q into a register; the wire of dr_macro plus the other 15
* columns. Those columns' loads are the charge that 15 schematic copies drew
* over the swing at tt, 1.1 V: SAE 63 fF, GCLK 24 fF, PCH_B 23 fF, one
* wordline's cells 12 fF. With 52 fF on SAE and 42 fF on GCLK the model
* was 3.5 to 7.1% faster than the whole macro (ff_hot, tt, ss_cold). WEN
* stays low in a read.
CQ q 0 20f
CWL15 wl15 0 22f
CRWL rwl 0 10f
CGCLK gclk 0 54f
CSAE sae 0 93f
CPCH pch_b 0 53f
CWEN wen 0 75f
CWLEN wlen 0 30f

* start as readmm.sp: no operating point, the other fifteen cells holding the
* opposite of the cell under test, bitlines precharged, latches set
.ic v(xcol.xcell0.q)={(1-bit)*vmax} v(xcol.xcell0.qb)={bit*vmax}
.ic v(xcol.xcell1.q)={(1-bit)*vmax} v(xcol.xcell1.qb)={bit*vmax}
.ic v(xcol.xcell2.q)={(1-bit)*vmax} v(xcol.xcell2.qb)={bit*vmax}
.ic v(xcol.xcell3.q)={(1-bit)*vmax} v(xcol.xcell3.qb)={bit*vmax}
.ic v(xcol.xcell4.q)={(1-bit)*vmax} v(xcol.xcell4.qb)={bit*vmax}
.ic v(xcol.xcell5.q)={(1-bit)*vmax} v(xcol.xcell5.qb)={bit*vmax}
.ic v(xcol.xcell6.q)={(1-bit)*vmax} v(xcol.xcell6.qb)={bit*vmax}
.ic v(xcol.xcell7.q)={(1-bit)*vmax} v(xcol.xcell7.qb)={bit*vmax}
.ic v(xcol.xcell8.q)={(1-bit)*vmax} v(xcol.xcell8.qb)={bit*vmax}
.ic v(xcol.xcell9.q)={(1-bit)*vmax} v(xcol.xcell9.qb)={bit*vmax}
.ic v(xcol.xcell10.q)={(1-bit)*vmax} v(xcol.xcell10.qb)={bit*vmax}
.ic v(xcol.xcell11.q)={(1-bit)*vmax} v(xcol.xcell11.qb)={bit*vmax}
.ic v(xcol.xcell12.q)={(1-bit)*vmax} v(xcol.xcell12.qb)={bit*vmax}
.ic v(xcol.xcell13.q)={(1-bit)*vmax} v(xcol.xcell13.qb)={bit*vmax}
.ic v(xcol.xcell14.q)={(1-bit)*vmax} v(xcol.xcell14.qb)={bit*vmax}
.ic v(xcol.bl)={vdd} v(xcol.blb)={vdd} v(xcol.vcs)={vmax} v(vcsr)={vmax}
.ic v(xcol.xio.xdata.m)=0 v(xcol.xio.xdata.s)={vdd}
.ic v(xrows.xa0.m)=0 v(xrows.xa0.s)={vdd} v(xrows.xa1.m)=0 v(xrows.xa1.s)={vdd}
.ic v(xrows.xa2.m)=0 v(xrows.xa2.s)={vdd} v(xrows.xa3.m)=0 v(xrows.xa3.s)={vdd}
.ic v(xrows.xrow0.x)={vdd} v(xrows.xrow0.y)=0 v(xrows.xrow1.x)={vdd} v(xrows.xrow1.y)=0
.ic v(xrows.xrow2.x)={vdd} v(xrows.xrow2.y)=0 v(xrows.xrow3.x)={vdd} v(xrows.xrow3.y)=0
.ic v(xrows.xrow4.x)={vdd} v(xrows.xrow4.y)=0 v(xrows.xrow5.x)={vdd} v(xrows.xrow5.y)=0
.ic v(xrows.xrow6.x)={vdd} v(xrows.xrow6.y)=0 v(xrows.xrow7.x)={vdd} v(xrows.xrow7.y)=0
.ic v(xrows.xrow8.x)={vdd} v(xrows.xrow8.y)=0 v(xrows.xrow9.x)={vdd} v(xrows.xrow9.y)=0
.ic v(xrows.xrow10.x)={vdd} v(xrows.xrow10.y)=0 v(xrows.xrow11.x)={vdd} v(xrows.xrow11.y)=0
.ic v(xrows.xrow12.x)={vdd} v(xrows.xrow12.y)=0 v(xrows.xrow13.x)={vdd} v(xrows.xrow13.y)=0
.ic v(xrows.xrow14.x)={vdd} v(xrows.xrow14.y)=0 v(xrows.xrow15.x)={vdd} v(xrows.xrow15.y)=0
.ic v(xrows.xrowr.x)={vdd} v(xrows.xrowr.y)=0
.ic v(xtiming.xcmd.m)=0 v(xtiming.xcmd.s)={vdd} v(xtiming.stop)=0 v(xtiming.stopn)={vdd}
.ic v(xtiming.el)=0 v(xtiming.rbl)={vdd}

* farthest cell set to the value under test, the output latch to the other
* A 300 uA kick in the first 0.5 ns sets both latches, open well before the
* read at 2 ns. Q is the cell's bitline side.
ISETQ 0 xcol.xcell15.q pwl(0 {bit*300u} 0.5n {bit*300u} 0.6n 0)
ISETQB 0 xcol.xcell15.qb pwl(0 {(1-bit)*300u} 0.5n {(1-bit)*300u} 0.6n 0)
ISETOUT 0 xcol.xsense.qi pwl(0 {(1-bit)*300u} 0.5n {(1-bit)*300u} 0.6n 0)
ISETOUTB 0 xcol.xsense.qn pwl(0 {bit*300u} 0.5n {bit*300u} 0.6n 0)

* the temperature ngspice simulates at, for the log
BTEMPER temper_c 0 v=temper

.control
save v(clk) v(q) v(vdd) v(vmax) v(vret) v(temper_c)
let errors = 0
let tacc_one = 0
let tacc_zero = 0
foreach value 1 0
  alterparam bit=$value
  reset
  * steps up to 100 ps as readmm.sp; stop just after Q's sample
  tran 20p 16.1n 0 100p uic
  meas tran supply find v(vdd) at=1n
  meas tran rail find v(vmax) at=1n
  meas tran retention_rail find v(vret) at=1n
  meas tran temperature find v(temper_c) at=1n
  let half = 0.5*supply
  * Q at its sample; a wrong read counts, and has no access time
  meas tran qread find v(q) at=16n
  let right = 0
  if ($value = 1) & (qread > half)
    let right = 1
  end
  if ($value = 0) & (qread < half)
    let right = 1
  end
  if right = 0
    let errors = errors + 1
  end
  * CLK pin's rise to Q's edge at VDD/2; Q starts at the other value
  meas tran clock when v(clk)=$&half rise=1
  if ($value = 1) & (right = 1)
    meas tran arrival when v(q)=$&half rise=1 td=$&clock
    let tacc_one = (arrival - clock)*1e9
  end
  if ($value = 0) & (right = 1)
    meas tran arrival when v(q)=$&half fall=1 td=$&clock
    let tacc_zero = (arrival - clock)*1e9
  end
end
let tacc = tacc_one
if tacc_zero > tacc
  let tacc = tacc_zero
end
echo "vdd_v = $&supply"
echo "vmax_v = $&rail"
echo "vret_v = $&retention_rail"
echo "temp_c = $&temperature"
echo "errors = $&errors"
echo "tacc_one_ns = $&tacc_one"
echo "tacc_zero_ns = $&tacc_zero"
echo "tacc_ns = $&tacc"
.endc
.end
