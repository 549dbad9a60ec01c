model_leak: each kind of block in the macro, alone and settled in retention
.include ../spice/dr_column.sp
.include ../spice/dr_rowdec.sp
.include ../spice/dr_replica.sp
.include ../spice/dr_vslice.sp
.include ../spice/dr_vsel.sp

* One instance of each subcircuit that dr_macro places, each on supply
* sources of its own. scripts/model_bench.py multiplies each block's pin
* currents by its count in dr_macro, and sets vdd, vmax, vret and the
* temperature of each grid point after the corner's.
* An input that another block drives in the macro comes from a source on that
* block's rail, and its current is counted there: the well and the switch
* gate lines on VMAX, the wordline rail and the precharge line on VDD, the
* replica's cell supply on VRET. Lines driven low come from VSS. Macro pins
* (CLK, ENA, WE, WR, RET, A, D) come from the chip and are not counted, as in
* the iret bench. The clock is stopped, since ENA is low in retention.

* The run starts from an operating point with the .ic nodes held, so every
* block but the selector starts settled. Started with uic instead, the
* selector's reference crept for a microsecond and stopped the run with a
* time step too small (ff_hot, VDD 1.0 V, -40 C; ss_cold, 0.9 V, 125 C), and
* the decoder's inner nodes still moved at the end.
.param tsettle=1u tmiddle=1.5u tstop=2u
.csparam settle_at={tsettle} middle_at={tmiddle} stop_at={tstop}

* macro pins from the chip: RET high, every other input low
VPINRET pin_ret 0 {vdd}

* drawn column, bit 0
VCOLVDD c_vdd 0 {vdd}
VCOLVMAX c_vmax 0 {vmax}
VCOLVRET c_vret 0 {vret}
VCOLVNW c_vnw 0 {vmax}
VCOLSMAX c_smax_b 0 {vmax}
VCOLSVDD c_svdd_b 0 {vmax}
VCOLPCH c_pch_b 0 {vdd}
XCOLUMN 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 c_q 0 c_pch_b 0 0 pin_ret
+ c_vmax c_vdd c_vret c_vnw c_smax_b c_svdd_b 0 0 dr_column
CCOLQ c_q 0 20f

* schematic column with the drawn column's wires, bits 1 to 15
VWIRVDD w_vdd 0 {vdd}
VWIRVMAX w_vmax 0 {vmax}
VWIRVRET w_vret 0 {vret}
VWIRVNW w_vnw 0 {vmax}
VWIRSMAX w_smax_b 0 {vmax}
VWIRSVDD w_svdd_b 0 {vmax}
VWIRPCH w_pch_b 0 {vdd}
XWIRED 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 w_q 0 w_pch_b 0 0 pin_ret
+ w_vmax w_vdd w_vret w_vnw w_smax_b w_svdd_b 0 0 dr_column_wired
CWIRQ w_q 0 20f

* row decoder: clock, address and wordline enable low
VROWVDD r_vdd 0 {vdd}
VROWVWL r_vwl 0 {vdd}
VROWVNW r_vnw 0 {vmax}
XROWS 0 0 0 0 0 0 r_vdd r_vwl r_vnw 0
+ r_wl0 r_wl1 r_wl2 r_wl3 r_wl4 r_wl5 r_wl6 r_wl7 r_wl8 r_wl9 r_wl10 r_wl11 r_wl12 r_wl13 r_wl14 r_wl15 r_rwl dr_rowdec
CROWWL0 r_wl0 0 10f
CROWWL1 r_wl1 0 10f
CROWWL2 r_wl2 0 10f
CROWWL3 r_wl3 0 10f
CROWWL4 r_wl4 0 10f
CROWWL5 r_wl5 0 10f
CROWWL6 r_wl6 0 10f
CROWWL7 r_wl7 0 10f
CROWWL8 r_wl8 0 10f
CROWWL9 r_wl9 0 10f
CROWWL10 r_wl10 0 10f
CROWWL11 r_wl11 0 10f
CROWWL12 r_wl12 0 10f
CROWWL13 r_wl13 0 10f
CROWWL14 r_wl14 0 10f
CROWWL15 r_wl15 0 10f
CROWRWL r_rwl 0 10f

