# demandrail-sram

demandrail-sram is a 16-word by 16-bit 6T SRAM hard macro on IHP SG13G2 lv devices, for the descriptor and flow-state tables of a network-switch chip whose logic rail VDD scales from 0.8 to 1.1 V. A word is one full row, so there is no column multiplexer and a write never half-selects a cell.

The macro follows the voltage-control scheme of Morita et al., "A 0.3-V Operating, Vth-Variation-Tolerant SRAM under DVS Environment for Memory-Rich SoC in 90-nm Technology Era and Beyond" (Sections 2.1 to 2.4). A selector of pMOS switches moves each column's cell supply VCS between three rails, and a second pair moves the wordline-driver rail VWL:

| Mode | VCS | Selected wordline | Bitlines |
|---|---|---|---|
| Read and idle | VMAX | VDD | precharged to VDD, sensed by a StrongARM latch |
| Write | VDD | VMAX | driven to 0 and VDD |
| Retention | VRET | all low | held at VSS; the replica bitline stays precharged |

A read therefore sees a cell at the higher rail with a weaker access device, and a write sees a weaker cell with a stronger access device.

```
             A[3:0]  CLK                                 VMAX VDD VRET
               |      |                                     |   |   |
   +-----------v------v-----+  WL[15:0] (0..VWL)   +--------v---v---v--------+
   | dr_rowdec              |=====================>| 16 x dr_column          |
   | address flip-flops,    |  RWL                 |  16 x dr_bitcell        |
   | predecode, 17 level    |------+               |  dr_vslice (VCS)        |
   | shifters and drivers   |      |               |  dr_colio, dr_sense     |
   +-----------^------------+      v               +--------^---------+------+
               | WLEN, GCLK   +----------------+ SAE PCH_B WEN|        | Q[15:0]
               +--------------| dr_replica     |--------------+  D[15:0]
   CE WE RET_REQ +---------+  | clock gate,    |
   ------------->| dr_ctrl |--+ replica column |
   RDY <---------| (RTL)   |  +----------------+
   VMAXOK ------>|         |--- WR, RET ---> dr_vsel (VHI, shifters, gate drivers, VWL pair)
                 +---------+                   --> SMAX_B SVDD_B SRET_B, VWL, VNW, VMAXOK
```

## Results

