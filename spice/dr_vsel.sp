* dr_vsel: cell-supply selector

.subckt dr_vsel WR RET VDD VMAX VRET VSS VWL VNW SMAX_B SVDD_B SRET_B VMAXOK

* The n-well VNW sits on VMAX while VMAX is above both other rails, and
* otherwise on VALT, which is VDD while VDD counts as present and else
* VRET. Two current comparators make the choices: a pMOS whose gate sits
* one diode drop below the rail it is compared with, against mirror sinks,
* so each hand-over falls within a few tens of mV of the crossing, where a
* gate-to-source comparison would miss it by a threshold. Every ratio is a
* count of equal devices, since here both the length and the width of a
* device move its threshold.

* reference: the higher of VDD and VRET, one diode drop down
* A diode whose rail is the lower one carries nothing. The diodes and the
* pMOS copies of them sit in the small VALT well, so that none sees body
* bias from the main well.
* 1 x 0.5 um: pair offset about 3 mV (one sigma)
XMREFVDD CREF CREF VDD VALT sg13_lv_pmos w=1u l=0.5u
XMREFRET CREF CREF VRET VALT sg13_lv_pmos w=1u l=0.5u

* reference current
* Low while VDD is present and VMAX holds the well, the state of every
* operating mode, so that retention pays little for the comparator. Raised
* while VDD is absent or VALT holds the well, where a power-up or a
* power-down may ramp VMAX in tens of ns. The comparator's ratios scale
* with it, so its trip points stay put.
* The short device on top keeps the long channel, and the VRET ramp
* coupled through it, off CREF.
* 80 um long on the always-on VRET gate
XMREFCAS CREF VRET REFSINK VSS sg13_lv_nmos w=0.15u l=0.13u
XMREFSINK1 REFSINK VRET REFMID VSS sg13_lv_nmos w=0.15u l=40u
XMREFSINK2 REFMID VRET VSS VSS sg13_lv_nmos w=0.15u l=40u
* 20 um long: 0.24 to 0.36 uA more while VALT holds the well, for the take
XMBOOSTUP CREF BOOSTEN BOOSTUP VSS sg13_lv_nmos w=0.3u l=0.13u
XMBOOSTUPL BOOSTUP VRET VSS VSS sg13_lv_nmos w=0.15u l=20u
* BOOSTEN follows UP_B over some 10 to 100 ns
* A step in the reference current moves the comparing pMOS at once and the
* sinks only through NBIAS, so a boost that stopped with the take could undo
* it. On a slow VMAX ramp the two chased each other until the time step
* collapsed (vsel bench, four corners of five).
* 3 um long, into 20 fF of MIM
XMBOOSTENP BOOSTEN CMPD VALT VALT sg13_lv_pmos w=0.15u l=3u
XMBOOSTENN BOOSTEN CMPD VSS VSS sg13_lv_nmos w=0.15u l=3u
XCBOOSTEN BOOSTEN VSS cap_cmim w=4u l=3.4u
* 20 um long: 0.24 to 0.36 uA more while VDD is absent, for a fast release
* with VMAX on the well, where this current flows from VMAX
XMBOOSTVDD CREF VLOW BOOSTVDD VSS sg13_lv_nmos w=0.3u l=0.13u
XMBOOSTVDDL BOOSTVDD VRET VSS VSS sg13_lv_nmos w=0.15u l=20u

* sink bias: the reference current onto NBIAS
* One copy on each rail, so the copy follows whichever diode conducts.
* The sinks are short mirror devices, since a long sink in triode would put
* its whole channel on the node it pulls.
XMBIASVDD NBIAS CREF VDD VALT sg13_lv_pmos w=1u l=0.5u
XMBIASRET NBIAS CREF VRET VALT sg13_lv_pmos w=1u l=0.5u
XMBIAS NBIAS NBIAS VSS VSS sg13_lv_nmos w=0.3u l=0.5u

* VMAX against the higher rail
* Four diode copies against two reference sinks: VMAX keeps the well until
* it falls some 20 to 35 mV below the higher rail, and with two more sinks,
* while VALT holds the well, takes it back as it passes that rail. An equal
* count trips where the rails meet at any current, so the take holds with
* VMAX only 40 mV above VDD at every corner.
* each matched to a diode; their well follows VMAX at both crossings
XMCMP1 CMP CREF VMAX VNW sg13_lv_pmos w=1u l=0.5u
XMCMP2 CMP CREF VMAX VNW sg13_lv_pmos w=1u l=0.5u
XMCMP3 CMP CREF VMAX VNW sg13_lv_pmos w=1u l=0.5u
XMCMP4 CMP CREF VMAX VNW sg13_lv_pmos w=1u l=0.5u
* two reference sinks
XMCMPSINK1 CMP NBIAS VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XMCMPSINK2 CMP NBIAS VSS VSS sg13_lv_nmos w=0.3u l=0.5u
* two more while VALT holds the well
XMCMPHYSW CMP UP_B CMPHY VSS sg13_lv_nmos w=0.6u l=0.13u
XMCMPHY1 CMPHY NBIAS VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XMCMPHY2 CMPHY NBIAS VSS VSS sg13_lv_nmos w=0.3u l=0.5u

