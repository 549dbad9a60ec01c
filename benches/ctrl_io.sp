* ctrl_io: controller cosim through its analog pins

.include ../spice/dr_ctrl_io.sp

vsupply vdd 0 {vdd}

* clock: 50 MHz, rises at 10 ns + 20k ns, falls at 20 ns + 20k ns
vclock clock_source 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)

* control inputs, each changed 5 ns before a CLK rise
* reset to 45 ns with CE and WE high, VMAX_OK from 125 ns, write at 190 ns,
* read at 210 ns, retention request with CE high at 230 ns (deferred),
* retention at 250 ns, accesses refused at 270 and 290 ns, RET_REQ low at
* 310 ns, RDY at the 320 ns fall, read at 330 ns, VMAX_GOOD low at 345 ns
vreset reset_source 0 pwl(0 0 45n 0 45.1n {vdd})
vvmax vmax_source 0 pwl(0 0 125n 0 125.1n {vdd})
vgood good_source 0 pwl(0 {vdd} 345n {vdd} 345.1n 0)
vce ce_source 0 pwl(0 {vdd} 125n {vdd} 125.1n 0 185n 0 185.1n {vdd} 245n {vdd} 245.1n 0
+ 265n 0 265.1n {vdd} 305n {vdd} 305.1n 0 325n 0 325.1n {vdd})
vwe we_source 0 pwl(0 {vdd} 125n {vdd} 125.1n 0 185n 0 185.1n {vdd} 205n {vdd} 205.1n 0
+ 265n 0 265.1n {vdd} 305n {vdd} 305.1n 0)
vret ret_source 0 pwl(0 0 225n 0 225.1n {vdd} 305n {vdd} 305.1n 0)

* input drivers
* buf_2: the same cell that drives every digital input of the macro
xclock clk clock_source vdd 0 sg13g2_buf_2
xreset rst_n reset_source vdd 0 sg13g2_buf_2
xce ce ce_source vdd 0 sg13g2_buf_2
xwe we we_source vdd 0 sg13g2_buf_2
xret ret_req ret_source vdd 0 sg13g2_buf_2
xvmax vmax_ok vmax_source vdd 0 sg13g2_buf_2
xgood vmax_good good_source vdd 0 sg13g2_buf_2

xdut clk rst_n ce we ret_req vmax_ok vmax_good ena wr ret rdy vdd 0 dr_ctrl_io

* estimated wire loads
cena ena 0 20f
cwr wr 0 20f
cret ret 0 20f
crdy rdy 0 20f

.control
save v(vdd) v(clk) v(ena) v(wr) v(ret) v(rdy)
tran 50p 400n

meas tran supply find v(vdd) at=1n
let low = 0.2 * supply
let high = 0.8 * supply
let fails = 0

* outputs 0 in reset with CE and WE high
meas tran ena_reset find v(ena) at=38n
meas tran wr_reset find v(wr) at=38n
meas tran ret_reset find v(ret) at=38n
meas tran rdy_reset find v(rdy) at=38n
let fails = fails + (ena_reset gt low) + (wr_reset gt low) + (ret_reset gt low) + (rdy_reset gt low)

* RESET held while VMAX_OK is low
meas tran ena_novmax max v(ena) from=46n to=125n
meas tran wr_novmax max v(wr) from=46n to=125n
meas tran rdy_early max v(rdy) from=46n to=179.5n
let fails = fails + (ena_novmax gt low) + (wr_novmax gt low) + (rdy_early gt low)

* RDY rises at the CLK fall of the WAKE cycle (180 ns)
meas tran rdy_woken find v(rdy) at=181.5n
let fails = fails + (rdy_woken lt high)

* WR from CLK rise to CLK fall of the write at 190 ns
meas tran wr_before find v(wr) at=189.9n
meas tran wr_start find v(wr) at=191.5n
meas tran wr_end find v(wr) at=199.9n
meas tran wr_after find v(wr) at=201.5n
meas tran ena_write find v(ena) at=195n
let fails = fails + (wr_before gt low) + (wr_start lt high) + (wr_end lt high) + (wr_after gt low) + (ena_write lt high)

* no WR pulse in the read after the write, nor in the deferring read
meas tran wr_read max v(wr) from=202n to=249n
let fails = fails + (wr_read gt low)

* retention request with CE high deferred at 230 ns
meas tran ret_deferred find v(ret) at=235n
meas tran rdy_deferred find v(rdy) at=235n
let fails = fails + (ret_deferred gt low) + (rdy_deferred lt high)

* RET at the 250 ns rise, accesses refused in retention
meas tran ret_entered find v(ret) at=251.5n
meas tran rdy_retained max v(rdy) from=251.5n to=320n
meas tran ena_retained max v(ena) from=251.5n to=320n
meas tran wr_retained max v(wr) from=251.5n to=320n
let fails = fails + (ret_entered lt high) + (rdy_retained gt low) + (ena_retained gt low) + (wr_retained gt low)

* RET low at the 310 ns rise, RDY at the 320 ns fall, read at 330 ns
meas tran ret_left find v(ret) at=311.5n
meas tran rdy_rewoken find v(rdy) at=321.5n
meas tran ena_read find v(ena) at=335n
let fails = fails + (ret_left gt low) + (rdy_rewoken lt high) + (ena_read lt high)

* VMAX_GOOD low at 345 ns: seen and RDY low at the 370 ns rise
meas tran rdy_unseen find v(rdy) at=368n
meas tran rdy_dropped find v(rdy) at=372n
meas tran ena_dropped find v(ena) at=375n
let fails = fails + (rdy_unseen lt high) + (rdy_dropped gt low) + (ena_dropped gt low)

echo "ctrl_failures = $&fails"

* edge delays through the bridges, the RTL and the output cells
let half = supply / 2
meas tran rdy_delay trig v(clk) val=$&half fall=9 targ v(rdy) val=$&half rise=1
meas tran wr_width trig v(wr) val=$&half rise=1 targ v(wr) val=$&half fall=1
meas tran ret_delay trig v(clk) val=$&half rise=13 targ v(ret) val=$&half rise=1
let rdy_delay_ps = rdy_delay * 1e12
let wr_width_ns = wr_width * 1e9
let ret_delay_ps = ret_delay * 1e12
echo "rdy_delay_ps = $&rdy_delay_ps"
echo "wr_width_ns = $&wr_width_ns"
echo "ret_delay_ps = $&ret_delay_ps"
.endc
.end
