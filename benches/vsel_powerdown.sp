* vsel_powerdown: selector through a power-down and a second power-up

.include ../spice/dr_vsel.sp
.include ../spice/dr_vslice.sp
.include ../spice/dr_rowdec.sp

* trtol 1, as in the selector bench, whose runs at ngspice's 7 stopped with
* a time step too small at the well's take and the live latch's set
.option trtol=1

* The macro's startup sequence: VMAX then VDD, a write and a read, VDD then
* VMAX removed with VRET kept, then VDD back before VMAX.

* supplies
VRET vret 0 pwl(0 0 20n {vret})
VMAX vmax 0 pwl(0 0 220n 0 240n {vmax} 800n {vmax} 820n 0 1220n 0 1240n {vmax})
VDD vdd 0 pwl(0 0 440n 0 460n {vdd} 760n {vdd} 780n 0 1000n 0 1020n {vdd})
VSS vss 0 0

* controller supply, kept apart so the VDD pin carries the selector alone
VCTRL vctrl 0 pwl(0 0 440n 0 460n {vdd} 760n {vdd} 780n 0 1000n 0 1020n {vdd})

* mode inputs: one write cycle after each power-up, retention never requested
VWRIN wrin 0 pwl(0 0 690n 0 690.05n {vdd} 700n {vdd} 700.05n 0 1370n 0 1370.05n {vdd} 1380n {vdd} 1380.05n 0)
VRETIN retin 0 0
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
save v(vdd) v(vmax) v(vret) v(vnw) v(xsel.up) v(xsel.up_b) v(xsel.live) v(vwl) v(wl) v(vcs16) v(smax_b) v(svdd_b) v(sret_b) v(xsel.wvdd_b) v(vmaxok) i(vdd) i(vmax) i(vret)
tran 0.1n 1500n

* two switches on together, counting a switch as on once its gate is 0.3 V below VMAX
let offline = v(vmax) - 0.3
let onmax = v(smax_b) lt offline
let onvdd = v(svdd_b) lt offline
let onret = v(sret_b) lt offline
let onwl = v(xsel.wvdd_b) lt offline
let together = onmax * onvdd + onmax * onret + onvdd * onret + onvdd * onwl
unlet overlap
meas tran overlap integ together
let ps = overlap * 1e12
echo "overlap_powerdown_ps = $&ps"

* highest p+ node above the well rail, once VRET is up
let top = v(vmax)
let top = top + (v(vdd) - top) * (v(vdd) gt top)
let top = top + (v(vret) - top) * (v(vret) gt top)
let top = top + (v(vcs16) - top) * (v(vcs16) gt top)
let top = top + (v(vwl) - top) * (v(vwl) gt top)
let forward = top - v(vnw)
let mv = vecmax(forward * (time gt 60n) * (time lt 760n)) * 1e3
echo "well_forward_first_mv = $&mv"
let mv = vecmax(forward * (time ge 760n) * (time lt 1000n)) * 1e3
echo "well_forward_powerdown_mv = $&mv"
let mv = vecmax(forward * (time ge 1000n)) * 1e3
echo "well_forward_second_mv = $&mv"

* wordline before each first access
let mv = vecmax(v(wl) * (time lt 690n)) * 1e3
echo "wl_first_mv = $&mv"
let mv = vecmax(v(wl) * (time ge 760n) * (time lt 1370n)) * 1e3
echo "wl_second_mv = $&mv"
let mv = vecmax(v(vwl) * (time ge 790n) * (time lt 1220n)) * 1e3
echo "vwl_powerdown_mv = $&mv"

* ready flag while a rail is absent
let mv = vecmax(v(vmaxok) * (time lt 460n)) * 1e3
echo "vmaxok_first_mv = $&mv"
let mv = vecmax(v(vmaxok) * (time ge 790n) * (time lt 1220n)) * 1e3
echo "vmaxok_second_mv = $&mv"

* pin currents in each partial supply state, over its last 100 ns
set states = ( alone partial again swapped )
set starts = ( 120n 340n 900n 1120n )
let k = 1
while k le 4
  set state = $states[$&k]
  set from = $starts[$&k]
  let to = $from + 100n
  unlet ivdd ivmax ivret vcs vhi
  meas tran ivdd avg i(vdd) from=$from to=$&to
  meas tran ivmax avg i(vmax) from=$from to=$&to
  meas tran ivret avg i(vret) from=$from to=$&to
  meas tran vcs avg v(vcs16) from=$from to=$&to
  meas tran vhi avg v(vnw) from=$from to=$&to
  let ua = -ivdd * 1e6
  echo "ivdd_{$state}_ua = $&ua"
  let ua = -ivmax * 1e6
  echo "ivmax_{$state}_ua = $&ua"
  let ua = -ivret * 1e6
  echo "ivret_{$state}_ua = $&ua"
  echo "vcs_{$state}_v = $&vcs"
  echo "vhi_{$state}_v = $&vhi"
  let k = k + 1
end

* cell supply in read after each power-up
unlet vcs
meas tran vcs avg v(vcs16) from=650n to=690n
echo "vcs_read_first_v = $&vcs"
unlet vcs
meas tran vcs avg v(vcs16) from=1330n to=1370n
echo "vcs_read_second_v = $&vcs"
unlet vcs
meas tran vcs min v(vcs16) from=690n to=700n
echo "vcs_write_first_v = $&vcs"
unlet vcs
meas tran vcs min v(vcs16) from=1370n to=1380n
echo "vcs_write_second_v = $&vcs"
write waves.raw
.endc

.end
