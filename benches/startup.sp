startup: power-up in each order of VDD and VMAX, reset, then a write and a read
.include ../spice/dr_macro.sp
.include ../spice/dr_ctrl_io.sp
.include fixture.inc
.include state_powerup.inc
.include stimulus/startup.inc

* Gear integration for this deck alone: with trap the MOS models stopped it
* with a time step too small at four corners as the rails came and went.
.option method=gear maxord=2

* One run holds both orders, since the controller's Icarus process cannot be
* restarted by a reset: VMAX before VDD, both rails down again, then VDD
* before VMAX with reset released while VMAX is still absent.

* supplies: VRET is always on and comes first
VRET vret 0 pwl(0 0 20n {vret})
VMAX vmax 0 pwl(0 0 220n 0 240n {vmax} 800n {vmax} 820n 0 1220n 0 1240n {vmax})
VDD vdd 0 pwl(0 0 440n 0 460n {vdd} 760n {vdd} 780n 0 1000n 0 1020n {vdd})
* chip logic on the VDD rail, apart from the macro's pin
VCHIP vdd_chip 0 pwl(0 0 440n 0 460n {vdd} 760n {vdd} 780n 0 1000n 0 1020n {vdd})

* supply monitor: VMAX inside its range from 20 ns after each ramp, and
* low 80 ns (four cycles) before VMAX falls
VGOOD vmax_good_source 0 pwl(0 0 260n 0 260.1n {vdd} 720n {vdd} 720.1n 0 1260n 0 1260.1n {vdd})
XBGOOD vmax_good vmax_good_source vdd_chip 0 sg13g2_buf_1

* chip reset follows the logic rail
VRST rst_n_source 0 pwl(0 0 520n 0 520.1n {vdd} 760n {vdd} 760.1n 0 1080n 0 1080.1n {vdd})
XBRST rst_n rst_n_source vdd_chip 0 sg13g2_buf_1

.control
save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) vdd#branch vmax#branch vret#branch v(vdd) v(vmax) v(vret) v(rdy) v(xmacro.vnw) v(xmacro.vwl) v(xmacro.xcol0.vcs) v(xmacro.wl0) v(xmacro.wl1) v(xmacro.wl2) v(xmacro.wl3) v(xmacro.wl4) v(xmacro.wl5) v(xmacro.wl6) v(xmacro.wl7) v(xmacro.wl8) v(xmacro.wl9) v(xmacro.wl10) v(xmacro.wl11) v(xmacro.wl12) v(xmacro.wl13) v(xmacro.wl14) v(xmacro.wl15) v(xmacro.rwl)
let tstop = stop_ns*1e-9
* 0.7 ns steps at most: at 1 ns the fs_hot run stopped at 1.245 us
tran 0.1n $&tstop 0 0.7n

* pin currents in each partial supply state, after it has settled
meas tran alone_vdd avg i(VDD) from=120n to=220n
meas tran alone_vmax avg i(VMAX) from=120n to=220n
meas tran alone_vret avg i(VRET) from=120n to=220n
meas tran partial_vdd avg i(VDD) from=340n to=440n
meas tran partial_vmax avg i(VMAX) from=340n to=440n
meas tran partial_vret avg i(VRET) from=340n to=440n
meas tran again_vdd avg i(VDD) from=900n to=1000n
meas tran again_vmax avg i(VMAX) from=900n to=1000n
meas tran again_vret avg i(VRET) from=900n to=1000n
meas tran swapped_vdd avg i(VDD) from=1120n to=1220n
meas tran swapped_vmax avg i(VMAX) from=1120n to=1220n
meas tran swapped_vret avg i(VRET) from=1120n to=1220n

* highest wordline before each first access
let first = first_access_ns*1e-9
let second = second_access_ns*1e-9
let wlhigh = 0
foreach wordline xmacro.wl0 xmacro.wl1 xmacro.wl2 xmacro.wl3 xmacro.wl4 xmacro.wl5 xmacro.wl6 xmacro.wl7 xmacro.wl8 xmacro.wl9 xmacro.wl10 xmacro.wl11 xmacro.wl12 xmacro.wl13 xmacro.wl14 xmacro.wl15 xmacro.rwl
  meas tran peak max v($wordline) from=0 to=$&first
  if peak gt wlhigh
    let wlhigh = peak
  end
  meas tran peak max v($wordline) from=760n to=$&second
  if peak gt wlhigh
    let wlhigh = peak
  end
end

* well against every p+ rail inside it, once VRET is up
* While VRET itself ramps below a threshold no device can yet lift the well.
let below = max(v(vmax), v(vdd))
let below = max(below, v(vret))
let below = max(below, v(xmacro.xcol0.vcs))
let below = max(below, v(xmacro.vwl))
let well = v(xmacro.vnw) - below
meas tran wellmin min well from=60n to=$&tstop

* RDY while a rail is still absent
meas tran peak max v(rdy) from=0 to=480n
let rdyhigh = peak
meas tran peak max v(rdy) from=780n to=1260n
if peak gt rdyhigh
  let rdyhigh = peak
end

print alone_vdd alone_vmax alone_vret partial_vdd partial_vmax partial_vret again_vdd again_vmax again_vret swapped_vdd swapped_vmax swapped_vret wlhigh wellmin rdyhigh > startup.txt
linearize v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
wrdata startup.dat v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc
.end
