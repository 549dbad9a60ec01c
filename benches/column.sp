column: the drawn column written and read at its farthest and nearest cell
.include ../spice/dr_vslice.sp
.include ../spice/dr_rowdec.sp
.include ../spice/dr_replica.sp
.include ../spice/dr_vsel.sp

* supplies
VDD vdd 0 {vdd}
VMAX vmax 0 {vmax}
VRET vret 0 {vret}

* clock, 50 MHz, rises at 10 ns and every 20 ns after
VCLK clk_source 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
XBCLK clk clk_source vdd 0 sg13g2_buf_4

* accesses: cycle 0 idle, then at the rises from 30 ns
*   30 write row 15 to 1, 50 read it, 70 write row 15 to 0, 90 read it,
*   110 write row 0 to 1, 130 read it, 150 write row 0 to 0, 170 read it
* The chip moves WE, A and D 1 ns after a CLK fall, as the whole-macro
* stimulus does; ENA follows CE there through the controller.
VWE we_source 0 pwl(0 0 21n 0 21.1n {vdd} 41n {vdd} 41.1n 0 61n 0 61.1n {vdd}
+ 81n {vdd} 81.1n 0 101n 0 101.1n {vdd} 121n {vdd} 121.1n 0 141n 0 141.1n {vdd}
+ 161n {vdd} 161.1n 0)
VA a_source 0 pwl(0 {vdd} 101n {vdd} 101.1n 0)
VD d_source 0 pwl(0 {vdd} 61n {vdd} 61.1n 0 101n 0 101.1n {vdd} 141n {vdd} 141.1n 0)
XBWE we we_source vdd 0 sg13g2_buf_1
XBA0 a0 a_source vdd 0 sg13g2_buf_1
XBA1 a1 a_source vdd 0 sg13g2_buf_1
XBA2 a2 a_source vdd 0 sg13g2_buf_1
XBA3 a3 a_source vdd 0 sg13g2_buf_1
XBD d d_source vdd 0 sg13g2_buf_1

* controller outputs: ENA, and WR from each write cycle's CLK rise to its
* fall, 60 ps after CLK as the cosim bridges give them, through its buf_2
VENA ena_source 0 pwl(0 0 21.06n 0 21.16n {vdd})
VWR wr_source 0 pwl(0 0 30.06n 0 30.16n {vdd} 40.06n {vdd} 40.16n 0
+ 70.06n 0 70.16n {vdd} 80.06n {vdd} 80.16n 0 110.06n 0 110.16n {vdd}
+ 120.06n {vdd} 120.16n 0 150.06n 0 150.16n {vdd} 160.06n {vdd} 160.16n 0)
XBENA ena ena_source vdd 0 sg13g2_buf_2
XBWR wr wr_source vdd 0 sg13g2_buf_2
XBRET ret 0 vdd 0 sg13g2_buf_2

* selector, timing with its replica slice, decoder
XSEL wr ret vdd vmax vret 0 vwl vnw smax_b svdd_b sret_b vmaxok dr_vsel
XOK okout vmaxok vdd 0 sg13g2_buf_2
XTIMING clk ena we ret rwl vcsr vnw vdd 0 gclk wlen sae pch_b wen dr_replica
XRSLICE vcsr vmax vdd vret vnw smax_b svdd_b sret_b dr_vslice
XROWS gclk a0 a1 a2 a3 wlen vdd vwl vnw 0
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl dr_rowdec

* the drawn column
XCOL wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ d q gclk pch_b wen sae ret vmax vdd vret vnw smax_b svdd_b sret_b 0 dr_column

