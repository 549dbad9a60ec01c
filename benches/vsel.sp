* vsel: cell-supply selector with 17 slices

.include ../spice/dr_vsel.sp
.include ../spice/dr_vslice.sp

* trtol 1, as the whole-macro decks run under XSPICE: at ngspice's 7 the
* time step stayed at 0.5 ns into the well's take and the live latch's set,
* and the run stopped there with a time step too small at three crossings
.option trtol=1

* run 1 raises VDD before VMAX and removes VMAX last; run 2 swaps the two
.param tvdd=2u tvmax=5u tvddoff=20u tvmaxoff=11u ramp=1u edge=50p

* supplies
VRET vret 0 pwl(0 0 0.1u {vret})
VDD vdd 0 pwl(0 0 {tvdd} 0 {tvdd+ramp} {vdd} {tvddoff} {vdd} {tvddoff+ramp} 0)
VMAX vmax 0 pwl(0 0 {tvmax} 0 {tvmax+ramp} {vmax} {tvmaxoff} {vmax} {tvmaxoff+ramp} 0)
VSS vss 0 0

* controller supply, kept apart so the VDD pin carries the selector alone
VCTRL vctrl 0 pwl(0 0 {tvdd} 0 {tvdd+ramp} {vdd} {tvddoff} {vdd} {tvddoff+ramp} 0)

* mode inputs: write 8.0 to 8.3 us, retention 8.6 to 10.6 us
VWRIN wrin 0 pwl(0 0 8u 0 {8u+edge} {vdd} 8.3u {vdd} {8.3u+edge} 0)
VRETIN retin 0 pwl(0 0 8.6u 0 {8.6u+edge} {vdd} 10.6u {vdd} {10.6u+edge} 0)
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

* wordline rail: 17 shifters and drivers (estimated), and one driver with its 28 fF wordline
CVWL vwl 0 60f
VWLIN wlin 0 pwl(0 {vmax} 8.002u {vmax} {8.002u+edge} 0 8.28u 0 {8.28u+edge} {vmax} 8.4u {vmax} {8.4u+edge} 0 8.45u 0 {8.45u+edge} {vmax})
* its input stands in for the row decoder's shifter output at the VWL level
XDRIVER wl wlin vwl 0 sg13g2_inv_2
CWL wl 0 28f

.include selector_slices.inc

.control
save v(vdd) v(vmax) v(vret) v(vnw) v(xsel.up) v(vwl) v(vcs16) v(smax_b) v(svdd_b) v(sret_b) v(xsel.wvdd_b) v(vmaxok) v(wr) v(ret) i(vdd) i(vmax) i(vret) i(vss)

* run 1: VDD first, VMAX second, modes, then VMAX removed
tran 0.5n 13u
let vddlevel = vecmax(v(vdd))
let vmaxlevel = vecmax(v(vmax))
let vretlevel = vecmax(v(vret))
let half = vddlevel / 2
let offlevel = vmaxlevel - 0.3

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
echo "overlap_vdd_first_ps = $&ps"

* highest p+ node above the well rail
let top = v(vmax)
let top = top + (v(vdd) - top) * (v(vdd) gt top)
let top = top + (v(vret) - top) * (v(vret) gt top)
let top = top + (v(vcs16) - top) * (v(vcs16) gt top)
let top = top + (v(vwl) - top) * (v(vwl) gt top)
let forward = top - v(vnw)
let mv = vecmax(forward * (time le 0.2u)) * 1e3
echo "well_forward_vret_ramp_mv = $&mv"
let mv = vecmax(forward * (time gt 0.2u) * (time lt 10.8u)) * 1e3
echo "well_forward_vdd_first_mv = $&mv"
let mv = vecmax(forward * (time gt 10.8u)) * 1e3
echo "well_forward_vmax_removal_mv = $&mv"

* VMAX level at which the selector takes VMAX, below the VDD it replaces
let detect = -1
meas tran detect when v(xsel.up)=$&half rise=1 from=4.9u
if detect gt 0
  meas tran vmaxdetect find v(vmax) at=$&detect
  let mv = (vddlevel - vmaxdetect) * 1e3
  echo "vmax_detect_below_vdd_mv = $&mv"
end

* supply states, each averaged over its last 0.5 us
set states = ( ret retvdd all vmax_removed )
set starts = ( 1.5u 4.5u 7.5u 12.5u )
let k = 1
while k le 4
  set state = $states[$&k]
  set from = $starts[$&k]
  let to = $from + 0.5u
  unlet vhi ok rail ivdd ivmax ivret ivss
  meas tran vhi avg v(vnw) from=$from to=$&to
  meas tran ok avg v(vmaxok) from=$from to=$&to
  meas tran rail avg v(vwl) from=$from to=$&to
  meas tran ivdd avg i(vdd) from=$from to=$&to
  meas tran ivmax avg i(vmax) from=$from to=$&to
  meas tran ivret avg i(vret) from=$from to=$&to
  meas tran ivss avg i(vss) from=$from to=$&to
  echo "vhi_{$state}_v = $&vhi"
  echo "vmaxok_{$state}_v = $&ok"
  echo "vwl_{$state}_v = $&rail"
  let ua = -ivdd * 1e6
  echo "ivdd_{$state}_ua = $&ua"
  let ua = -ivmax * 1e6
  echo "ivmax_{$state}_ua = $&ua"
  let ua = -ivret * 1e6
  echo "ivret_{$state}_ua = $&ua"
  let ua = -ivss * 1e6
  echo "ivss_{$state}_ua = $&ua"
  let k = k + 1