* well switch stages
* All but UP run on VALT, since VNW follows a falling VMAX until the
* hand-over and cannot power its own release. n wider than p from the
* second stage: they must switch fast on a 0.665 V VALT at sf_cold.
* small input, since the sinks alone slew CMP
XMUP1P CMPB CMP VALT VALT sg13_lv_pmos w=0.5u l=0.13u
XMUP1N CMPB CMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* on VNW, so that UP holds the VALT switch off once VMAX has the well
XMUP2P UP CMPB VNW VNW sg13_lv_pmos w=0.6u l=0.13u
XMUP2N UP CMPB VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XMUP3P CMPD CMPB VALT VALT sg13_lv_pmos w=1u l=0.13u
XMUP3N CMPD CMPB VSS VSS sg13_lv_nmos w=1.5u l=0.13u
* drives the 12 um well switch
XMUP4P UP_B CMPD VALT VALT sg13_lv_pmos w=3u l=0.13u
XMUP4N UP_B CMPD VSS VSS sg13_lv_nmos w=4u l=0.13u

* well switches
* 12 um: VNW also feeds the gate drivers, whose edges draw from it
XMHIMAX VNW UP_B VMAX VNW sg13_lv_pmos w=12u l=0.13u
* 4 um: recharges the well within a few ns after VMAX lets it go
XMHIALT VNW UP VALT VNW sg13_lv_pmos w=4u l=0.13u
* UP held low while VMAX is absent, whatever the well stages do
* They come up slowly on a 0.665 V VALT at ss_cold, and left the well 0.43 V
* below VRET for 60 ns after a cold power-up from VRET alone. The detector
* runs on VRET and lets go once VMAX is a threshold below VRET, well before
* any take.
* minimum: one gate, no timing
XMVMOFFP VMOFF VMAX VRET VALT sg13_lv_pmos w=0.15u l=0.13u
XMVMOFFN VMOFF VMAX VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* 0.6 um: holds UP against the VNW-level stage's pMOS at ss_cold
XMUPOFF UP VMOFF VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* VDD against VRET
* Each copy of the VRET diode carries VRET's share of the reference, which
* falls off steeply once VDD passes VRET. Two copies against one reference
* sink count VDD as present above VRET; a third, while VDD counts as absent,
* makes it pass VRET by some 25 mV first. VDD counts as present only
* where its logic and the mode shifters work, so the selector never acts on
* a half-powered mode input, and no current flows here once VDD is up.
XMVLOW1 VLOW CREF VRET VALT sg13_lv_pmos w=1u l=0.5u
XMVLOW2 VLOW CREF VRET VALT sg13_lv_pmos w=1u l=0.5u
XMVLOWSW VLOWHY VDDGOOD VRET VALT sg13_lv_pmos w=1u l=0.13u
XMVLOW3 VLOW CREF VLOWHY VALT sg13_lv_pmos w=1u l=0.5u
* one reference sink
XMVLOWSINK VLOW NBIAS VSS VSS sg13_lv_nmos w=0.3u l=0.5u
* VDD far below VRET counts as absent at once
* A fast VDD fall leaves CREF high for a while, and the copies weak, so
* this holds VLOW up once VDD is a threshold below VRET.
XMVLOWOFF VLOW VDD VRET VALT sg13_lv_pmos w=0.3u l=0.13u
* VLOW at VRET level, VDDGOOD at VALT level
XMVGOODP VDDGOOD VLOW VALT VALT sg13_lv_pmos w=0.5u l=0.13u
XMVGOODN VDDGOOD VLOW VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* VALT switches
* 2 um: carry the well's recharge and the well stages' edges
XMALTVDD VALT VLOW VDD VALT sg13_lv_pmos w=2u l=0.13u
* On while VDD counts as absent: the gate is at VALT level, so at 0 while
* VALT itself comes up from VRET alone.
XMALTRET VALT VDDGOOD VRET VALT sg13_lv_pmos w=2u l=0.13u

* live latch
* A latch, because a VNW-level inverter of VDD would leak through its pMOS
* whenever VDD sits below VMAX.
* weak keepers, so the 0.665 V reset gate wins at sf_cold
XMLIVEP LIVE LIVE_B VNW VNW sg13_lv_pmos w=0.15u l=1u
XMLIVEBP LIVE_B LIVE VNW VNW sg13_lv_pmos w=0.15u l=1u
* weak pull-down: in retention and during a write the set stack is off,
* and LIVE_B alone drifted up to VMAXOK's trip within 0.6 ms at tt
* Only on this side: a pull-down of LIVE as well made a full latch that
* stalled the startup run at sf_cold on VRET alone.
XMLIVEBN LIVE_B LIVE VSS VSS sg13_lv_nmos w=0.15u l=1u
* set once VMAX holds the well, VDD counts as present and both shifters
* show the read state
XMSET1 LIVE_B VDDGOOD SET1 VSS sg13_lv_nmos w=0.5u l=0.13u
XMSET2 SET1 UP SET2 VSS sg13_lv_nmos w=0.5u l=0.13u
XMSET3 SET2 WRITE_B SET3 VSS sg13_lv_nmos w=0.5u l=0.13u
XMSET4 SET3 HOLD_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* reset by VDD absent (VRET-level gate, so wide) or VMAX letting the well go
XMRESET1 LIVE VLOW VSS VSS sg13_lv_nmos w=1u l=0.13u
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
* VWL on VDD while not live, so the row shifters power up with the decoder
* and VWL never steps under them once the selector goes live
* 1 um: VWL follows a 20 ns VDD ramp
XMWLIDLE VWL LIVE VDD VNW sg13_lv_pmos w=1u l=0.13u

.ends dr_vsel