* the other 15 columns
* wordlines, clocks and enables: wire plus their gates, as the readmm bench
CWL0 wl0 0 19f
CWL1 wl1 0 19f
CWL2 wl2 0 19f
CWL3 wl3 0 19f
CWL4 wl4 0 19f
CWL5 wl5 0 19f
CWL6 wl6 0 19f
CWL7 wl7 0 19f
CWL8 wl8 0 19f
CWL9 wl9 0 19f
CWL10 wl10 0 19f
CWL11 wl11 0 19f
CWL12 wl12 0 19f
CWL13 wl13 0 19f
CWL14 wl14 0 19f
CWL15 wl15 0 19f
CRWL rwl 0 10f
CGCLK gclk 0 42f
CSAE sae 0 52f
CPCH pch_b 0 52f
CWEN wen 0 75f
CWLEN wlen 0 30f
* their slices, each VCS with 40 fF of cells and 5 fF of wire as the vsel
* bench, and the selector's wires as dr_macro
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
CSMAX smax_b 0 30f
CSVDD svdd_b 0 30f
CSRET sret_b 0 30f
CVWL vwl 0 20f
* n-well of the array and periphery, as the vsel bench
CVNW vnw 0 200f
* next stage: a register input and wire on Q
CQ q 0 20f

* defined start, as the whole-macro benches: no operating point (uic), every
* rail, latch and cell set; the selector live in the read state, decoder and
* timing idle, bitlines precharged, every cell holding 0
.ic v(vnw)={vmax} v(vwl)={vdd} v(vcsr)={vmax}
.ic v(smax_b)=0 v(svdd_b)={vmax} v(sret_b)={vmax}
.ic v(xsel.up)={vmax} v(xsel.up_b)=0 v(xsel.live)={vmax} v(xsel.live_b)=0
.ic v(xsel.write)=0 v(xsel.write_b)={vmax} v(xsel.hold)=0 v(xsel.hold_b)={vmax}
* comparator and VDD detector as settled with every supply up
.ic v(xsel.valt)={vdd} v(xsel.vlow)=0 v(xsel.vddgood)={vdd} v(xsel.vmoff)=0
.ic v(xsel.cmp)={vmax} v(xsel.cmpb)=0 v(xsel.cmpd)={vdd} v(xsel.boosten)=0
.ic v(xsel.cref)={vdd-0.5} v(xsel.nbias)=0.3
.ic v(xtiming.xcmd.m)=0 v(xtiming.xcmd.s)={vdd} v(xtiming.stop)=0
.ic v(xtiming.stopn)={vdd} v(xtiming.el)=0 v(xtiming.rbl)={vdd}
.ic v(xrows.xa0.m)=0 v(xrows.xa0.s)={vdd} v(xrows.xa1.m)=0 v(xrows.xa1.s)={vdd}
.ic v(xrows.xa2.m)=0 v(xrows.xa2.s)={vdd} v(xrows.xa3.m)=0 v(xrows.xa3.s)={vdd}
.ic v(xrows.xrow0.x)={vdd} v(xrows.xrow0.y)=0
.ic v(xrows.xrow1.x)={vdd} v(xrows.xrow1.y)=0
.ic v(xrows.xrow2.x)={vdd} v(xrows.xrow2.y)=0
.ic v(xrows.xrow3.x)={vdd} v(xrows.xrow3.y)=0
.ic v(xrows.xrow4.x)={vdd} v(xrows.xrow4.y)=0
.ic v(xrows.xrow5.x)={vdd} v(xrows.xrow5.y)=0
.ic v(xrows.xrow6.x)={vdd} v(xrows.xrow6.y)=0
.ic v(xrows.xrow7.x)={vdd} v(xrows.xrow7.y)=0
.ic v(xrows.xrow8.x)={vdd} v(xrows.xrow8.y)=0
.ic v(xrows.xrow9.x)={vdd} v(xrows.xrow9.y)=0
.ic v(xrows.xrow10.x)={vdd} v(xrows.xrow10.y)=0
.ic v(xrows.xrow11.x)={vdd} v(xrows.xrow11.y)=0
.ic v(xrows.xrow12.x)={vdd} v(xrows.xrow12.y)=0
.ic v(xrows.xrow13.x)={vdd} v(xrows.xrow13.y)=0
.ic v(xrows.xrow14.x)={vdd} v(xrows.xrow14.y)=0
.ic v(xrows.xrow15.x)={vdd} v(xrows.xrow15.y)=0
.ic v(xrows.xrowr.x)={vdd} v(xrows.xrowr.y)=0
* the other columns' supplies
.ic v(vcs1)={vmax} v(vcs2)={vmax} v(vcs3)={vmax} v(vcs4)={vmax} v(vcs5)={vmax} v(vcs6)={vmax} v(vcs7)={vmax}
.ic v(vcs8)={vmax} v(vcs9)={vmax} v(vcs10)={vmax} v(vcs11)={vmax} v(vcs12)={vmax} v(vcs13)={vmax} v(vcs14)={vmax} v(vcs15)={vmax}
* the drawn column; inner nets as in its schematic
.ic v(xcol.vcs)={vmax} v(xcol.bl)={vdd} v(xcol.blb)={vdd}
.ic v(xcol.xcell0.q)=0 v(xcol.xcell0.qb)={vmax}
.ic v(xcol.xcell1.q)=0 v(xcol.xcell1.qb)={vmax}
.ic v(xcol.xcell2.q)=0 v(xcol.xcell2.qb)={vmax}
.ic v(xcol.xcell3.q)=0 v(xcol.xcell3.qb)={vmax}
.ic v(xcol.xcell4.q)=0 v(xcol.xcell4.qb)={vmax}
.ic v(xcol.xcell5.q)=0 v(xcol.xcell5.qb)={vmax}
.ic v(xcol.xcell6.q)=0 v(xcol.xcell6.qb)={vmax}
.ic v(xcol.xcell7.q)=0 v(xcol.xcell7.qb)={vmax}
.ic v(xcol.xcell8.q)=0 v(xcol.xcell8.qb)={vmax}
.ic v(xcol.xcell9.q)=0 v(xcol.xcell9.qb)={vmax}
.ic v(xcol.xcell10.q)=0 v(xcol.xcell10.qb)={vmax}
.ic v(xcol.xcell11.q)=0 v(xcol.xcell11.qb)={vmax}
.ic v(xcol.xcell12.q)=0 v(xcol.xcell12.qb)={vmax}
.ic v(xcol.xcell13.q)=0 v(xcol.xcell13.qb)={vmax}
.ic v(xcol.xcell14.q)=0 v(xcol.xcell14.qb)={vmax}
.ic v(xcol.xcell15.q)=0 v(xcol.xcell15.qb)={vmax}
.ic v(xcol.xio.xdata.m)=0 v(xcol.xio.xdata.s)={vdd}
.ic v(xcol.xsense.qi)=0 v(xcol.xsense.qn)={vdd}

