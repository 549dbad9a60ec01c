* dr_vsel: cell-supply selector

.subckt dr_vsel WR RET VDD VMAX VRET VSS VWL VNW SMAX_B SVDD_B SRET_B VMAXOK

* well rail from the highest supply
* wide: VNW also feeds the gate drivers, whose edges draw from it
XMHIMAX VNW UP_B VMAX VNW sg13_lv_pmos w=12u l=0.13u
* VDD path carries only leakage and the comparator bias
XMHIVDD1 HIVDD VDDOFF VDD VNW sg13_lv_pmos w=0.5u l=0.13u
XMHIVDD2 VNW UP HIVDD VNW sg13_lv_pmos w=0.5u l=0.13u
* VRET path: 3 um, so it holds the well up while the falling VMAX still has it
XMHIRET1 HIRET VDD VRET VNW sg13_lv_pmos w=3u l=0.13u
XMHIRET2 VNW VMAX HIRET VNW sg13_lv_pmos w=3u l=0.13u

* compare VMAX with the well rail
* VMAX takes the well only once it is near the rail it replaces, so the
* well never falls below VDD or VRET while VMAX ramps up.
* The bias stops once VMAX is up, so no current flows in any settled state.
* reference diode, matched to the comparing device
XMREF REF REF VNW VNW sg13_lv_pmos w=0.3u l=0.13u
* long sinks: bias flows only while VMAX ramps
XMREFSINK REF UP_B REFMID VSS sg13_lv_nmos w=0.15u l=2u
XMREFGATE REFMID VMAX VSS VSS sg13_lv_nmos w=0.15u l=2u
* eight times the diode: trips 75 to 190 mV below the well rail
* (vsel bench, all five corners, schematic)
XMCOMPARE UP REF VMAX VNW sg13_lv_pmos w=2.4u l=0.13u
XMUPSINK UP UP_B VSS VSS sg13_lv_nmos w=0.15u l=2u
* minimum keeper holds UP once the bias is off
XMUPKEEP UP UP_B VMAX VNW sg13_lv_pmos w=0.15u l=0.13u
* small inverter, static load only
XMUPBP UP_B UP VNW VNW sg13_lv_pmos w=0.3u l=0.13u
XMUPBN UP_B UP VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* release the well when VMAX falls under VDD
* Without this a VMAX power-down with VDD up leaves UP set at cold, and
* every VDD switch conducts into the falling VMAX pin.
* 1 um each: must overpower the UP_B inverter once VMAX is a threshold below VDD
XMDROP1 DROPMID VMAX VDD VNW sg13_lv_pmos w=1u l=0.13u
XMDROP2 UP_B VDDOFF DROPMID VNW sg13_lv_pmos w=1u l=0.13u
* The same release against VRET while VDD is absent, through the VRET well
* path. Without it UP keeps the well on the falling VMAX pin, and VRET feeds
* that pin through the well once VMAX is gone.
* 4 um: the wider, the sooner it beats the UP_B inverter as VMAX falls
XMDROPRET UP_B VMAX HIRET VNW sg13_lv_pmos w=4u l=0.13u

* VDD detector on the always-on rail
* minimum: drives two gates and switches only at power-up
XMVDDOFFP VDDOFF VDD VRET VNW sg13_lv_pmos w=0.15u l=0.13u
XMVDDOFFN VDDOFF VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* live latch
* A latch, because a VNW-level inverter of VDD would leak through its pMOS
* whenever VDD sits below VMAX.
* weak keepers, so the 0.665 V reset gate wins at sf_cold
XMLIVEP LIVE LIVE_B VNW VNW sg13_lv_pmos w=0.15u l=1u
XMLIVEBP LIVE_B LIVE VNW VNW sg13_lv_pmos w=0.15u l=1u
* set when VDD and UP are both present
XMSET1 LIVE_B VDD SETMID VSS sg13_lv_nmos w=0.5u l=0.13u
XMSET2 SETMID UP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* reset by VDD absent (VRET-level gate, so wide) or VMAX absent
XMRESET1 LIVE VDDOFF VSS VSS sg13_lv_nmos w=1u l=0.13u
XMRESET2 LIVE UP_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* ready flag at the VDD level
* small: one buffer input
XMOKP VMAXOK LIVE_B VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMOKN VMAXOK LIVE_B VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* input complements
* sized for the 3 um shifter gates they drive
XMWRP WR_B WR VDD VDD sg13_lv_pmos w=2u l=0.13u
XMWRN WR_B WR VSS VSS sg13_lv_nmos w=1u l=0.13u
XMRETP RET_B RET VDD VDD sg13_lv_pmos w=2u l=0.13u
XMRETN RET_B RET VSS VSS sg13_lv_nmos w=1u l=0.13u