Bit 0 of the macro is the drawn and extracted column (capacitance only); the other fifteen bits, the row decoder, replica column and selector are schematic, so every whole-macro figure below (march, access, wake, iret, power, startup, and the model bench's whole-macro run) comes from a run with the extracted column in bit 0, and the cell-margin, read-mismatch and block figures from the schematic. The figures come from the CI run of `.ci/run` on a clean clone of commit 81cdd24 on 2026-12-25 (8 cores), at the corner named; it ended SIGNOFF PASS for both configurations. The CI runs of a1e7838, 842f0ab and 5f85435, with the march in two halves, gave the same figure for every row. The margin rows are mean minus 3 sigma over 40 fixed-seed samples. [doc/datasheet.md](doc/datasheet.md) has the same figures for a chip team, with the timing diagrams and curves.

| Row | Limit | Result | Worst at | Status |
|---|---|---|---|---|
| function_typical: checkerboard and inverse, every word | 0 bits | 0 | tt | met |
| function: the same at every corner | 0 bits | 0 | all five corners | met |
| access_time, VDD 0.8 V | 12 ns | 11.54 ns | ss_cold | met |
| access_time_fast, VDD 1.1 V (stretch) | 4 ns | 3.08 ns | ss_cold | met |
| read_snm | at least 100 mV | 169.5 mV | fs_hot, VDD 1.1, VMAX 1.14 | met |
| write_margin | at least 120 mV | 213.1 mV | sf_cold, VDD 1.1, VMAX 1.14 | met |
| hold_margin, VRET 0.665 V, 125 C (stretch) | at least 60 mV | 182.3 mV | fs_hot | met |
| read_mismatch, 3 sigma weak farthest cell | 0 bits | 0 in each of 40 samples | tt, ss_cold, sf_cold | met |
| wakeup | 50 ns | 31.6 ns | ss_cold | met |
| retention_current, VMAX 1.26 V | 8 uA | 4.28 uA | ff_hot | met |
| active_power, 50 MHz | 200 uW | 97.7 uW | tt | met |
| startup: both supply orders, reset, a write and a read | 0 faults | 0 | all five corners | met |
| model_agreement: model against the whole macro | 15% | 0.67% (2.412 against 2.396 ns) | tt | met |
| logic_bench: controller around the timed model | 0 checks | 0 | | met |
| logic_reset: unknown controller outputs after reset | 0 outputs | 0 | | met |
| flow_violations: route, DRC, antenna | 0 | 0 | | met |
| flow_slack: setup and hold, slow and fast corners | at least 0 ns | 0.122 ns | hold, fast corner | met |

The project's own rows:

| Row | Limit | Result | Worst at | Status |
|---|---|---|---|---|
| controller_pins: controller through its cosim bridges and output cells | 0 checks | 0 | all corners | met |
| selector_overlap_vdd_first, selector_overlap_vmax_first | 0 ps | 0 ps | all corners | met |
| selector_vmax_removal_well: p+ rail above the well as VMAX goes over 1 us with VDD up | 300 mV | 94.2 mV | ff_hot | met |
| selector_vmax_removal_current: into the VMAX pin as VMAX goes over 1 us | 8 uA | 1.38 uA | sf_cold | met |
| selector_powerdown_well | 300 mV | 191.8 mV | fs_hot | met |
| selector_retention_ready: VMAXOK below VDD over one second of retention | 50 mV | 0.012 mV | ff_hot | met |
| ready_vmax_ramp: accesses with VMAX below 1.14 V on a 10 us ramp | 0 | 0 | all corners | met |
| decoder_select: each address selects its own wordline alone | 0 cycles | 0 | all corners | met |
| model_agreement_slow: model against the whole macro, VDD 0.8 V, -40 C | 15% | 2.93% | ss_cold | met |
| model_agreement_fast | 15% | 0.02% | ff_hot | met |
| model_read_errors: wrong reads in the model bench | 0 | 0 | tt, ss_cold, ff_hot | met |
| read_snm_nominal, hold_margin_nominal, write_margin_nominal: the typical cell without mismatch, for the datasheet's curves | 100, 60, 120 mV | 293.4, 270.7, 421 mV | tt | met |
| column_read_write (signoff/column.toml): drawn column, both values in the farthest and nearest cell | 0 | 0 | all corners | met, SIGNOFF PASS |

The planted faults (decoder A3 input, READY slip, reset-less write toggle, sense-amplifier tail in the model bench, and the layout slip in signoff/column.toml) were each caught in that run.

Only SIGNOFF PASS from `signoff` means signed off. That run gave SIGNOFF PASS; `signoff/pending` holds one open item, the CI time below, which no sign-off row judges.

The two VMAX-removal rows hold for the 1 us removal of bench vsel, and a faster removal fails them: with VMAX removed over 20 ns, a hand run of that bench (`signoff sim signoff/demandrail.toml vsel --corner fs_hot` on a copy, schematic, 2026-12-26) put a p+ rail 394 mV above the well and drew 17.9 uA into the VMAX pin at fs_hot, and 273 mV and 12.4 uA at tt. No requirement sets a VMAX removal rate, so the selector stays as it is; remove VMAX over 1 us or longer.

## The drawn column

Bit 0 of the macro is drawn: `layout/dr_column.tcl` places one dr_column (16 bitcells, each two mirrored half-cells; dr_colio; dr_sense with its input pair interdigitated between dummies; the dr_vslice) from the kit's device generators under the ordinary logic rules, and labels every port on metal in the top cell. signoff extracts it (capacitance only) and every whole-macro bench simulates the extracted netlist in bit 0, while bits 1 to 15 stay schematic with the drawn column's bitline and VCS wiring as loads (`dr_column_wired`). The fifteen schematic bits carry no wiring on the sense amplifier's inner nodes, so bit 0 is the slowest bit and sets the access time.

![Drawn column](doc/column_layout.png)

| Figure | Value | Source |
|---|---|---|
| Column area, bounding box | 476.4 um2 (5.27 um by 90.4 um) | `signoff extract signoff/column.toml dr_column`, drawn layout |
| Bitline wiring, BL and BLB | 12.1 and 12.3 fF | the same extraction |
| VCS wiring | 25.5 fF | the same extraction |
| Macro area, estimate | about 12,000 um2 | 16 columns side by side (7,622 um2) plus an allowance of 60% for the row decoder, replica column, selector and controller pins, which are not drawn; an estimate, not a layout |

`signoff/column.toml` holds the drawn column alone to its row column_read_write (bench `benches/column.sp`: both values written and read in the farthest and the nearest cell, with the decoder, replica timing and selector driving it as in the macro) at every corner, and plants a layout slip (`tests/faults/layout_slip.patch`) that LVS must catch.

## The timed model

`model/dr_macro_model.sv` is a SystemVerilog model of dr_macro for your logic simulation, with the macro's pins and the controller outside it, as in the benches. VDD, VMAX, VRET and the temperature are real inputs. It reads one process corner's tables file (`+tables=FILE` or the parameter TABLES) and interpolates the read access time, the wake-up time and the retention current over VDD and temperature. It drives Q to X on any access with RET high, inside the wake-up time after RET falls, with an unknown address or control, or with VDD, VMAX, VRET or the temperature outside the specification's ranges, and counts those accesses in `unsafe_accesses`; the controller in front of it holds RDY low until then.

| Tables file | Corner |
|---|---|
| `model/tables/dr_macro_tt.tab` | tt: VMAX 1.2 V, VRET 0.7 V |
| `model/tables/dr_macro_ss_cold.tab` | ss: VMAX 1.14 V, VRET 0.665 V |
| `model/tables/dr_macro_ff_hot.tab` | ff: VMAX 1.26 V, VRET 0.735 V |

Each holds VDD 0.8, 0.9, 1.0 and 1.1 V against -40, 27 and 125 C. The model bench (`scripts/model_bench.py`, bench model) writes them at its corner from block runs, through signoff's netlists: the read path of the drawn and extracted column with the decoder and replica timing and the load of the other fifteen columns, the selector's VCS recharge after RET falls, and each block's leakage times its count in the macro. It then builds the model with those tables in Icarus, replays the access bench's pattern through the controller and the model, and compares the worst access time with a whole-macro run that it makes itself at the corner's own point. The committed tables are copied from a CI run by `scripts/collect_tables.py` and say which script made them.

## The controller through the flow

`make flow` takes dr_ctrl through the kit's stock OpenROAD flow (`flow/run_flow.sh`, configuration `flow/config.mk`, constraints `flow/dr_ctrl.sdc`): a 5 ns clock, the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners both repaired, a 5% early and late derate on cells and wires, routed, then the kit's KLayout DRC on the final GDS and the worst slack of each corner on the final layout and its SPEF. `measure/flow_report.py` reads the reports and prints the figures of rows flow_violations and flow_slack.

| Figure | Value |
|---|---|
| violations: detailed route, KLayout DRC, antenna | 0, 0, 0 |
| worst slack | 0.122 ns, hold at the fast corner |
| setup slack, slow corner | 0.360 ns |
| cell area | 816 um2 (synthesis), on a 15% utilised floorplan so that the platform's TopMetal1 straps fit |

These come from bench flow in the CI run of 915df36 on 2026-12-25, and match a `signoff sim signoff/demandrail.toml flow --corner tt` run of 2026-12-24.

The kit's Liberty covers 1.08 to 1.32 V, so no timing run covers the controller at VDD 0.8 V. The macro's cycle at 0.8 V is 20 ns, four times the 5 ns that the flow closes at 1.08 V, and every path of the controller (the half-cycle paths into the CLK-fall flop too) scales with the period. A chain of fanout-of-4 kit inverters on slow models (`benches/ctrl_derate.sp`, run by hand) is 2.27 times slower at 0.8 V and 125 C and 3.25 times slower at 0.8 V and -40 C than at the slow Liberty point, so the slow corner's worst path (4.64 ns of the 5 ns, budgets and derate included) would take about 15.1 ns of the 20 ns, if the controller's paths slow down as that chain does. Wire delay and the input and output budgets of your chip at 0.8 V are not covered; time them with your own low-voltage views if you have them. The whole-macro benches run the controller as its RTL through d_cosim with kit output cells, so the synthesised gates' delay is not in their figures either.

## What you need

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off; only its last line SIGNOFF PASS means signed off |
| ngspice 45 with OSDI and XSPICE d_cosim | every bench |
| Icarus Verilog 13 (`iverilog`, `vvp`, and ngspice's ivlng.so) | the controller in the benches and its testbench |
| the IHP SG13G2 kit under `$PDK_ROOT` | models and standard cells |
| Python 3 with NumPy, pytest and Matplotlib | measurements, their tests and the datasheet plots |
| Magic 8.3 | draws the column from the kit's device generators |
| OpenROAD-flow-scripts under `$FLOW_HOME`, with Yosys, OpenROAD and KLayout | the controller's flow |
| Python with the `klayout` module (`$PYTHON_EXE`, or `pip install klayout`) | the layout-rule measurement and the layout picture |

## Using it

| Command | What it does |
|---|---|
| `make typical` | builds the controller, then writes and reads the checkerboard and its inverse at VDD 1.1 V, 27 C, printing the errors, then the access time there |
| `make test` | the controller's Icarus testbench and the measurement tests |
| `make corners` | `signoff run` over every configuration in `signoff/` |
| `make column` | draws dr_column with Magic (`layout/dr_column.tcl`), extracts it and runs DRC, LVS and extraction through `signoff`, then measures the latch-up tie distance and the wide-line spacings (`scripts/layout_rules.py`) |
| `make crossings` | runs each block's shortest bench at the ten supply crossings and the passive crossings, two runs at a time, and writes `doc/crossings.md` (3.2 hours of CPU over the runs that doc/crossings.md holds, not in CI) |
| `make column-png` | redraws `doc/column_layout.png` from the layout |
| `make model` | checks the timed model against its test tables, then runs the controller's logic bench around the model with each corner's committed tables |
| `make datasheet-plots RUN=... LABEL=...` | redraws the plots in `doc/plots/` from a sign-off run's folder and the committed model tables, each marked with LABEL |
| `make flow` | the controller through the OpenROAD flow, then prints its violations and worst slack (about 1 minute on 2 cores) |

`make typical` and `make test` need no other set-up. A whole-macro bench takes minutes, since ngspice spends about 18 ms on each Newton iteration of the macro's 3,000 PSP devices. The march (`scripts/march_bench.py`) runs as two decks side by side on one thread each: `benches/march_first.sp` writes the checkerboard and reads and inverts words 0 to 7, then measures every cell, and `benches/march_second.sp` starts from reset with the array holding those words, reads and inverts words 8 to 15 and reads every word. At typical each part took 15.8 minutes with nothing else running (`signoff sim signoff/demandrail.toml march --corner tt`), and 13 to 14 minutes of CPU in the CI run of a1e7838.

## Ports

| Pin | Direction | Level | Function |
|---|---|---|---|
| CLK | in | VDD | clock; every access is sampled at its rise |
| ENA | in | VDD | access enable from the controller (CE and RDY), latched while CLK is low |
| WE | in | VDD | write when high, sampled at CLK rise |
| WR | in | VDD | write phase from the controller, high from CLK rise to CLK fall of a write |
| RET | in | VDD | retention from the controller |
| A0 to A3 | in | VDD | word address, sampled at CLK rise |
| D0 to D15 | in | VDD | write data, sampled at CLK rise |
| Q0 to Q15 | out | VDD | read data, held until the next read; drives 20 fF |
| VMAXOK | out | VDD | VMAX present and the selector live; the controller holds RESET until it is high |
| VDD | supply | 0.8 to 1.1 V | periphery, VCS in writes, wordlines in reads |
| VMAX | supply | 1.14 to 1.26 V | VCS in reads, wordlines in writes, switch gates |
| VRET | supply | 0.665 to 0.735 V | VCS in retention; always on |
| VSS | supply | 0 | |

The controller `rtl/dr_ctrl.sv` runs on the chip's logic supply and turns CE, WE and RET_REQ into ENA, WR and RET:

| Controller pin | Direction | Function |
|---|---|---|
| CLK, RST_N | in | clock and asynchronous active-low reset |
| CE, WE | in | access request and write |
| RET_REQ | in | retention request, taken only in a cycle with CE low |
| VMAX_OK | in | the macro's VMAXOK, synchronised by two flip-flops |
| VMAX_GOOD | in | power-good of VMAX from the chip's supply monitor, ANDed with VMAX_OK before the same two flip-flops |
| ENA, WR, RET | out | to the macro |
| RDY | out | high once the array is ready; rises at the CLK fall inside the last WAKE cycle |

### Readiness of VMAX

VMAXOK rises only once the selector hands the n-well to VMAX, and its comparator does that only once VMAX passes VDD. VMAXOK therefore shows that VMAX is present and above VDD, but not that VMAX is inside its range: at VDD 1.1 V it is high with VMAX below 1.14 V. In the CI run of 493dd4b on 2026-12-26, bench vsel (schematic, VMAX raised over 1 us) took the well with VMAX 17.8 mV above VDD at tt, 22.6 and 22.7 mV above it at ff_hot and fs_hot (VDD 1.1 V), and 16.0 and 15.2 mV above it at ss_cold and sf_cold (VDD 0.8 V). The controller also takes VMAX_GOOD from the chip's supply monitor, and leaves RESET only when both are high. Your supply monitor must keep this contract:

| VMAX_GOOD | Condition |
|---|---|
| rises | only once VMAX is inside 1.14 to 1.26 V |
| stays high | only while VMAX stays inside that range |
| falls | at least 4 CLK cycles before VMAX leaves its range, so that RDY falls (second CLK rise after VMAX_GOOD falls) before the last access |

If your monitor cannot warn ahead of a VMAX fall, hold CE low for 4 cycles before you lower VMAX. The bench `benches/vmax_ramp.sp` raises VMAX over 10 us with CE high and counts every access made with VMAX below 1.14 V (row ready_vmax_ramp).

## Files

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block; `dr_column.sp` and `dr_macro.sp` are generated by `scripts/write_netlists.py` |
| `rtl/` | the controller and its d_cosim top |
| `benches/` | plain ngspice decks; `benches/stimulus/` is generated by `scripts/write_stimulus.py` from `measure/patterns.py` |
| `measure/` | measurements run after each bench |
| `scripts/` | the generators of the netlists, initial states and stimulus; the command benches (`march_bench.py`, `model_bench.py`, with `spice_deck.py` composing their decks, and the controller's `logic_bench.sh` and `reset_bench.sh`); the crossings; the layout-rule measurement and the layout picture; the model tables' copy from a CI run and the datasheet's plots |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `tests/` | measurement tests and the controller's testbench |
| `layout/` | the drawn column's Magic script |
| `model/` | the timed model, its replay bench for the model bench, and `tables/` with each corner's tables (generated by `scripts/model_bench.py`, copied from a CI run by `scripts/collect_tables.py`) |
| `flow/` | the controller's OpenROAD flow: script, configuration, constraints and the per-corner timing script |
| `doc/` | datasheet and its plots (`plots/`, generated by `scripts/datasheet_plots.py`), design review, design notes, the supply crossings and the layout picture |

## Continuous integration

`.ci/run` installs what it needs, builds the controller and checks the generated netlists against their generators, runs `signoff run` on each configuration in `signoff/` (the drawn column's beside the macro's), prints `signoff/pending` and runs `make test`.

| CI run, clean clone, 8 cores | Wall time | CPU time, all runs | Verdict |
|---|---|---|---|
| commit e0afcef, 2026-12-24 | 42 min 26 s | about 308 CPU-minutes | the startup runs stopped at four corners on trap integration |
| commit 915df36, 2026-12-25, with the timed model, the controller's benches and flow, and the datasheet's curve runs | 76 min 46 s (4,606 s) | 479 CPU-minutes (28,608 s user, 158 s system) | SIGNOFF FAIL: the startup run at fs_hot stopped at 1.245 us; every other row met and every planted fault caught; SIGNOFF PASS for signoff/column.toml; `make test` passed |
| commit 7c1c835, 2026-12-25, the same with the startup deck's 0.7 ns maximum step | 59 min 22 s (3,562 s) | 387 CPU-minutes (23,128 s user, 111 s system) | SIGNOFF PASS for signoff/demandrail.toml and signoff/column.toml; every planted fault caught; `make test` passed |
| commit 81cdd24, 2026-12-25, with KLU in every deck, the model bench three runs at once, the selector's retention bench and its decks at trtol 1 | 44 min 12 s (2,652 s) | 324 CPU-minutes (19,314 s user, 101 s system) | SIGNOFF PASS for signoff/demandrail.toml (30 of 30 rows, 4 of 4 faults) and signoff/column.toml; `make test` passed |
| commit a1e7838, 2026-12-25, with the march as two decks side by side and the slow-ramp bench at a 1 ns maximum step | 44 min 41 s (2,681 s) | 326 CPU-minutes (19,432 s user, 97 s system) | SIGNOFF PASS for signoff/demandrail.toml (30 of 30 rows, 4 of 4 faults) and signoff/column.toml; `make test` passed (43 and 265 checks); spec/values.csv the same as in the run of 81cdd24, row for row |
| commit 842f0ab, 2026-12-25, the same code as a1e7838 but for a refactor of the march bench's hand-over step | 40 min 13 s (2,413 s) | 292 CPU-minutes (17,462 s user, 86 s system) | SIGNOFF PASS for both configurations (30 of 30 rows, 4 of 4 faults); `make test` passed; spec/values.csv the same as in the run of 81cdd24 |
| commit 5f85435, 2026-12-25, the same with nine sign-off jobs in place of eight (not kept) | 42 min 28 s (2,548 s) | 300 CPU-minutes (17,924 s user, 87 s system) | SIGNOFF PASS for both configurations (30 of 30 rows, 4 of 4 faults); `make test` passed; spec/values.csv the same as in the run of 81cdd24 |

All miss the 40 minutes aimed at; the run of 842f0ab came within 13 s. The same runs took 326 CPU-minutes in the run of a1e7838 and 292 in the run of 842f0ab, so the machine's speed moves the wall time by about 4 minutes from one run to the next. In the run of 842f0ab each half of a march took 10.9 to 12.1 minutes of CPU (1,307 to 1,456 s for both halves of a corner, against 22.7 to 25.2 minutes for the whole march in the run of 81cdd24) and 17.9 to 20.2 minutes of wall time, since the ten halves and three access runs shared 8 cores for the first 20 minutes; the retention-current run took 15.5 minutes from minute 21.7 and ended the sign-off alone at minute 37.2, and the planted faults took 2.5 minutes and `make test` 25 s. The machine was busy with 8 or more runs from the start to minute 35, so the wall time follows the CPU time. Nine sign-off jobs in place of eight (run of 5f85435) slowed the marches to 22.1 minutes and started the retention-current run at minute 22.6, so CI keeps one job a core. The whole-macro benches are CPU-bound at about 18 ms a Newton iteration of the macro's 3,000 PSP devices, and their XSPICE controller holds ngspice's trtol at 1; trtol 7 halves a march but stops it at the cold corners, and a looser charge tolerance (chgtol) moves the access time at ss_cold and stops a read there (doc/design_notes.md, Simulation time). The open item stands in `signoff/pending` as ci-time. CI is cut at 120 minutes.