end

* VDD current while VMAX ramps down under it
unlet ivdd
meas tran ivdd avg i(vdd) from=11u to=12.2u
let ua = -ivdd * 1e6
echo "ivdd_vmax_ramp_down_ua = $&ua"

* most current into the VMAX pin while VMAX goes down under VDD
* Averaged over 50 ns windows. It bounds what VDD drives into the VMAX pin
* through the switches, and counts the cells' discharge as well.
let sinkmax = 0
let from = 10.8u
while from lt 12.95u
  let to = from + 50n
  unlet isink
  meas tran isink avg i(vmax) from=$&from to=$&to
  if isink gt sinkmax
    let sinkmax = isink
  end
  let from = from + 50n
end
let ua = sinkmax * 1e6
echo "ivmax_sink_vmax_removal_ua = $&ua"

* supply currents in each mode
set modes = ( write read retention )
set starts = ( 8.2u 8.5u 10.1u )
set stops = ( 8.3u 8.6u 10.6u )
let k = 1
while k le 3
  set mode = $modes[$&k]
  set from = $starts[$&k]
  set to = $stops[$&k]
  unlet ivdd ivmax ivret
  meas tran ivdd avg i(vdd) from=$from to=$to
  meas tran ivmax avg i(vmax) from=$from to=$to
  meas tran ivret avg i(vret) from=$from to=$to
  let ua = -ivdd * 1e6
  echo "ivdd_{$mode}_ua = $&ua"
  let ua = -ivmax * 1e6
  echo "ivmax_{$mode}_ua = $&ua"
  let ua = -ivret * 1e6
  echo "ivret_{$mode}_ua = $&ua"
  let k = k + 1
end

* energy of one write and the return to read, with the written wordline
let power = -(v(vmax) * i(vmax) + v(vdd) * i(vdd) + v(vret) * i(vret))
meas tran energy integ power from=7.99u to=8.4u
let pj = energy * 1e12
echo "energy_write_read_pj = $&pj"

* mode edges at the selector's pins
let wrrise = -1
let wrfall = -1
let retrise = -1
let retfall = -1
meas tran wrrise when v(wr)=$&half rise=1 from=7.9u
meas tran wrfall when v(wr)=$&half fall=1 from=8.2u
meas tran retrise when v(ret)=$&half rise=1 from=8.5u
meas tran retfall when v(ret)=$&half fall=1 from=10.5u

* settling into 20 mV of the new rail, from the mode edge
let level = vddlevel + 0.02
let settle = -1
meas tran settle when v(vcs16)=$&level cross=last from=8u to=8.28u
if settle gt 0 and wrrise gt 0
  let ns = (settle - wrrise) * 1e9
  echo "tvcs_write_ns = $&ns"
end
let level = vmaxlevel - 0.02
let settle = -1
meas tran settle when v(vcs16)=$&level cross=last from=8.3u to=8.4u
if settle gt 0 and wrfall gt 0
  let ns = (settle - wrfall) * 1e9
  echo "tvcs_read_ns = $&ns"
end
let settle = -1
meas tran settle when v(vcs16)=$&level cross=last from=10.6u to=10.8u
if settle gt 0 and retfall gt 0
  let ns = (settle - retfall) * 1e9
  echo "tvcs_wake_ns = $&ns"
end
let level = vretlevel + 0.02
let settle = -1
meas tran settle when v(vcs16)=$&level cross=last from=8.6u to=10.6u
if settle gt 0 and retrise gt 0
  let ns = (settle - retrise) * 1e9
  echo "tvcs_retention_ns = $&ns"
end
let level = vmaxlevel - 0.02
let settle = -1
meas tran settle when v(vwl)=$&level cross=last from=8u to=8.002u
if settle gt 0 and wrrise gt 0
  let ns = (settle - wrrise) * 1e9
  echo "tvwl_write_ns = $&ns"
end
let settle = -1
meas tran settle when v(vwl)=$&level cross=last from=8.002u to=8.28u
if settle gt 0
  let ns = (settle - 8.002u) * 1e9
  echo "tvwl_wordline_ns = $&ns"
end
let level = vddlevel + 0.02
let settle = -1
meas tran settle when v(vwl)=$&level cross=last from=8.3u to=8.4u
if settle gt 0 and wrfall gt 0
  let ns = (settle - wrfall) * 1e9
  echo "tvwl_read_ns = $&ns"
end