.control
save v(q) v(sae) v(vdd) v(xcol.xcell15.q) v(xcol.xcell0.q) v(xcol.vcs) v(xcol.bl)
tran 20p 190n 0 50p uic
meas tran supply find v(vdd) at=1n
let half = 0.5*supply
let errors = 0
* reads at the rises of 50, 90, 130 and 170 ns expect 1, 0, 1, 0 on Q just
* before the next rise. A read whose SAE never rises in its cycle counts as
* wrong whatever Q holds.
let rise = vector(4)
let rise[0] = 50n
let rise[1] = 90n
let rise[2] = 130n
let rise[3] = 170n
let want = vector(4)
let want[0] = 1
let want[1] = 0
let want[2] = 1
let want[3] = 0
let k = 0
while k < 4
  let tfrom = rise[k]
  let tto = rise[k] + 19.5n
  * sentinels: a measure that fails leaves a read that counts as wrong
  let saepeak = 0
  let qend = -10
  meas tran saepeak max v(sae) from=$&tfrom to=$&tto
  meas tran qend find v(q) at=$&tto
  let fired = saepeak gt half
  let high = qend gt half
  if (fired = 0) | (qend < -1) | (high ne want[k])
    let errors = errors + 1
  end
  let k = k + 1
end
echo "errors = $&errors"
.endc
.end