* write shifter
* The series pMOS gated by the VDD-level input starves the side being pulled
* down, so the 3 um nMOS flips it at sf_cold with a 0.8 V gate against 1.26 V.
* 1 um pull-ups drive the 4 um driver gates
XMWSP1 WTOP1 WR VNW VNW sg13_lv_pmos w=1u l=0.13u
XMWXP1 WRITE_B WRITE WTOP1 VNW sg13_lv_pmos w=1u l=0.13u
XMWN1 WRITE_B WR VSS VSS sg13_lv_nmos w=3u l=0.13u
XMWSP2 WTOP2 WR_B VNW VNW sg13_lv_pmos w=1u l=0.13u
XMWXP2 WRITE WRITE_B WTOP2 VNW sg13_lv_pmos w=1u l=0.13u
XMWN2 WRITE WR_B VSS VSS sg13_lv_nmos w=3u l=0.13u

* retention shifter
* same sizes as the write shifter
XMHSP1 HTOP1 RET VNW VNW sg13_lv_pmos w=1u l=0.13u
XMHXP1 HOLD_B HOLD HTOP1 VNW sg13_lv_pmos w=1u l=0.13u
XMHN1 HOLD_B RET VSS VSS sg13_lv_nmos w=3u l=0.13u
XMHSP2 HTOP2 RET_B VNW VNW sg13_lv_pmos w=1u l=0.13u
XMHXP2 HOLD HOLD_B HTOP2 VNW sg13_lv_pmos w=1u l=0.13u
XMHN2 HOLD RET_B VSS VSS sg13_lv_nmos w=3u l=0.13u

* driver footer
* Each gate line below is a NAND of its mode and the other lines, so it
* falls only once they are high. The feedback pMOS are strong against the
* four-high stack, which puts that threshold near VNW - |Vtp| and makes the
* break-before-make. LIVE low turns the footer off, the hold pMOS keep the
* read and write lines at VNW, and the retention line falls after them.
* 8 um: shared by every stack, so it adds little to the fall
XMFOOT FOOT LIVE VSS VSS sg13_lv_nmos w=8u l=0.13u

* read switch gate
* 4 um pull-ups: 17 read switches and 30 fF of wire must turn off first
XMMAXP1 SMAX_B WRITE_B VNW VNW sg13_lv_pmos w=4u l=0.13u
XMMAXP2 SMAX_B HOLD_B VNW VNW sg13_lv_pmos w=4u l=0.13u
* feedback pMOS set the break-before-make threshold
XMMAXP3 SMAX_B SVDD_B VNW VNW sg13_lv_pmos w=1.5u l=0.13u
XMMAXP4 SMAX_B SRET_B VNW VNW sg13_lv_pmos w=3u l=0.13u
* 4 um stack, latest input on top
XMMAXN1 SMAX_B SVDD_B MAXN1 VSS sg13_lv_nmos w=4u l=0.13u
XMMAXN2 MAXN1 SRET_B MAXN2 VSS sg13_lv_nmos w=4u l=0.13u
XMMAXN3 MAXN2 HOLD_B MAXN3 VSS sg13_lv_nmos w=4u l=0.13u
XMMAXN4 MAXN3 WRITE_B FOOT VSS sg13_lv_nmos w=4u l=0.13u

