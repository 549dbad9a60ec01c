Design review
=============

The plan of demandrail-sram was reviewed before design work by reviewers who had no part in it and were given only the requirements and the plan. They worked concrete cases through it by reading, with no simulation, and reported only faults that they could show. A second review of the plan added cases C1 to C3, and a review of the first landed macro, read against its sign-off run, added cases L1 to L6, and a check of README.md against runs of the selector bench added L7. Each case below is kept with the fix taken and the test or run that covers it. "Not run yet" names the row of ``signoff/pending`` that stands for it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - R1
     - Power-up with VRET alone, or VDD before VMAX. Unpowered gate drivers leave every VCS and VWL switch on, VDD feeds the VMAX rail and p+ nodes forward-bias n-wells tied to an absent VMAX.
     - fails in a chip
     - Every VMAX-domain n-well sits on VHI, the highest present rail, from a max selector in dr_vsel. The switch gate drivers run on VHI and are held off while VMAX or VDD is absent. VWL is pulled low while VDD is absent, so no wordline can rise.
     - Row startup (bench startup), which counts wordline rises, pin currents above 8 uA in each partial supply state, reverse-biased wells and a wrong first read, in both orders of VDD and VMAX.
   * - R2
     - Wake-up at ss_cold with one WAKE cycle. RDY rose only after the edge that ends WAKE, so the first read came a cycle late and could miss 50 ns. A held Q could hide a read that never happened.
     - blocks a row
     - RDY rises at the CLK fall inside the last WAKE cycle. The wake bench counts from the CLK rise that samples RET_REQ low and reads the inverse of its last word before retention.
     - Row wakeup (bench wake). The controller's own testbench checks the time at which RDY rises.
   * - R3
     - Retention at ff_hot with the controller's clock running. The macro's flip-flops would draw 7 to 23 uA from VDD.
     - blocks a row
     - A latch clock gate in dr_replica makes GCLK from CLK and ENA, so GCLK stops in retention. The iret bench runs CLK at 50 MHz.
     - Row retention_current (bench iret).
   * - R4
     - A floating replica bitline drifts between the rails in retention, draws current in the detector and can fire SAE. The drift takes microseconds.
     - fails in a chip
     - The replica bitline keeps its own precharge in retention. The iret figure is printed only once VCS and the bitlines move less than 1 mV/us.
     - Row retention_current (bench iret and its measurement's tests).
   * - R5
     - Benches that pass while the circuit fails: iret without a read-back, power on failing reads, march errors that skip an unread word.
     - wrong measurement
     - iret and power print their figures only when every read is right. March errors are 512 less the bits read right, so a word never read counts 16.
     - Rows retention_current, active_power and function, and tests/test_macro.py.
   * - R6
     - A read at VDD 0.8 V, ss_cold and sf_cold, of a cell whose access device is 3 sigma weak, gives too small a split for the amplifier's offset.
     - fails in a chip
     - Access device 0.3 um wide, pull-down widened to 0.6 um, k = 2 replica cells, and the split at SAE printed under mismatch.
     - Row read_mismatch (bench readmm, 40 samples at tt, ss_cold and sf_cold).
   * - R7
     - Level-sensitive input latches reopen at CLK fall while a write wordline is still high, so the next word's data and address leak into the write.
     - blocks a row
     - A, WE and D are captured by rising-edge flip-flops on GCLK and held until the next rise.
     - Rows function_typical and function. The march writes opposite data word after word and reads word 0 right after the last write.
   * - R8
     - CI time. About 3,000 PSP devices put one march at 10 to 28 minutes, and the first CPU table left out faults, the drawn column and the builds.
     - misses the CI target
     - Decks set an explicit tmax and save only the nodes they measure. XSPICE's cut of trtol could not be undone without stalling a write at ss_cold. The march takes 33 to 36 minutes, not 15, and CI 80 minutes.
     - CI's wall time, recorded in README.md and doc/design_notes.md. Still over the 30-minute aim.
   * - R9
     - The retention budget put too little on the periphery, so a fallback aimed at the cells would miss the larger part.
     - minor
     - Budget lines of 3.0 uA cells, 0.5 uA switches, 2.5 uA periphery and 0.5 uA clock gate.
     - Row retention_current.
   * - R10
     - The WR and RET level shifters were not required to flip at sf_cold, VDD 0.8 V and VMAX 1.26 V.
     - minor
     - Every level shifter, in dr_vsel and dr_rowdec, is sized to flip at sf_cold.
     - Row function at sf_cold, and the selector's own bench at sf_cold.
   * - C1
     - A decoder that ignores A1, A2 or A3 passes a write-all, read-all checkerboard, because two merged words hold equal data.
     - wrong measurement
     - The march reads each word and writes its inverse before moving to the next, then reads every word. A merged pair then reads the other word's inverse. Still 64 accesses.
     - Rows function_typical and function (bench march).
   * - C2
     - With VDD up and VMAX absent, a released reset lets the controller raise RDY, and writes are lost.
     - fails in a chip
     - dr_vsel gives a VMAX-present flag, VMAXOK, at the VDD level. The controller holds RESET until it has seen the flag through a two-flop synchroniser.
     - Row startup (order VDD before VMAX releases reset before VMAX rises, and RDY high with a rail absent counts a fault). The controller's testbench checks the hold.
   * - C3
     - A model whose tables hold one point per process gives no slope against VDD and temperature, and could report under 3 ns at 0.8 V and -40 C.
     - fails in a chip
     - The model bench runs its blocks over a grid of VDD and temperature for each process, and the model is compared with the whole-macro access at ss_cold and 0.8 V as well as at tt.
     - Rows model_agreement (tt), model_agreement_slow (ss_cold, VDD 0.8 V, -40 C) and model_agreement_fast (ff_hot), each at most 15%: the model bench (scripts/model_bench.py) runs the read path over VDD 0.8 to 1.1 V and -40 to 125 C at its corner, writes the tables and compares the model's replay with a whole-macro run that it makes at the corner's own point. A model with one point per process at 1.1 V would give about 3.1 ns at ss_cold, 0.8 V and -40 C, against 11.5 ns for the macro: 73% under, so the slow row fails it.
   * - L1
     - VMAXOK rises once VMAX is near the well rail, which is VDD before VMAX arrives: 0.93 V at VDD 1.1 V (ff_hot, fs_hot). On a 10 us VMAX ramp the controller leaves RESET and RDY rises while VMAX is far below 1.14 V, where the write margin no longer holds.
     - fails in a chip
     - The controller takes VMAX_GOOD, a power-good from the chip's supply monitor, ANDed with VMAX_OK before its synchroniser. README.md states the monitor's contract. The new comparator also puts VMAXOK within about 30 mV of VDD.
     - Row ready_vmax_ramp (bench vmax_ramp: 10 us VMAX ramp with CE high, counts each access with VMAX below 1.14 V; 0 at tt, 3 in a copy with VMAX_GOOD high from the start). The controller's testbench and ctrl_io check that VMAX_GOOD low holds RESET and drops RDY.
   * - L2
     - VMAX removed with VDD up. The well follows the falling VMAX until a release a threshold below VDD, so VDD p+ nodes sit up to about 0.45 V forward, the VDD switches pass current into the VMAX pin, and VMAXOK stays high.
     - fails in a chip
     - Current comparators against a diode reference release the well 20 to 35 mV below the higher of VDD and VRET, and VMAXOK falls with it.
     - Rows selector_vmax_removal_well (300 mV) and selector_vmax_removal_current (8 uA), bench vsel, every corner.
   * - L3
     - CI time. About 24 s a whole-macro cycle plus a 177 s operating point put the march at 48 to 79 minutes a corner and CI at 80 minutes, against a 40-minute bar.
     - misses the CI target
     - Benches start from the defined state without an operating point, integrate with trap at xmu 0.4 and factor with KLU, the model bench runs three decks at once, the march runs as two decks side by side with every cell checked where they meet, and the small benches and the retention settling were shortened (doc/design_notes.md, Simulation time).
     - Missed. The CI runs in README.md: 42 min 26 s and about 308 CPU-minutes (e0afcef), then 76 min 46 s and 479 CPU-minutes with the timed model, the controller's benches and flow added (915df36, with hand runs beside it), 59 min 22 s and 387 CPU-minutes (7c1c835), 44 min 12 s and 324 CPU-minutes with KLU and the model bench's runs side by side (81cdd24), and with the march as two decks side by side 44 min 41 s and 326 CPU-minutes (a1e7838), then 40 min 13 s and 292 CPU-minutes for the same runs (842f0ab), against the 40-minute bar. The whole march took up to 25 minutes against the 20-minute bar for one run; each half now takes 10.9 to 14 minutes of CPU, but up to 20.2 minutes (842f0ab) and 23.4 minutes (a1e7838) of wall time while 14 runs share the 8 cores. It stands in ``signoff/pending`` as ci-time.
   * - L4
     - Wordlines rise to 0.32 to 0.38 V while VDD ramps after VMAX, and the startup run stops with a time step too small at ss_cold and ff_hot.
     - fails in a chip
     - VWL follows VDD while the selector is not live, and the selector goes live only with VDD above VRET and both mode shifters at read.
     - Row startup, met at every corner in the CI run of 7c1c835, with the startup deck on gear integration and a 0.7 ns maximum step (doc/design_notes.md, Startup run stopped at four corners, and Startup run stopped at fs_hot after the controller change).
   * - L5
     - The well sits 0.32 V below VRET at sf_cold as VMAX goes down after VDD.
     - fails in a chip
     - The same comparators hand the well to VALT within tens of millivolts.
     - Row selector_powerdown_well (bench vsel_powerdown), 181 to 192 mV at every corner.
   * - L6
     - The hold bench biases the bitlines at VDD while dr_colio ties them to VSS in retention.
     - wrong measurement of a stretch row
     - None needed: with the bitlines at VSS the hold margin is the same 182.3 mV at fs_hot, since the access device is off at WL = 0 either way.
     - Row hold_margin as it stands.
   * - L7
     - README.md took VMAXOK's take point from the first selector and gave the VMAX-removal rows no ramp; a 20 ns removal misses both at fs_hot.
     - wrong statement
     - README.md narrowed; no requirement sets a removal rate.
     - Bench vsel, 1 us removal.