* replica column and timing: clock, ENA and WE low, RWL low
VREPVDD t_vdd 0 {vdd}
VREPVCS t_vcs 0 {vret}
VREPVNW t_vnw 0 {vmax}
XTIMING 0 0 0 pin_ret 0 t_vcs t_vnw t_vdd 0 t_gclk t_wlen t_sae t_pch_b t_wen dr_replica
CREPGCLK t_gclk 0 30f
CREPWLEN t_wlen 0 30f
CREPSAE t_sae 0 30f
CREPPCH t_pch_b 0 30f
CREPWEN t_wen 0 30f

* replica column's slice
VSLIVDD s_vdd 0 {vdd}
VSLIVMAX s_vmax 0 {vmax}
VSLIVRET s_vret 0 {vret}
VSLIVNW s_vnw 0 {vmax}
VSLISMAX s_smax_b 0 {vmax}
VSLISVDD s_svdd_b 0 {vmax}
XRSLICE s_vcs s_vmax s_vdd s_vret s_vnw s_smax_b s_svdd_b 0 dr_vslice
CSLIVCS s_vcs 0 10f

* selector: WR low, RET rising at 2 ns
* It starts in the read state and takes retention from its own RET edge, as
* in the macro: with RET high from the start, the live latch fell with the
* first steps and floated, and the selector drew 12.8 uA from VMAX (tt,
* VDD 0.8 V, -40 C) against 0.3 uA once live.
VSELRET v_ret 0 pwl(0 0 2n 0 2.1n {vdd})
VSELVDD v_vdd 0 {vdd}
VSELVMAX v_vmax 0 {vmax}
VSELVRET v_vret 0 {vret}
XSEL 0 v_ret v_vdd v_vmax v_vret 0 v_vwl v_vnw v_smax_b v_svdd_b v_sret_b v_vmaxok dr_vsel
CSELVWL v_vwl 0 20f
CSELVNW v_vnw 0 40f
CSELSMAX v_smax_b 0 30f
CSELSVDD v_svdd_b 0 30f
CSELSRET v_sret_b 0 30f

