* vsel_retention: selector held in retention for one second

.include ../spice/dr_vsel.sp
.include ../spice/dr_vslice.sp
.include ../spice/dr_rowdec.sp

* trtol 1, as in the selector bench, whose runs at ngspice's 7 stopped with
* a time step too small at the well's take and the live latch's set
.option trtol=1

* From the read state at the operating point, where the set stack holds the
* live latch, a retention of one second. A retention lasts as long as the
* chip likes, so every node the selector relies on in it must be held by a
* device: a node left floating drifts where its leakages take it, within a
* millisecond at 27 C. The power-up is the other selector benches' part;
* with this run's long steps an unpowered input buffer stops ngspice as
* VMAX ramps.

* supplies
VRET vret 0 {vret}
VMAX vmax 0 {vmax}
VDD vdd 0 {vdd}
VSS vss 0 0

* controller supply, kept apart so the VDD pin carries the selector alone
VCTRL vctrl 0 {vdd}

* mode inputs: retention from 100 ns on
* The run ends in retention: an edge one second into a run would need time
* steps near the resolution of the time axis there.
VWRIN wrin 0 0
VRETIN retin 0 pwl(0 0 100n 0 100.05n {vdd})
XBUFWR wr wrin vctrl 0 sg13g2_buf_2
XBUFRET ret retin vctrl 0 sg13g2_buf_2

XSEL wr ret vdd vmax vret vss vwl vnw smax_b svdd_b sret_b vmaxok dr_vsel

* ready flag into one buffer input
XBUFOK okout vmaxok vctrl 0 sg13g2_buf_2

* estimated n-well capacitance of 272 cells and the periphery
CWELL vnw 0 200f

* estimated gate-line wires
CWIREMAX smax_b 0 30f
CWIREVDD svdd_b 0 30f
CWIRERET sret_b 0 30f

* wordline rail: 17 shifters and drivers (estimated), and one deselected row
* of the decoder with its 28 fF wordline
CVWL vwl 0 60f
XBUFROW rowin zero vctrl 0 sg13g2_buf_2
VZERO zero 0 0
XROW rowin rowin rowin wl vdd vwl vnw 0 dr_wlrow
CWL wl 0 28f

.include selector_slices.inc

.control
save v(vdd) v(vmax) v(vret) v(vnw) v(xsel.live) v(xsel.live_b) v(smax_b) v(svdd_b) v(sret_b) v(vcs16) v(vmaxok)
* 10 ms steps at most through the second of retention
tran 0.1n 1 0 10m

* retention window: from 100 ns after RET rises to the end
let inside = time gt 200n

* ready flag: its lowest point against VDD
let drop = (v(vdd) - v(vmaxok)) * inside
let mv = vecmax(drop) * 1e3
echo "ready_drop_retention_mv = $&mv"

* live latch: LIVE_B's highest point
let mv = vecmax(v(xsel.live_b) * inside) * 1e3
echo "live_b_retention_mv = $&mv"

* retention switch gate: its highest point, and the other two gates' lowest
* below the well
let mv = vecmax(v(sret_b) * inside) * 1e3
echo "sret_b_retention_mv = $&mv"
let low = (v(vnw) - v(smax_b)) * inside
let mv = vecmax(low) * 1e3
echo "smax_b_below_well_mv = $&mv"
let low = (v(vnw) - v(svdd_b)) * inside
let mv = vecmax(low) * 1e3
echo "svdd_b_below_well_mv = $&mv"

* read state before RET rises
unlet ok
meas tran ok find v(vmaxok) at=90n
echo "vmaxok_read_v = $&ok"

* cell supply at the end of retention
let last = length(time) - 1
let vcs = v(vcs16)[last]
echo "vcs_retention_end_v = $&vcs"
.endc

.end
