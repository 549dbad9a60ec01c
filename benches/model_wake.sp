model_wake: cell supply back from retention, selector with its 17 slices
.include ../spice/dr_vsel.sp
.include ../spice/dr_vslice.sp
.include ../spice/dr_bitcell.sp
.include ../spice/dr_replica.sp

* The selector enters retention at 5 ns, holds it for 40 ns, and is woken at
* 45 ns. Bit 0 carries its column's real cells; the figure is the time from
* RET falling at the pin until its VCS is within 10 mV of VMAX.
* scripts/model_bench.py sets vdd, vmax, vret and the temperature of each
* grid point after the corner's.
.param tret=5n twake=45n tstop=100n edge=100p
.csparam wake_at={twake} stop_at={tstop}

* supplies; the controller's output cells have their own
VDD vdd 0 {vdd}
VMAX vmax 0 {vmax}
VRET vret 0 {vret}
VCHIP vdd_chip 0 {vdd}

* mode inputs through the controller's output cells
VWRIN wr_source 0 0
VRETIN ret_source 0 pwl(0 0 {tret} 0 {tret+edge} {vdd} {twake} {vdd} {twake+edge} 0)
XBWR wr wr_source vdd_chip 0 sg13g2_buf_2
XBRET ret ret_source vdd_chip 0 sg13g2_buf_2

XSEL wr ret vdd vmax vret 0 vwl vnw smax_b svdd_b sret_b vmaxok dr_vsel

* gate lines, wordline rail and well: wire as in dr_macro
CSMAX smax_b 0 30f
CSVDD svdd_b 0 30f
CSRET sret_b 0 30f
CVNW vnw 0 40f
* the well of 272 cells and the periphery, and the row decoder's 17
* shifters and drivers on VWL, estimated as in the vsel bench
CWELL vnw 0 200f
CVWL vwl 0 60f

* bit 0: its slice, 16 cells and the drawn column's VCS wire
* Bitlines are held low in retention and only precharged after the wake;
* the cells' access devices are off throughout, so they sit at VSS here.
XSL0 vcs0 vmax vdd vret vnw smax_b svdd_b sret_b dr_vslice
XCELL0 0 0 0 vcs0 vnw 0 dr_bitcell
XCELL1 0 0 0 vcs0 vnw 0 dr_bitcell
XCELL2 0 0 0 vcs0 vnw 0 dr_bitcell
XCELL3 0 0 0 vcs0 vnw 0 dr_bitcell
XCELL4 0 0 0 vcs0 vnw 0 dr_bitcell
XCELL5 0 0 0 vcs0 vnw 0 dr_bitcell
XCELL6 0 0 0 vcs0 vnw 0 dr_bitcell
XCELL7 0 0 0 vcs0 vnw 0 dr_bitcell
XCELL8 0 0 0 vcs0 vnw 0 dr_bitcell
XCELL9 0 0 0 vcs0 vnw 0 dr_bitcell
XCELL10 0 0 0 vcs0 vnw 0 dr_bitcell
XCELL11 0 0 0 vcs0 vnw 0 dr_bitcell
XCELL12 0 0 0 vcs0 vnw 0 dr_bitcell
XCELL13 0 0 0 vcs0 vnw 0 dr_bitcell
XCELL14 0 0 0 vcs0 vnw 0 dr_bitcell
XCELL15 0 0 0 vcs0 vnw 0 dr_bitcell
CVCS0 vcs0 0 26f

* bits 1 to 15: slices with their cells and wire as a load
* 66 fF: 40 fF for 16 dr_bitcell, the charge they drew as VCS rose from VRET
* to VMAX over the swing (bit 0 of this bench, tt: 40.2 fF at 27 C, 40.0 fF
* at -40 C, 42.5 fF at 125 C), and the 26 fF of wire of dr_column_wired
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
CVCS1 vcs1 0 66f
CVCS2 vcs2 0 66f
CVCS3 vcs3 0 66f
CVCS4 vcs4 0 66f
CVCS5 vcs5 0 66f
CVCS6 vcs6 0 66f
CVCS7 vcs7 0 66f
CVCS8 vcs8 0 66f
CVCS9 vcs9 0 66f
CVCS10 vcs10 0 66f
CVCS11 vcs11 0 66f
CVCS12 vcs12 0 66f
CVCS13 vcs13 0 66f
CVCS14 vcs14 0 66f
CVCS15 vcs15 0 66f
* the replica column: its slice and two pulling cells, bitline precharged
XSLR vcsr vmax vdd vret vnw smax_b svdd_b sret_b dr_vslice
XRCELL0 vdd 0 vcsr vnw 0 dr_replica_cell
XRCELL1 vdd 0 vcsr vnw 0 dr_replica_cell

