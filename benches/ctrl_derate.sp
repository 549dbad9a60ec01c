ctrl_derate: kit cell delay at VDD 0.8 V against the slow Liberty point
* The kit's Liberty stops at 1.08 V. This chain of fanout-of-4 inverters
* gives the factor by which the controller's cells slow down at VDD 0.8 V,
* slow process, against the slow Liberty's 1.08 V and 125 C. Run by hand:
*   SPICE_USERINIT_DIR=... ngspice -b benches/ctrl_derate.sp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param supply=1.08

* stage with three extra loads: fanout of 4
.subckt fo4 in out vdd
XDRIVE out in vdd 0 sg13g2_inv_1
XLOAD1 l1 out vdd 0 sg13g2_inv_1
XLOAD2 l2 out vdd 0 sg13g2_inv_1
XLOAD3 l3 out vdd 0 sg13g2_inv_1
.ends

VDD vdd 0 {supply}
VIN in 0 pulse(0 {supply} 1n 50p 50p 20n 40n)
XS1 in n1 vdd fo4
XS2 n1 n2 vdd fo4
XS3 n2 n3 vdd fo4
XS4 n3 n4 vdd fo4
XS5 n4 n5 vdd fo4
XS6 n5 n6 vdd fo4
XS7 n6 n7 vdd fo4
XS8 n7 n8 vdd fo4
XS9 n8 n9 vdd fo4
XS10 n9 n10 vdd fo4

.control
set noaskquit
* slow Liberty point, then VDD 0.8 V at both temperature ends
let points = 3
let supplies = vector(3)
let temperatures = vector(3)
let supplies[0] = 1.08
let temperatures[0] = 125
let supplies[1] = 0.8
let temperatures[1] = 125
let supplies[2] = 0.8
let temperatures[2] = -40
let delays = vector(3)
let index = 0
while index < points
  let value = supplies[index]
  alterparam supply = $&value
  let celsius = temperatures[index]
  reset
  option temp = $&celsius
  tran 5p 30n
  let half = value/2
  * eight stages between n1 and n9, both edges
  meas tran rise_start when v(n1)=$&half rise=1
  meas tran rise_end when v(n9)=$&half rise=1
  meas tran fall_start when v(n1)=$&half fall=1
  meas tran fall_end when v(n9)=$&half fall=1
  let delays[index] = ((rise_end-rise_start)+(fall_end-fall_start))/16*1e12
  let stage = delays[index]
  echo "stage_ps at $&value V, $&celsius C = $&stage"
  let index = index + 1
end
let hot_factor = delays[1]/delays[0]
let cold_factor = delays[2]/delays[0]
echo "slowdown_0v8_125c = $&hot_factor"
echo "slowdown_0v8_m40c = $&cold_factor"
.endc
.end
