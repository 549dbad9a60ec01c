# Design notes

Each note is a failure met while building the macro, with its cause and the fix taken. Figures are schematic figures from the run named beside them.

## Port changes

Three ports differ from the architecture's table, and nothing else of its meaning changes.

| Block | Port | Why |
|---|---|---|
| dr_vsel | VMAXOK (out) | A VMAX-present flag at the VDD level. Without it the controller could leave RESET with VDD up and VMAX absent, raise RDY and accept writes that are lost. |
| dr_ctrl | VMAX_OK (in) | Takes VMAXOK through a two-flop synchroniser and holds RESET until it is high. |
| dr_colio, dr_column | RET (in) | Ties the bitlines to VSS in retention (see the note on floating bitlines below). |

## Benches and simulator

**Kit buffers wired backwards.** The first column bench held CLK at 0.66 V and never read. The kit's sg13g2_buf and sg13g2_inv cells put the output pin first (`X A VDD VSS`), and the bench drove the output. Fix: every bench instance names the output first.

**No operating point at ss_cold.** The column bench at ss_cold, -40 C, failed gmin and source stepping and then the transient start, so the cell's initial value was lost and the stored 0 read as 1. Floating nodes between off devices are nearly open at -40 C. Fix: `rshunt=1e12` in the sign-off options, a 1 pA per volt leak from every node to ground, far below any current the benches measure (about 10 nA across the whole macro at 1.1 V).

**Input bridge clocked every flip-flop twice.** Between its two thresholds the adc_bridge reports X, and 0 to X to 1 is two rising edges to an Icarus flip-flop. RDY rose a cycle early and WR never pulsed, depending on the time step. Fix: the cosim top rtl/dr_ctrl_cosim.sv holds each input's last known level while the bridge reports X, which acts as input hysteresis.

**Controller outputs 1 ns late.** d_cosim adds 1 ns to every output by default. Fix: `delay=10p` on the d_cosim model.

**Controller bench windows too tight at 0.8 V.** From CLK through the bridges and the output buffer takes 300 to 440 ps at ss_cold, so samples 0.5 ns after an edge counted seven false failures. Fix: the controller bench samples 1.5 ns after each edge.

**Time reversal in the Icarus shim.** After a rejected time step ngspice retreats a few picoseconds behind the time that Icarus has already reached, and the shim prints "time reversal in Icarus Shim VPI" once the retreat exceeds one unit of the Verilog precision, which was 1 ps. The message voids the run. It appeared in the access bench at VDD 0.8 V even with trtol at 1. Fix: the controller is compiled with a precision of 100 ps, which absorbs the retreats and is still far below a bridge delay. The decks then also undid XSPICE's cut of trtol from 7 to 1 (`set xtrtol=7`), which had doubled the time steps, but the march at ss_cold then stopped with "timestep too small" 4.7 ns into a write, twice at the same instant, with itl4 = 50 as well and with trap integration earlier still. The same stretch ran through with trtol at 1. Fix: the decks keep ngspice's trtol of 1 and pay for it in time.

**Metastable array at the start.** The access bench at VDD 0.8 V stopped with "timestep too small" at 41 ns. The failed operating point had been finished by source stepping, which ramps every supply together and leaves each symmetric latch at its metastable point: all 256 cells sat at 0.48 V, drew crowbar current that pulled VCS down to 1.07 V, and resolved together when reset was released. Fix: benches/state.inc, generated with the netlists, gives every cell, flip-flop, output latch and level shifter of the macro a defined initial value. The startup bench, whose supplies start at 0, uses a 10 mV tilt in its place, as mismatch would.

**Lost initial value in the read-mismatch bench.** In 3 of 40 samples at sf_cold the readmm bench read both values as 0 with a full-swing split of the wrong sign. The cell had started at 0: the operating point failed for those samples and the transient start dropped the `.ic` values, so the stored 1 never existed. Fix: a 300 uA current kick in the first 0.5 ns sets the cell and the output latch, and is open well before the read at 2 ns.

**Access measure read a chained comparison.** `a > b != c` in Python is `(a > b) and (b != c)`, so the access measure reported a bit leaving its value when it had not. Fix: parentheses, and a test in tests/test_macro.py where a bit never moves.