* retention state: cells at VRET, bitlines low, latches set
.ic v(xcolumn.vcs)={vret} v(xcolumn.bl)=0 v(xcolumn.blb)=0
.ic v(xcolumn.xcell0_q)=0 v(xcolumn.xcell0_qb)={vret} v(xcolumn.xcell1_q)=0 v(xcolumn.xcell1_qb)={vret}
.ic v(xcolumn.xcell2_q)=0 v(xcolumn.xcell2_qb)={vret} v(xcolumn.xcell3_q)=0 v(xcolumn.xcell3_qb)={vret}
.ic v(xcolumn.xcell4_q)=0 v(xcolumn.xcell4_qb)={vret} v(xcolumn.xcell5_q)=0 v(xcolumn.xcell5_qb)={vret}
.ic v(xcolumn.xcell6_q)=0 v(xcolumn.xcell6_qb)={vret} v(xcolumn.xcell7_q)=0 v(xcolumn.xcell7_qb)={vret}
.ic v(xcolumn.xcell8_q)=0 v(xcolumn.xcell8_qb)={vret} v(xcolumn.xcell9_q)=0 v(xcolumn.xcell9_qb)={vret}
.ic v(xcolumn.xcell10_q)=0 v(xcolumn.xcell10_qb)={vret} v(xcolumn.xcell11_q)=0 v(xcolumn.xcell11_qb)={vret}
.ic v(xcolumn.xcell12_q)=0 v(xcolumn.xcell12_qb)={vret} v(xcolumn.xcell13_q)=0 v(xcolumn.xcell13_qb)={vret}
.ic v(xcolumn.xcell14_q)=0 v(xcolumn.xcell14_qb)={vret} v(xcolumn.xcell15_q)=0 v(xcolumn.xcell15_qb)={vret}
.ic v(xcolumn.xio_xdata_m)=0 v(xcolumn.xio_xdata_s)={vdd} v(xcolumn.xsense_qi)=0 v(xcolumn.xsense_qn)={vdd}
.ic v(xwired.vcs)={vret} v(xwired.bl)=0 v(xwired.blb)=0
.ic v(xwired.xcell0.q)=0 v(xwired.xcell0.qb)={vret} v(xwired.xcell1.q)=0 v(xwired.xcell1.qb)={vret}
.ic v(xwired.xcell2.q)=0 v(xwired.xcell2.qb)={vret} v(xwired.xcell3.q)=0 v(xwired.xcell3.qb)={vret}
.ic v(xwired.xcell4.q)=0 v(xwired.xcell4.qb)={vret} v(xwired.xcell5.q)=0 v(xwired.xcell5.qb)={vret}
.ic v(xwired.xcell6.q)=0 v(xwired.xcell6.qb)={vret} v(xwired.xcell7.q)=0 v(xwired.xcell7.qb)={vret}
.ic v(xwired.xcell8.q)=0 v(xwired.xcell8.qb)={vret} v(xwired.xcell9.q)=0 v(xwired.xcell9.qb)={vret}
.ic v(xwired.xcell10.q)=0 v(xwired.xcell10.qb)={vret} v(xwired.xcell11.q)=0 v(xwired.xcell11.qb)={vret}
.ic v(xwired.xcell12.q)=0 v(xwired.xcell12.qb)={vret} v(xwired.xcell13.q)=0 v(xwired.xcell13.qb)={vret}
.ic v(xwired.xcell14.q)=0 v(xwired.xcell14.qb)={vret} v(xwired.xcell15.q)=0 v(xwired.xcell15.qb)={vret}
.ic v(xwired.xio.xdata.m)=0 v(xwired.xio.xdata.s)={vdd} v(xwired.xsense.qi)=0 v(xwired.xsense.qn)={vdd}
.ic v(xrows.xa0.m)=0 v(xrows.xa0.s)={vdd} v(xrows.xa1.m)=0 v(xrows.xa1.s)={vdd}
.ic v(xrows.xa2.m)=0 v(xrows.xa2.s)={vdd} v(xrows.xa3.m)=0 v(xrows.xa3.s)={vdd}
.ic v(xrows.xrow0.x)={vdd} v(xrows.xrow0.y)=0 v(xrows.xrow1.x)={vdd} v(xrows.xrow1.y)=0
.ic v(xrows.xrow2.x)={vdd} v(xrows.xrow2.y)=0 v(xrows.xrow3.x)={vdd} v(xrows.xrow3.y)=0
.ic v(xrows.xrow4.x)={vdd} v(xrows.xrow4.y)=0 v(xrows.xrow5.x)={vdd} v(xrows.xrow5.y)=0
.ic v(xrows.xrow6.x)={vdd} v(xrows.xrow6.y)=0 v(xrows.xrow7.x)={vdd} v(xrows.xrow7.y)=0
.ic v(xrows.xrow8.x)={vdd} v(xrows.xrow8.y)=0 v(xrows.xrow9.x)={vdd} v(xrows.xrow9.y)=0
.ic v(xrows.xrow10.x)={vdd} v(xrows.xrow10.y)=0 v(xrows.xrow11.x)={vdd} v(xrows.xrow11.y)=0
.ic v(xrows.xrow12.x)={vdd} v(xrows.xrow12.y)=0 v(xrows.xrow13.x)={vdd} v(xrows.xrow13.y)=0
.ic v(xrows.xrow14.x)={vdd} v(xrows.xrow14.y)=0 v(xrows.xrow15.x)={vdd} v(xrows.xrow15.y)=0
.ic v(xrows.xrowr.x)={vdd} v(xrows.xrowr.y)=0
.ic v(xtiming.xcmd.m)=0 v(xtiming.xcmd.s)={vdd} v(xtiming.stop)=0 v(xtiming.stopn)={vdd}
.ic v(xtiming.el)=0 v(xtiming.rbl)={vdd}
.ic v(s_vcs)={vret}
* selector from the read state of the macro benches, so that it takes
* retention itself
.ic v(v_vnw)={vmax} v(v_vwl)={vdd} v(v_smax_b)=0 v(v_svdd_b)={vmax} v(v_sret_b)={vmax}
.ic v(xsel.up)={vmax} v(xsel.up_b)=0 v(xsel.live)={vmax} v(xsel.live_b)=0
.ic v(xsel.write)=0 v(xsel.write_b)={vmax} v(xsel.hold)=0 v(xsel.hold_b)={vmax}
.ic v(xsel.valt)={vdd} v(xsel.vlow)=0 v(xsel.vddgood)={vdd} v(xsel.vmoff)=0
.ic v(xsel.cmp)={vmax} v(xsel.cmpb)=0 v(xsel.cmpd)={vdd} v(xsel.boosten)=0
* the reference is left to the operating point

