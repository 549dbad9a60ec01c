startup: power-up in either order of VDD and VMAX, reset, a first write and read
.include ../spice/dr_macro.sp
.include ../spice/dr_ctrl_io.sp
.include fixture.inc
.include stimulus/startup.inc

* order 0 raises VMAX before VDD, order 1 VDD before VMAX
.param order=0
.param first_on={220n + order*220n}
.param second_on={440n - order*220n}
* the chip releases reset once VDD is good: before VMAX in order 1
.param reset_off={520n - order*220n}

* supplies: VRET is always on and comes first
VRET vret 0 pwl(0 0 20n {vret})
VMAX vmax 0 pwl(0 0 {first_on} 0 {first_on+20n} {vmax})
VDD vdd 0 pwl(0 0 {second_on} 0 {second_on+20n} {vdd})
* chip logic on the VDD rail, apart from the macro's pin
VCHIP vdd_chip 0 pwl(0 0 {second_on} 0 {second_on+20n} {vdd})

* chip reset
VRST rst_n_source 0 pwl(0 0 {reset_off} 0 {reset_off+0.1n} {vdd})
XBRST rst_n rst_n_source vdd_chip 0 sg13g2_buf_1

.control
save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) vdd#branch vmax#branch vret#branch v(vdd) v(vmax) v(vret) v(rdy) v(xmacro.vnw) v(xmacro.vwl) v(xmacro.xcol0.vcs) v(xmacro.wl0) v(xmacro.wl1) v(xmacro.wl2) v(xmacro.wl3) v(xmacro.wl4) v(xmacro.wl5) v(xmacro.wl6) v(xmacro.wl7) v(xmacro.wl8) v(xmacro.wl9) v(xmacro.wl10) v(xmacro.wl11) v(xmacro.wl12) v(xmacro.wl13) v(xmacro.wl14) v(xmacro.wl15) v(xmacro.rwl)
let tstop = stop_ns*1e-9
let access = first_access_ns*1e-9
foreach run 0 1
  alterparam order=$run
  reset
  tran 0.1n $&tstop 0 1n
  let firston = 220e-9 + $run*220e-9
  let secondon = 440e-9 - $run*220e-9
  * pin currents in each partial supply state, after it has settled
  let from = 120e-9
  let to = 220e-9
  meas tran alone_vdd avg i(VDD) from=$&from to=$&to
  meas tran alone_vmax avg i(VMAX) from=$&from to=$&to
  meas tran alone_vret avg i(VRET) from=$&from to=$&to
  let from = 340e-9
  let to = 440e-9
  meas tran partial_vdd avg i(VDD) from=$&from to=$&to
  meas tran partial_vmax avg i(VMAX) from=$&from to=$&to
  meas tran partial_vret avg i(VRET) from=$&from to=$&to

  * highest wordline before the first access
  let wlhigh = 0
  foreach wordline xmacro.wl0 xmacro.wl1 xmacro.wl2 xmacro.wl3 xmacro.wl4 xmacro.wl5 xmacro.wl6 xmacro.wl7 xmacro.wl8 xmacro.wl9 xmacro.wl10 xmacro.wl11 xmacro.wl12 xmacro.wl13 xmacro.wl14 xmacro.wl15 xmacro.rwl
    meas tran peak max v($wordline) from=0 to=$&access
    if peak gt wlhigh
      let wlhigh = peak
    end
  end

  * well against every p+ rail inside it, over the whole run
  let below = max(v(vmax), v(vdd))
  let below = max(below, v(vret))
  let below = max(below, v(xmacro.xcol0.vcs))
  let below = max(below, v(xmacro.vwl))
  let well = v(xmacro.vnw) - below
  let wellmin = vecmin(well)

  * RDY while a rail is still absent
  let ready = secondon + 20e-9
  meas tran rdyhigh max v(rdy) from=0 to=$&ready

  print alone_vdd alone_vmax alone_vret partial_vdd partial_vmax partial_vret wlhigh wellmin rdyhigh > startup_$run.txt
  linearize v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
  wrdata startup_$run.dat v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
end
.endc
.end