**Selector benches stopped at the well's take.** `make crossings` found the selector bench stopping with a time step too small at 5.67 us at sf_cold with VDD 1.1 V and VMAX 1.26 V, and with the live latch's pull-down (Circuits) it stopped at ss_cold at 5.93 us and, on gear integration, at sf_cold with VDD 1.1 V and VMAX 1.14 V at 5.98 us: each time as VMAX took the well or the live latch set, always naming the WR input buffer's inner node, which is only the first node of the deck that fails the convergence test. A copy saving every node showed the cause: the selector decks hold no XSPICE device, so they ran at ngspice's trtol of 7, and the time step stayed at its 0.5 ns ceiling while UP moved 0.28 V a step; Newton then failed at the flip and did not recover at any smaller step. Maximum steps of 5, 2 and 1 ns (each above the 0.5 ns that the print step already sets) only moved the stop. Fix: the three selector decks set `.option trtol=1`, as the whole-macro decks run: the three failing cases and tt ran through (hand runs of the run folders' decks), at about 88 s of CPU a run against 60 to 90 s before, and `make crossings` then met all 48 selector cases (doc/crossings.md). The march's stops at trtol 7 (Simulation time) are of the same kind.

**Retention row taken for a unit slip.** In `make crossings` the row selector_retention_ready came out not measured at the hot crossings: the figure, 0.006 to 0.015 mV against a 50 mV limit, looked to signoff like a value printed in volts. The tiny drop is the point of the fix, since the held latch leaves VMAXOK within microvolts of VDD. Fix: the bench lists the figure in `as_printed`; the rerun then met all 16 cases.

**Startup run stopped at fs_hot after the controller change.** In the CI run of 915df36 the startup run at fs_hot stopped with a time step too small at 1.245 us, as VMAX reaches its level after VDD, with no node named; the four other corners ran to their end, and all five had run to their end in `signoff sim` before the controller began to gate RDY with the VMAX flag. Hand reruns of the run folder's deck: a 13 ps delay in place of 10 ps in the controller's bridges ran through (so the stop sits in the event breakpoints that the bridges place), and so did a 0.7 ns maximum step with gear of order 2, both with 0 faults. Fix: the startup deck takes the 0.7 ns maximum step; the CI run of 7c1c835 then gave 0 faults at all five corners.

## Circuits

**Floating bitlines never settled in retention.** The first iret run at ff_hot averaged pin currents of 3.3 uA in total, but a bitline still fell by 49 mV/us after 3 us of retention, heading for a level near VSS, so the figure could not be printed. At that rate it needs about 13 us more to move less than 1 mV/us, which is too long a simulation. Fix: dr_colio ties each bitline to VSS through a 0.15 um nMOS while RET is high. The final leakage is much the same as the floated level near VSS, the array settles at once, and a wake-up charges the bitlines back within the WAKE cycle. This adds the port RET to dr_colio and dr_column.

**VRET fed the absent VMAX pin after a power-down.** The startup bench, which powers down VDD and then VMAX between its two orders, found 17 uA flowing from VRET into the VMAX pin with VRET alone. The latch that hands the well to VMAX only released with VDD present, so the well stayed joined to the falling VMAX. Fix: a 4 um pMOS in dr_vsel releases it from the VRET path once VMAX drops below VRET.

**VCS stranded above the well at power-down.** When VDD went, all three switches opened with VCS at VMAX, and the well then fell below VCS as VMAX went. Fix: while the selector is not live, the retention switch turns on after the read and write switches are off, so VCS sits on VRET, the lowest rail.

**Well taken early and released late.** The first selector compared VMAX with the well rail by a device's threshold, so it took the well 75 to 190 mV before VMAX reached the rail it replaced and let it go a threshold late: with VMAX removed under VDD the well followed VMAX down until p+ nodes were 431 mV (ff_hot), 450 mV (fs_hot) and 324 mV (sf_cold) above it, VDD drove up to 209 uA into the VMAX pin, and at power-down the well sat 320 mV below VRET at sf_cold (row selector_powerdown_well). Attempts: (1) a matched pair of 1 um by 1 um pMOS against VALT with 10 um VRET-gated sinks, which drew 1.9 uA at ff_hot, took the well 4 to 8 ns late because the long sinks in triode loaded the comparator node, and still left the well 309 mV below VRET at sf_cold; (2) ratios set by device width or length, which failed because a 0.15 um nMOS carried the same current as a 0.3 um one; (3) four pMOS copies of a diode reference that sits below the higher of VDD and VRET, against short mirror sinks, with every ratio a count of equal devices. Fix: the third, about 0.09 uA a branch. The selector bench now gives 53 to 96 mV of well forward bias and 0.84 to 1.38 uA into the VMAX pin as VMAX goes (rows selector_vmax_removal_well and selector_vmax_removal_current), and the power-down well is 181 to 192 mV (all five corners, schematic).

**Comparator bias undid its own take.** On slow ramps the raised bias that speeds the comparator while VDD is absent switched off at the take and undid it, and the time step collapsed. Fix: the raise fades slowly, through a MIM capacitor on its enable.

**VALT stuck at power-up.** With VRET alone at sf_cold the alternative rail VALT sat at 0.35 V and drew 117 uA. Fix: its VRET path is on by default, and a second comparator counts VDD as present only about 25 mV above VRET.

**Take missed at fs_hot.** With a take offset of 20 to 60 mV, VMAX 1.14 V against VDD 1.1 V never took the well. Fix: equal device counts at the take.

**Wordlines rise while VDD ramps after VMAX.** In the startup bench every wordline reached 0.32 to 0.38 V at tt, sf_cold and fs_hot: VWL stepped from 0 to VDD as soon as the selector went live, under row shifters that had not settled. Fix: VWL follows VDD through a 1 um pMOS while the selector is not live, and the selector goes live only with VDD 25 mV above VRET and both mode shifters at read. The startup bench then gives 0 faults at tt, sf_cold and fs_hot, with wordlines at 0.24 V or less.

**Startup run stopped at four corners.** With trap integration the startup run stopped with "timestep too small, cause unrecorded" at ss_cold (454.6 ns) and sf_cold (456.8 ns), where the drawn column's sense amplifier and data flip-flop resolve as VDD comes up, and at ff_hot (1.2395 us) and fs_hot (1.2451 us) while VMAX takes the well after VDD (CI run of e0afcef). Attempts: (1) gear integration with the first selector stopped at 1.234 us at ss_cold and ff_hot as VMAX rose after VDD; (2) trap at xmu 0.4 with the new selector ran to the end at tt, sf_cold and fs_hot only; (3) trap without xmu moved the stops to sf_cold and ff_hot; (4) gear integration with the new selector, the drawn column and the estimated shifter wiring. Fix: the fourth; the startup deck alone sets `.option method=gear` after the corner's header. It gives 0 faults at all five corners (`signoff sim signoff/demandrail.toml startup`, 534 s wall for the five runs side by side), with wordlines at 0.17 V at most (ss_cold) before each first access.

**March stopped at ss_cold under a write wordline.** With the drawn column in bit 0 the march at ss_cold stopped with "timestep too small, cause unrecorded" at 574.67 ns, 4.7 ns into the write of word 3, as the level shifters of row 3 and of the replica row flipped (X fell from 1.154 V, 14 mV above VWL, at 1.6 V/ns). A copy saving every node from 555 ns showed nothing else moving that fast. The stop came at the same instant with itl4 = 50, at 294.6 ns (the write of word 9, the same point of its cycle) with xmu 0.25, and not at all with gear integration, which took 25% longer per nanosecond (995 s to 600 ns against 765 s to 575 ns). Cause: the shifter's X and Y nodes carried device capacitance alone, and Newton did not converge there even at a 1e-21 s step. Fix: 1 fF of estimated wiring on X and Y of every row's shifter, which a drawn shifter has anyway; a copy of the run went through 620 ns with trap integration in 804 s (hand runs of the run folder's deck with `rusage all`). The decoder bench still selects every address alone at all five corners.

**VMAXOK rises far below the VMAX range.** VMAXOK compares VMAX with VDD, so at VDD 1.1 V it rose with VMAX at 0.93 V (ff_hot, fs_hot) and near 0.71 V at sf_cold, and on a slow VMAX ramp the controller left RESET and RDY rose while VMAX was hundreds of millivolts below 1.14 V. No comparator against VDD can tell 1.10 V from 1.14 V. Fix: the controller takes VMAX_GOOD, a power-good from the chip's supply monitor, ANDed with VMAX_OK before its synchroniser, and README.md states the monitor's contract (high only inside 1.14 to 1.26 V, low at least four cycles before VMAX leaves the range). benches/vmax_ramp.sp raises VMAX over 10 us with CE high and counts each access made with VMAX below 1.14 V: 0 at tt with the flag 200 ns after the ramp ends (`signoff sim ... vmax_ramp --corner tt`), and 3 in a copy of that run with the flag high from the start (run by hand with ngspice on the copied deck), so the bench sees an early access.

**Slow-ramp bench counted a settled VMAX as below its range.** In the CI run of e0afcef the bench vmax_ramp counted all 137 accesses as faults at ss_cold and fs_hot, the corners whose VMAX is 1.14 V itself: the settled pin read a rounding below 1.14 V. Fix: the bound sits 0.1 mV under 1.14 V, which the ramp crosses in 0.9 ns; ss_cold then gives 0 of 137 (`signoff sim ... vmax_ramp --corner ss_cold`). A maximum step of 2 ns in place of the 0.2 ns print step halved the run at ss_cold with the same figures, but at tt VMAXOK never rose and the run made no access, so the step stayed at 0.2 ns. A 1 ns maximum step later gave the same figures at all five corners (0 faults, VMAXOK rising within 0.15 ns of the 0.2 ns runs) in hand runs of the CI run folders' decks: 4.0 to 4.6 minutes a run, against 5.8 and 6.3 minutes for the 0.2 ns runs at ss_cold and tt beside them. The deck takes the 1 ns step.

**Drawn column's wires were two to ten times the estimates.** The first extraction of the drawn column gave BL 18.8 fF, BLB 17.6 fF and VCS 48 fF of wiring against estimates of 8, 8 and 5 fF. The full-height Metal2 bitline ran 0.22 um from a wordline stub in every cell (4.2 fF) and beside the VCS line, and in the periphery beside the OUTR line; VCS was mostly full-width Metal1 rails beside the VNW rails. Fix: bitlines on Metal4 in the array, shielded from each other by VNW and VDD lines and reached by short Metal2 pieces, straight Metal2 in the periphery, and one Metal2 VCS line with short rails: BL 12.1, BLB 12.3 and VCS 25.5 fF. The fifteen schematic columns, the replica bitline and the read-mismatch bench carry these figures (12, 12 and 26 fF; 12 fF on RBL), so that the replica still tracks a data bitline.

**Reads of 1 failed at ss_cold after the bitline re-route.** The sense latch at VDD 0.8 V and -40 C only just regenerates. OUTR had carried 1.8 fF from the old BL line, and without it OUTL was 1.7 fF heavier, which flipped reads of 1 in the column bench. Fix: OUTL and OUTR on Metal5, balanced at 8.3 fF each.

**Drawn sense amplifier slow to resolve.** With the extracted column as bit 0, the access bench at ss_cold and VDD 0.8 V gave 15.1 ns, against 10.7 ns for the schematic bits. The drawn StrongARM stalled with OUTL near 0.3 V and OUTR near 0.6 V for 4 ns. The layout coupled OUTL to OUTR (3.4 fF), DQ and DQB to XR and XL (1.7 fF each) and OUTR to XL (0.9 fF), so the falling side dragged the rising one down to where the cross-coupled pMOS barely conducts; a schematic copy of the read-mismatch bench with those couplings added failed every read of 1, while 8.3 fF to ground on each output cost only 0.1 ns. Raising the replica's k from 2 to 3 moved the figure only from 15.11 to 14.86 ns and was undone. Fix: the latch's drains take the outer columns and each gate pair is joined in poly; OUTL and OUTR run on Metal5 at the edges; DQ and DQB run on Metal5 behind VSS lines; VSS Metal4 lines flank XL and XR; the output latch is drawn the same way. Every cross-coupling is now below 0.5 fF, and the access time is 11.54 ns (`signoff sim ... access --corner ss_cold --at vdd=0.8`, with the selector of the previous commit). Bit 0 is still 0.9 ns behind the schematic bits, mostly in the output latch and the Q buffer, and SAE couples 1.0 fF to OUTL against 0.48 fF to OUTR.

**Selector's live latch had no static hold in retention.** The live latch was two cross-coupled weak pMOS, and LIVE_B was pulled low only by the set stack, whose last device is off in retention (and during a write). In retention LIVE_B was held low by charge alone, so over a long retention VMAXOK could fall, the controller would enter RESET and drop RET, and the array would leave retention unrequested. benches/vsel_retention.sp now holds the selector one second in retention from the read state and prints how far VMAXOK falls below VDD (row selector_retention_ready, at most 50 mV). With the old latch it gave 828 mV at tt (VMAXOK fell through VDD/2 after 0.57 ms), 777 mV at ss_cold and 800 mV at sf_cold; at ff_hot (0.07 mV) and fs_hot (0.01 mV) the set stack's own leakage held LIVE_B. Attempts: (1) weak nMOS pull-downs on both sides (0.15/1 um), judged at the operating point, which landed on the latch's midpoint at sf_cold and fs_hot and proved nothing; (2) the same pull-downs judged by the one-second run, which held VMAXOK within 0.012 mV at all five corners, but the full latch stalled the startup run at sf_cold at 38.4 ns on VRET alone and stopped it at ss_cold at 519 ns. Fix: one pull-down, on LIVE_B and gated by LIVE, which holds the live state and leaves the reset state to the reset devices as before: VMAXOK within 0.012 mV of VDD at all five corners (hand runs of the run folder's deck; `signoff sim ... vsel_retention --corner tt`). With it the startup, vsel_powerdown and vmax_ramp runs met their rows at all five corners (`signoff sim` at tt, hand runs of decks made from its run folder at the other four), but the selector bench stopped at ss_cold with a time step too small at 5.93 us, as the latch set in its second run (Benches and simulator, the well's take). A first form of the bench, a power-up before the retention, stopped with a time step too small at the unpowered WR buffer as VMAX ramped with 10 ms steps allowed, and an edge one second into the run stopped it the same way, so the bench starts from the operating point in the read state and ends in retention.

**Fast VMAX removal leaves the well behind.** With VMAX removed over 20 ns and VDD up, the well follows VMAX down and the comparator hands it to VALT late, so a p+ rail sat 394 mV above the well and 17.9 uA flowed into the VMAX pin at fs_hot (273 mV and 12.4 uA at tt), against the 300 mV and 8 uA of rows selector_vmax_removal_well and selector_vmax_removal_current (hand runs of a copy of bench vsel, schematic). Their bench removes VMAX over 1 us, where every corner meets both. Fix: none in the circuit, since no requirement sets a removal rate; README.md asks you to remove VMAX over 1 us or longer.

## Controller

**Access granted without its write as VMAX went.** The controller's logic bench counted 3 failures when VMAX_GOOD fell with writes under way. At the third CLK rise after the fall RDY was still high, so ENA granted a write, but the write toggle looked at the synchronised VMAX flag, which had fallen one edge earlier, so WR stayed low and the word kept its old value. The controller's first bench checked when RDY fell but not what it granted meanwhile. Fix: the flag gates RDY itself, so RDY falls at the second CLK rise after VMAX_GOOD falls, and the write toggle looks at RDY alone. The logic bench then counts 0 failures with the test tables, the planted READY slip still gives 295, and dr_ctrl_tb and ctrl_io at tt pass with their windows one cycle earlier.

**Flow stopped in the power grid.** At 40% utilisation the floorplan was 44.6 um wide, and the platform's grid could not place its TopMetal1 straps (PDN-0185). Fix: 15% utilisation; the routed block then has no violations and 0.12 ns of worst slack (`signoff sim signoff/demandrail.toml flow --corner tt`).

## Timed model

**Model faster than the macro.** The first model bench runs put the model's access time 4.5% under the whole macro at tt, 7.1% at ss_cold and 3.5% at ff_hot. The read-path deck loads SAE, GCLK, PCH_B and the far wordline with estimates of the fifteen other columns, and they were too small: fifteen schematic columns at tt and 1.1 V load SAE with 63 fF of gate plus about 30 fF of wire, against 52 fF in the deck. Fix: SAE 93 fF, GCLK 54 fF, PCH_B 53 fF, WL15 22 fF; the errors are then 0.67% (tt), 2.93% (ss_cold) and 0.02% (ff_hot) in `signoff sim` runs of the model bench. The loads are fixed capacitors, so a slip in the fifteen schematic columns moves the macro and not the model; the planted sense-amplifier fault relies on that.

**Selector drew 12.8 uA in the leakage run.** With RET high from the start the selector's live latch never set and floated, and the selector drew 12.8 uA from VMAX in place of 0.3 uA. Fix: the leakage deck gives RET its own edge at 2 ns, and the bench fails unless the selector is seen in retention (live latch set, VCS on VRET, read switch off, well on VMAX).

**Leakage runs stopped from the defined state.** Started with `uic`, the selector's reference crept for about 1 us and two runs stopped with a time step too small (ff_hot at 1.0 V and -40 C, ss_cold at 0.9 V and 125 C). Fix: the leakage runs start from an operating point and measure from 1 to 2 us; where both versions ran, the currents agree within 0.3%.

## Simulation time

One PSP device evaluation costs about 4.6 to 6 us on this machine, so one Newton iteration of the whole macro (3,005 devices in dr_macro, about 3,100 with the bench's cells) takes about 18 ms, and the operating point alone about 20 s. A 100-inverter chain with a wave always moving took 4 us per device evaluation at 10 time points per ns.

The march at ss_cold, timed first as the plan asks, took 36 minutes in the CI run with seven other runs beside it, and 33 minutes at typical when it ran nearly alone with trtol at 1; its limit in the configuration is 100 minutes. The whole CI run took 80 minutes (4,803 s) on 8 cores, set by the five marches and the five startup runs, against the 30 minutes aimed at. The plan's table expected 15 minutes a march. The access runs took 4 to 8 minutes, readmm about 40 s a sample, and the DC margin runs about 1 s.

After the steps below, the CI run of e0afcef took 42 min 26 s and about 308 CPU-minutes, with the marches at up to 29 minutes each, the access runs 28 CPU-minutes in all, vmax_ramp 27, readmm 25, startup 23 and iret 17. The timed model (8 to 10 CPU-minutes a corner at three corners, and once more for its planted fault), the controller's benches and flow and the datasheet's curve runs brought the CI run of 915df36 to 76 min 46 s and 479 CPU-minutes with hand runs beside it, and the run of 7c1c835 to 59 min 22 s and 387 CPU-minutes. Both miss the 40-minute bar, and the march misses the 20-minute bar for one run. With KLU and the model bench's three runs at once (below), the CI run of 81cdd24 took 44 min 12 s and 324 CPU-minutes: the marches 120 CPU-minutes (22 to 25 minutes each), startup 51, access 26, vmax_ramp 25, readmm 22, iret 17.5, the model bench 11 minutes of wall time over its three corners, and the planted faults 3 minutes of wall time against 8. The sign-off ended with the five vmax_ramp runs, which start last in the order of the rows, and the retention-current run, which starts at minute 20 and takes 17.5 minutes. No further cut has been found that keeps every corner, word, bit and read and the march's trtol of 1. With one other run beside it, the first 300 ns of the march at ss_cold took 300 s with KLU, so a whole march of 1,400 ns needs about 23 minutes even on a quiet machine; `.option bypass=1` left the iterations (12,898) and the time (300 s) unchanged, since the PSP devices come through OSDI, which does not bypass.

The steps below were each measured with ngspice's `rusage all` (or `/usr/bin/time` around `signoff sim`) on this 8-core machine with two to six other runs beside it. None removes a corner, sample, word, bit or read, or loosens a settling criterion.

| Step | Run | Before | After |
|---|---|---|---|
| start from benches/state.inc with `uic`, no operating point | access, ss_cold, VDD 0.8 V | 305 s (gear, operating point) | 207 s (gear) |
| trapezoidal integration | the same | 207 s | 140 s, 1,617 points, 349 rejected; tacc 10.399 ns against 10.447 ns |
| xmu 0.4 with trapezoidal integration (the plain method stopped the march at ss_cold at 314.7 ns with "timestep too small", while row 10's shifter node X flipped at 3 V/ns) | march, ss_cold, to 320 ns | 383 s with gear: 3,325 accepted and 1,225 rejected points, 17,823 iterations | 311 s: 2,439 accepted and 803 rejected points, 14,091 iterations |
| the whole march with both | march, ss_cold | 48 to 79 minutes a corner in the last CI | 1,436 s of CPU, 24 minutes wall, 0 errors |
| retention settling cut from 35 to 10 cycles: VCS and both bitlines moved less than 0.001 mV/us over the 25-cycle window at ff_hot, against the 1 mV/us bound, which stays | iret, ff_hot | 978 s of CPU for 100 cycles, 4.29 uA | 75 cycles |

Splitting the march into four parts side by side, each starting from reset with the array set to what the parts before it wrote, was built and dropped: the writes of each part were then read only through the next part's initial values, so a failed write went unseen. Closing each part with a read of all sixteen words keeps every write checked but makes the longest part 38 cycles against 70, and the whole march 114 cycles, which costs more CPU than it saves in wall time.

**March in two parts.** The march was one run of 70 cycles, 22 to 25 minutes in the CI run of 81cdd24 against the 20-minute bar for one run. It now runs as two decks side by side (`scripts/march_bench.py`, bench march): benches/march_first.sp writes the checkerboard into every word and reads and inverts words 0 to 7 (38 cycles with a closing idle cycle), and benches/march_second.sp starts from reset and wake with the array holding what the first part wrote (benches/state_march_second.inc) and reads and inverts words 8 to 15, then reads every word (38 cycles). Every read and write of the march stays, in the same order within each part. The four-part split above failed because a write was only seen through the next part's initial values; here the first part measures every cell's Q and QB at its end (benches/march_handover.inc), and a cell that does not hold the word written, or whose two sides are less than half of VDD apart, counts as a wrong bit. What the split gives up is the step from the write of word 7 to the read of word 8 with no reset between; the same change of all four address bits right after a write stays in the second part, from the write of word 15 to the read of word 0. The second part's reset and wake add 5 idle cycles, at about a third of an access cycle's CPU each. With the first version of the hand-over measurement, `signoff sim ... march --corner tt` ran both parts to their end in 15.3 minutes each beside three vmax_ramp runs, with 0 wrong bits in 128 and 384 bits read, but stopped at the hand-over: the deck saved only CLK and Q, so the measurements found no cell node. Fix: the include saves each cell node, and the first part writes its waveforms without `linearize`, since ngspice measures again on the current plot at the end and a linearized plot holds no cell node. The rerun at tt gave 0 wrong bits of 512 read and 0 of 256 cells wrong at the hand-over, each part 15.8 minutes with nothing else running (1,890 s of CPU for the two). In the CI run of a1e7838 both halves gave 0 wrong bits, and 0 cells wrong at the hand-over, at all five corners. Each half took 776 to 849 s of CPU but 21.8 to 23.4 minutes of wall time, since the ten halves and three access runs shared the 8 cores for the first 22 minutes. The whole run took 44 min 41 s and 326 CPU-minutes against 44 min 12 s and 324 for 81cdd24: the halves' 3.6% more time points and the slow-ramp bench's 1 ns step (19.5 against 25.2 minutes of wall time for its five runs) about cancel, and the retention-current run, which now started at minute 25 rather than 20 behind the slowed access runs, ended the sign-off at minute 41.5. Since the machine is busy with 8 or more runs from the start, only less CPU shortens CI, and a split adds runs without taking CPU away. The CI run of 842f0ab, the same runs, took 40 min 13 s and 292 CPU-minutes: each half 653 to 728 s of CPU and 17.9 to 20.2 minutes of wall time, and the retention-current run, from minute 21.7 to 37.2, again ended the sign-off alone, so the machine's speed alone moved CI by 4.5 minutes between the two runs. Nine sign-off jobs in place of eight, so that four in place of three would serve the queue behind the marches (CI run of 5f85435), finished the access runs 2 minutes sooner but slowed the marches to 22.1 minutes, so the read-mismatch runs behind them ended later and the retention-current run started at minute 22.6 and ended the sign-off alone at 39.4: 42 min 28 s and 300 CPU-minutes. CI keeps one job a core.

**Cuts tried on the march and not kept.** Each was run on the first 300 ns of the march at tt (the CI run folder's deck by hand with `rusage all`, two to six runs side by side). The time points are set by the truncation error: in a write cycle about 60 points fall in the nanosecond after the CLK rise, 56 after the CLK fall and 34 where the inputs move, and a reset cycle with only the clock moving takes about 60 in all.

| Try | Time points (rejected) | Iterations | CPU | Verdict |
|---|---|---|---|---|
| as the march runs | 3,022 (703) | 11,836 | 304 s | |
| inputs moved at the CLK fall, not 1 ns after it, so that the two bursts share points | 2,932 (728) | 11,585 | 320 s | 3% fewer iterations, not kept |
| itl4 25 in place of 10 | 3,022 (703) | 11,836 | 301 s | the same steps: no rejection comes from Newton's limit |
| controller output edges of 200 ps in place of 50 ps | 2,923 (649) | 11,457 | 295 s | 3% fewer, not kept |
| PSP103 compiled from the kit's Verilog-A with OpenVAF for x86-64-v3 (first 150 ns) | 1,028 | 3,854 | load 82.6 s against 88.0 s | 6% less device time, not worth a model build of the project's own |
| maximum step 0.5 ns in place of 1 ns | 3,255 (708) | 12,289 | 263 s | 4% more iterations |
| maximum step 2 ns | 2,935 (704) | 11,649 | 250 s | 2% fewer: the rejections do not come from steps that grew in quiet spans |
| chgtol 1e-13 with the inputs at the CLK fall | 1,346 (167) | 6,467 | 188 s | 45% fewer iterations, but see below |

chgtol sets the floor of the charge tolerance in ngspice's truncation-error test, and most of the macro's device charges are below its default of 1e-14 C, so it limits the step more than trtol does. It is an accuracy setting, and the access bench judged it (CI run folders' decks by hand, reltol 1e-4 as the reference): at tt and VDD 1.1 V the access time was 2.388 ns with reltol 1e-4, 2.396 ns as the decks run (+0.3%), 2.391 ns with chgtol 3e-14 and 2.422 ns with chgtol 1e-13 (+1.4%); at ss_cold and VDD 0.8 V it was 11.406 ns with reltol 1e-4, 11.542 ns as the decks run (+1.2%) and 11.675 ns with chgtol 3e-14 (+2.4%), and with chgtol 1e-13 the run stopped with a time step too small, cause unrecorded, at 152.4 ns, 2.4 ns into the first read, as the outputs of the data flip-flops (DQ) and of the replica's command flip-flop (WEQ), coupled 0.07 to 0.11 V above VDD, fell within one 0.4 ns step. That is the march's stop at trtol 7 once more. The decks keep ngspice's default chgtol. The startup deck, the next largest, was tried with a 2 ns maximum step in place of 0.7 ns (hand runs of the CI run folders' decks of a1e7838): it stopped with a time step too small at ss_cold (1.2347 us) and ff_hot (1.2380 us), as VMAX takes the well after VDD, and at sf_cold (45.3 ns), so it keeps 0.7 ns.

Setting ngspice's trtol back to 7 (`xtrtol`) was tried again and refused: the access time moved by 4.4%. XSPICE therefore still holds trtol at 1, which is most of the rejected points.

**KLU, and trtol once more.** On the first 300 ns of the march at ss_cold (hand runs of the CI run folder's deck with `rusage all`, four side by side), KLU in place of Sparse 1.3 took the same 3,017 time points and 12,898 iterations, cut the factor time from 28.8 to 9.2 s and the run from 326 to 291 s; every deck now names `klu` in the sign-off options. trtol 7 (`set xtrtol=7`) took 1,430 points and 7,422 iterations, 167 s with KLU, and whole marches at tt, ff_hot and fs_hot ran in 1,033, 931 and 1,000 s with 0 wrong bits, but the run stopped with a time step too small, cause unrecorded, at sf_cold at 193.2 ns (3.2 ns into the write of word 4, as row 4's shifter flipped with X 12 mV above VWL and Y coupled to -0.18 V) and at ss_cold at 432.6 ns (the first read). Gear integration, plain trap and 2 fF of shifter wiring only moved the sf_cold stop (173.1 ns, past 200 ns, 153.2 ns), and trtol 2 and 3 stopped at ss_cold at 134.6 and 374.7 ns. The access time at tt and VDD 1.1 V was 2.396 ns with trtol 1, 2.342 ns with trtol 7 and 2.388 ns with trtol 1 and reltol 1e-4, so trtol 1 is also the accurate choice there. The decks keep trtol 1.

**Model bench time.** The model bench ran its 36 table runs and its whole-macro access run one after another, 8 minutes at tt, and once more for the planted sense-amplifier fault, when the other faults had long finished. Fix: three runs at once, each in its own folder on one thread, the whole-macro run first beside the table runs. The bench then took at most 3.8 minutes a corner in the CI run of 81cdd24 with the same figures (2.412 against 2.396 ns at tt), and the faults 186 s against 481 s.

**Read-mismatch bench time.** With the operating point and a 20 ps step a readmm run took 19 to 26 s of CPU. Starting from the defined state (uic) with a 50 ps maximum step halved it, but 60% of the time points still fell where nothing moves, before the read and after Q is latched. Fix: a 100 ps maximum step, with the error control resolving the read's edges, and a stop at 16.1 ns just after Q's sample: 8 to 10 s a run, with the split within 3.5% of the 20 ps run (hand runs of the run folder's deck with `rusage all`, tt and sf_cold, 3 seeds each).

**Decoder bench time.** `tran 20p 330n` without a maximum step made ngspice use the 20 ps print step as one: 17,000 points and 61 s. Fix: `tran 50p 321n`, 29 s. 50 ps is the coarsest step that still resolves the previous row's select glitch at ss_cold.

**Select glitch in the decoder bench at ss_cold.** The bench raises WLEN 1 ns after GCLK, before the predecode settles, so the previous row's SELB falls to 0.29 V for 0.5 ns; the shifter filters it and the wordline stays below 53 uV. In the macro WLEN comes after the replica's five-inverter start delay, which is longer; the margin there at ss_cold has not been measured.