* the temperature ngspice simulates at, for the log
BTEMPER temper_c 0 v=temper

.control
save v(c_vdd) v(c_vmax) v(c_vret) v(temper_c) v(xcolumn.vcs) v(xwired.vcs) v(v_sret_b) v(v_smax_b) v(v_vwl) v(v_vnw) v(xsel.live)
+ vcolvdd#branch vcolvmax#branch vcolvret#branch vcolvnw#branch vcolsmax#branch vcolsvdd#branch vcolpch#branch
+ vwirvdd#branch vwirvmax#branch vwirvret#branch vwirvnw#branch vwirsmax#branch vwirsvdd#branch vwirpch#branch
+ vrowvdd#branch vrowvwl#branch vrowvnw#branch
+ vrepvdd#branch vrepvcs#branch vrepvnw#branch
+ vslivdd#branch vslivmax#branch vslivret#branch vslivnw#branch vslismax#branch vslisvdd#branch
+ vselvdd#branch vselvmax#branch vselvret#branch
tran 1n $&stop_at 0 10n
meas tran supply find v(c_vdd) at=1n
meas tran rail find v(c_vmax) at=1n
meas tran retention_rail find v(c_vret) at=1n
meas tran temperature find v(temper_c) at=1n
echo "vdd_v = $&supply"
echo "vmax_v = $&rail"
echo "vret_v = $&retention_rail"
echo "temp_c = $&temperature"

* the selector in retention, and the cell supplies it gives
meas tran gate_ret find v(v_sret_b) at=$&stop_at
meas tran gate_max find v(v_smax_b) at=$&stop_at
meas tran wordline_rail find v(v_vwl) at=$&stop_at
meas tran well find v(v_vnw) at=$&stop_at
meas tran column_vcs find v(xcolumn.vcs) at=$&stop_at
meas tran wired_vcs find v(xwired.vcs) at=$&stop_at
meas tran live find v(xsel.live) at=$&stop_at
echo "selector_sret_b_v = $&gate_ret"
echo "selector_smax_b_v = $&gate_max"
echo "selector_vwl_v = $&wordline_rail"
echo "selector_vnw_v = $&well"
echo "column_vcs_v = $&column_vcs"
echo "wired_vcs_v = $&wired_vcs"
echo "selector_live_v = $&live"

* pin currents of each block by rail, as a source's branch current (negative
* where the rail delivers), averaged over two halves of the settled end
let dr_column_vdd = i(vcolvdd) + i(vcolpch)
let dr_column_vmax = i(vcolvmax) + i(vcolvnw) + i(vcolsmax) + i(vcolsvdd)
let dr_column_vret = i(vcolvret)
let dr_column_wired_vdd = i(vwirvdd) + i(vwirpch)
let dr_column_wired_vmax = i(vwirvmax) + i(vwirvnw) + i(vwirsmax) + i(vwirsvdd)
let dr_column_wired_vret = i(vwirvret)
let dr_rowdec_vdd = i(vrowvdd) + i(vrowvwl)
let dr_rowdec_vmax = i(vrowvnw)
let dr_rowdec_vret = 0*i(vrowvdd)
let dr_replica_vdd = i(vrepvdd)
let dr_replica_vmax = i(vrepvnw)
let dr_replica_vret = i(vrepvcs)
let dr_vslice_vdd = i(vslivdd)
let dr_vslice_vmax = i(vslivmax) + i(vslivnw) + i(vslismax) + i(vslisvdd)
let dr_vslice_vret = i(vslivret)
let dr_vsel_vdd = i(vselvdd)
let dr_vsel_vmax = i(vselvmax)
let dr_vsel_vret = i(vselvret)
foreach block dr_column dr_column_wired dr_rowdec dr_replica dr_vslice dr_vsel
  foreach pin vdd vmax vret
    meas tran early avg {$block}_{$pin} from=$&settle_at to=$&middle_at
    meas tran late avg {$block}_{$pin} from=$&middle_at to=$&stop_at
    echo "{$block}_{$pin}_early_a = $&early"
    echo "{$block}_{$pin}_late_a = $&late"
  end
end
.endc
.end
