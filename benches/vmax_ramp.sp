* vmax_ramp: selector and controller on a slow VMAX ramp

.include ../spice/dr_vsel.sp
.include ../spice/dr_vslice.sp
.include ../spice/dr_ctrl_io.sp

* VDD first, then VMAX from 0 to its level over 10 us, as a regulator
* brings it up. The chip's supply monitor raises VMAX_GOOD once VMAX is
* inside 1.14 to 1.26 V; tgood is that instant for the ramp below.
.param tvmax=1u ramp=10u tgood=11.2u edge=100p

* supplies
VRET vret 0 pwl(0 0 0.1u {vret})
VDD vdd 0 pwl(0 0 0.2u 0 0.4u {vdd})
VMAX vmax 0 pwl(0 0 {tvmax} 0 {tvmax+ramp} {vmax})
VSS vss 0 0

* clock, 50 MHz: rises at 10 ns + 20k ns
VCLK clk_source 0 pulse(0 {vdd} 10n {edge} {edge} 9.9n 20n)
* reset released at 0.5 us with VDD up
VRST rst_source 0 pwl(0 0 0.505u 0 {0.505u+edge} {vdd})
* CE always high, a write every other cycle
VCE ce_source 0 {vdd}
VWE we_source 0 pulse(0 {vdd} 5n {edge} {edge} 19.9n 40n)
VRETREQ ret_req_source 0 0
VGOOD good_source 0 pwl(0 0 {tgood} 0 {tgood+edge} {vdd})

* input drivers, as the chip drives them
XBCLK clk clk_source vdd 0 sg13g2_buf_2
XBRST rst_n rst_source vdd 0 sg13g2_buf_2
XBCE ce ce_source vdd 0 sg13g2_buf_2
XBWE we we_source vdd 0 sg13g2_buf_2
XBRETREQ ret_req ret_req_source vdd 0 sg13g2_buf_2
XBGOOD vmax_good good_source vdd 0 sg13g2_buf_2

* controller and selector
XCTRL clk rst_n ce we ret_req vmaxok vmax_good ena wr ret rdy vdd 0 dr_ctrl_io
XSEL wr ret vdd vmax vret vss vwl vnw smax_b svdd_b sret_b vmaxok dr_vsel

* estimated n-well capacitance of 272 cells and the periphery
CWELL vnw 0 200f
* estimated gate-line wires
CWIREMAX smax_b 0 30f
CWIREVDD svdd_b 0 30f
CWIRERET sret_b 0 30f
* wordline rail: 17 shifters and drivers (estimated)
CVWL vwl 0 60f
* controller output wires to the macro
CENA ena 0 20f
CRDY rdy 0 20f

.include selector_slices.inc

.control
save v(vdd) v(vmax) v(clk) v(ena) v(rdy) v(vmaxok)
* 1 ns steps at most: at 2 ns VMAXOK never rose at tt
tran 0.2n 14u 0 1n

* an access is a CLK rise with ENA high; one with VMAX under 1.14 V is a fault
* Where the corner's VMAX is 1.14 V itself the settled pin reads a rounding
* below it, so the bound sits 0.1 mV under 1.14 V (0.9 ns of the ramp).
meas tran supply find v(vdd) at=13.9u
let half = supply / 2
let below = 0
let within = 0
let first_vmax = 0
let rise = 10n
while rise < 13.99u
  let sample = rise + 0.5n
  meas tran enable find v(ena) at=$&sample
  meas tran level find v(vmax) at=$&sample
  if enable > half
    if level < 1.1399
      let below = below + 1
    else
      if within = 0
        let first_vmax = level
      end
      let within = within + 1
    end
  end
  let rise = rise + 20n
end
* a run with no access at all is a fault too: the bench would prove nothing
let faults = below + (within = 0)
echo "accesses_below_range = $&below"
echo "accesses_in_range = $&within"
echo "first_access_vmax_v = $&first_vmax"
echo "vmax_ramp_faults = $&faults"

* where the selector's own flag rises
meas tran vmaxok_rise when v(vmaxok)=$&half rise=1
meas tran vmaxok_rise_vmax_v find v(vmax) at=vmaxok_rise
.endc
.end