* read state at the start, as the macro benches' defined state
.ic v(vnw)={vmax} v(vwl)={vdd} v(smax_b)=0 v(svdd_b)={vmax} v(sret_b)={vmax}
.ic v(vcs0)={vmax} v(vcs1)={vmax} v(vcs2)={vmax} v(vcs3)={vmax} v(vcs4)={vmax}
.ic v(vcs5)={vmax} v(vcs6)={vmax} v(vcs7)={vmax} v(vcs8)={vmax} v(vcs9)={vmax}
.ic v(vcs10)={vmax} v(vcs11)={vmax} v(vcs12)={vmax} v(vcs13)={vmax} v(vcs14)={vmax}
.ic v(vcs15)={vmax} v(vcsr)={vmax}
.ic v(xsel.up)={vmax} v(xsel.up_b)=0 v(xsel.live)={vmax} v(xsel.live_b)=0
.ic v(xsel.write)=0 v(xsel.write_b)={vmax} v(xsel.hold)=0 v(xsel.hold_b)={vmax}
.ic v(xsel.valt)={vdd} v(xsel.vlow)=0 v(xsel.vddgood)={vdd} v(xsel.vmoff)=0
.ic v(xsel.cmp)={vmax} v(xsel.cmpb)=0 v(xsel.cmpd)={vdd} v(xsel.boosten)=0
.ic v(xsel.cref)={vdd-0.5} v(xsel.nbias)=0.3
* checkerboard in bit 0's cells
.ic v(xcell0.q)=0 v(xcell0.qb)={vmax} v(xcell1.q)={vmax} v(xcell1.qb)=0
.ic v(xcell2.q)=0 v(xcell2.qb)={vmax} v(xcell3.q)={vmax} v(xcell3.qb)=0
.ic v(xcell4.q)=0 v(xcell4.qb)={vmax} v(xcell5.q)={vmax} v(xcell5.qb)=0
.ic v(xcell6.q)=0 v(xcell6.qb)={vmax} v(xcell7.q)={vmax} v(xcell7.qb)=0
.ic v(xcell8.q)=0 v(xcell8.qb)={vmax} v(xcell9.q)={vmax} v(xcell9.qb)=0
.ic v(xcell10.q)=0 v(xcell10.qb)={vmax} v(xcell11.q)={vmax} v(xcell11.qb)=0
.ic v(xcell12.q)=0 v(xcell12.qb)={vmax} v(xcell13.q)={vmax} v(xcell13.qb)=0
.ic v(xcell14.q)=0 v(xcell14.qb)={vmax} v(xcell15.q)={vmax} v(xcell15.qb)=0

* the temperature ngspice simulates at, for the log
BTEMPER temper_c 0 v=temper

.control
save v(ret) v(vcs0) v(vdd) v(vmax) v(vret) v(temper_c) v(xcell0.q) v(xcell0.qb)
tran 20p $&stop_at 0 200p uic
meas tran supply find v(vdd) at=1n
meas tran rail find v(vmax) at=1n
meas tran retention_rail find v(vret) at=1n
meas tran temperature find v(temper_c) at=1n
let half = 0.5*supply

* retention level reached before the wake, and the cells' data kept
let before = wake_at - 1n
meas tran vcs_retention find v(vcs0) at=$&before
meas tran cell_low find v(xcell0.q) at=$&before
meas tran cell_high find v(xcell0.qb) at=$&before

* RET pin falling, then the last entry of VCS into the band below VMAX
let band = rail - 0.01
meas tran wake_start when v(ret)=$&half fall=1
meas tran vcs_in when v(vcs0)=$&band rise=last
let settle = (vcs_in - wake_start)*1e9
let last = stop_at - 1n
meas tran vcs_end find v(vcs0) at=$&last
meas tran vcs_peak max v(vcs0) from=$&vcs_in to=$&stop_at
meas tran data_low find v(xcell0.q) at=$&last
meas tran data_high find v(xcell0.qb) at=$&last

echo "vdd_v = $&supply"
echo "vmax_v = $&rail"
echo "vret_v = $&retention_rail"
echo "temp_c = $&temperature"
echo "vcs_retention_v = $&vcs_retention"
echo "vcs_end_v = $&vcs_end"
echo "vcs_peak_v = $&vcs_peak"
echo "cell_low_v = $&data_low"
echo "cell_high_v = $&data_high"
echo "vcs_settle_ns = $&settle"
.endc
.end