* write switch gate, also the wordline rail's VMAX switch
* 4 um pull-up for 17 write switches, the VMAX wordline switch and wire
XMVDDP1 SVDD_B WRITE VNW VNW sg13_lv_pmos w=4u l=0.13u
* feedback pMOS set the break-before-make threshold
XMVDDP2 SVDD_B SMAX_B VNW VNW sg13_lv_pmos w=1.5u l=0.13u
XMVDDP3 SVDD_B SRET_B VNW VNW sg13_lv_pmos w=1.5u l=0.13u
XMVDDP4 SVDD_B WVDD_B VNW VNW sg13_lv_pmos w=1.5u l=0.13u
* 4 um stack, latest input on top
XMVDDN1 SVDD_B SMAX_B VDDN1 VSS sg13_lv_nmos w=4u l=0.13u
XMVDDN2 VDDN1 WVDD_B VDDN2 VSS sg13_lv_nmos w=4u l=0.13u
XMVDDN3 VDDN2 SRET_B VDDN3 VSS sg13_lv_nmos w=4u l=0.13u
XMVDDN4 VDDN3 WRITE FOOT VSS sg13_lv_nmos w=4u l=0.13u

* retention switch gate
* 3 um pull-up: this line must rise fast on wake, ahead of the read switch
XMRETP1 SRET_B HOLD RETTOP VNW sg13_lv_pmos w=3u l=0.13u
* 6 um header, off until live: HOLD is undefined without VDD
XMRETLIVE RETTOP LIVE_B VNW VNW sg13_lv_pmos w=6u l=0.13u
* feedback pMOS set the break-before-make threshold
XMRETP2 SRET_B SMAX_B VNW VNW sg13_lv_pmos w=0.6u l=0.13u
XMRETP3 SRET_B SVDD_B VNW VNW sg13_lv_pmos w=0.6u l=0.13u
* 1.5 um stack: the retention switches are untimed
XMRETN1 SRET_B SMAX_B RETN1 VSS sg13_lv_nmos w=1.5u l=0.13u
XMRETN2 RETN1 SVDD_B RETN2 VSS sg13_lv_nmos w=1.5u l=0.13u
XMRETN3 RETN2 HOLD FOOT VSS sg13_lv_nmos w=1.5u l=0.13u
* VCS on VRET while not live
* Open switches would leave VCS charged near VMAX, and the well then falls
* below it when VMAX goes. Once the other two lines are high this pulls the
* retention line low, so VCS settles on VRET, the lowest rail.
* long and narrow: slow, so the read and write lines are well off first
XMRETIDLE RETN2 LIVE_B VSS VSS sg13_lv_nmos w=0.15u l=1u

* wordline rail VDD switch gate
* one 6 um gate to drive
XMWLP1 WVDD_B WRITE_B VNW VNW sg13_lv_pmos w=1u l=0.13u
* wide feedback and a weak stack: falls only once SVDD_B is near VNW
XMWLP2 WVDD_B SVDD_B VNW VNW sg13_lv_pmos w=2u l=0.13u
XMWLN1 WVDD_B SVDD_B WLN1 VSS sg13_lv_nmos w=0.6u l=0.13u
XMWLN2 WLN1 WRITE_B FOOT VSS sg13_lv_nmos w=0.6u l=0.13u

* hold the read and write gates off until live
* 0.3 um: only holds the lines against leakage while the footer is open
XMHOLDMAX SMAX_B LIVE VNW VNW sg13_lv_pmos w=0.3u l=0.13u
XMHOLDVDD SVDD_B LIVE VNW VNW sg13_lv_pmos w=0.3u l=0.13u
XMHOLDWL WVDD_B LIVE VNW VNW sg13_lv_pmos w=0.3u l=0.13u

* wordline rail
* 3 um: VWL within 20 mV of VMAX 0.26 ns after its gate edge
* (vsel bench, ss_cold, schematic)
XMWLMAX VWL SVDD_B VMAX VNW sg13_lv_pmos w=3u l=0.13u
* 6 um: holds VWL near VDD while a read wordline charges from it
XMWLVDD VWL WVDD_B VDD VNW sg13_lv_pmos w=6u l=0.13u
* weak pull-down, so no wordline can rise before the selector is live
XMWLLOW VWL LIVE_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u

.ends dr_vsel