* settling from the switch gate edge
let gate = -1
let level = vmaxlevel - 0.02
let settle = -1
meas tran gate when v(smax_b)=$&half fall=1 from=8.3u
meas tran settle when v(vcs16)=$&level cross=last from=8.3u to=8.4u
if settle gt 0 and gate gt 0
  let ns = (settle - gate) * 1e9
  echo "tvcs_read_from_gate_ns = $&ns"
end
let gate = -1
let settle = -1
meas tran gate when v(svdd_b)=$&half fall=1 from=8u
meas tran settle when v(vwl)=$&level cross=last from=8u to=8.002u
if settle gt 0 and gate gt 0
  let ns = (settle - gate) * 1e9
  echo "tvwl_write_from_gate_ns = $&ns"
end

* rail droop under a read wordline and under every mode change
meas tran vwllow min v(vwl) from=8.4u to=8.45u
let mv = (vddlevel - vwllow) * 1e3
echo "vwl_read_droop_mv = $&mv"
meas tran vnwlow min v(vnw) from=8u to=10.8u
let mv = (vmaxlevel - vnwlow) * 1e3
echo "vnw_droop_mv = $&mv"

* break-before-make gaps at VMAX - 0.3 V
set offlines = ( smax_b xsel.wvdd_b svdd_b svdd_b smax_b sret_b )
set onlines = ( svdd_b svdd_b smax_b xsel.wvdd_b sret_b smax_b )
set starts = ( 8u 8u 8.3u 8.3u 8.6u 10.6u )
set names = ( read_write wordline_write write_read wordline_read read_retention retention_read )
let k = 1
while k le 6
  set offline = $offlines[$&k]
  set online = $onlines[$&k]
  set from = $starts[$&k]
  set name = $names[$&k]
  let off = -1
  let on = -1
  meas tran off when v($offline)=$&offlevel rise=1 from=$from
  meas tran on when v($online)=$&offlevel fall=1 from=$from
  if off gt 0 and on gt 0
    let ps = (on - off) * 1e12
    echo "gap_{$name}_ps = $&ps"
  end
  let k = k + 1
end

* run 2: VMAX first, VDD second, then VDD removed
alterparam tvdd=5u
alterparam tvmax=2u
alterparam tvddoff=8u
alterparam tvmaxoff=20u
reset
tran 0.5n 10u
let vretlevel = vecmax(v(vret))
let offline = v(vmax) - 0.3
let onmax = v(smax_b) lt offline
let onvdd = v(svdd_b) lt offline
let onret = v(sret_b) lt offline
let onwl = v(xsel.wvdd_b) lt offline
let together = onmax * onvdd + onmax * onret + onvdd * onret + onvdd * onwl
unlet overlap
meas tran overlap integ together
let ps = overlap * 1e12
echo "overlap_vmax_first_ps = $&ps"
let top = v(vmax)
let top = top + (v(vdd) - top) * (v(vdd) gt top)
let top = top + (v(vret) - top) * (v(vret) gt top)
let top = top + (v(vcs16) - top) * (v(vcs16) gt top)
let top = top + (v(vwl) - top) * (v(vwl) gt top)
let forward = top - v(vnw)
let mv = vecmax(forward * (time gt 0.2u) * (time lt 8u)) * 1e3
echo "well_forward_vmax_first_mv = $&mv"
let mv = vecmax(forward * (time gt 8u)) * 1e3
echo "well_forward_vdd_removal_mv = $&mv"

* VMAX level at which the selector takes VMAX, below the VRET it replaces
let half = vretlevel / 2
let detect = -1
meas tran detect when v(xsel.up)=$&half rise=1 from=1.9u
if detect gt 0
  meas tran vmaxdetect find v(vmax) at=$&detect
  let mv = (vretlevel - vmaxdetect) * 1e3
  echo "vmax_detect_below_vret_mv = $&mv"
end

set states = ( retmax all_vmax_first vdd_removed )
set starts = ( 4.5u 7.5u 9.5u )
let k = 1
while k le 3
  set state = $states[$&k]
  set from = $starts[$&k]
  let to = $from + 0.5u
  unlet vhi ok rail ivdd ivmax ivret ivss
  meas tran vhi avg v(vnw) from=$from to=$&to
  meas tran ok avg v(vmaxok) from=$from to=$&to
  meas tran rail avg v(vwl) from=$from to=$&to
  meas tran ivdd avg i(vdd) from=$from to=$&to
  meas tran ivmax avg i(vmax) from=$from to=$&to
  meas tran ivret avg i(vret) from=$from to=$&to
  meas tran ivss avg i(vss) from=$from to=$&to
  echo "vhi_{$state}_v = $&vhi"
  echo "vmaxok_{$state}_v = $&ok"
  echo "vwl_{$state}_v = $&rail"
  let ua = -ivdd * 1e6
  echo "ivdd_{$state}_ua = $&ua"
  let ua = -ivmax * 1e6
  echo "ivmax_{$state}_ua = $&ua"
  let ua = -ivret * 1e6
  echo "ivret_{$state}_ua = $&ua"
  let ua = -ivss * 1e6
  echo "ivss_{$state}_ua = $&ua"
  let k = k + 1
end
.endc

.end
