# demandrail-sram datasheet

demandrail-sram is a 16-word by 16-bit 6T SRAM hard macro on IHP SG13G2 lv devices. It holds descriptor and flow-state tables beside logic whose rail VDD scales from 0.8 to 1.1 V. A word is one full row, so there is no column multiplexer and a write never half-selects a cell.

The macro follows the voltage-control scheme of Morita et al., "A 0.3-V Operating, Vth-Variation-Tolerant SRAM under DVS Environment for Memory-Rich SoC in 90-nm Technology Era and Beyond" (Sections 2.1 to 2.4). A selector of pMOS switches moves the cell supply VCS of every column between three rails, and a second pair of switches moves the wordline-driver rail VWL. A read sees a cell at the higher rail with a weaker access device, and a write sees a weaker cell with a stronger access device. The controller `rtl/dr_ctrl.sv` runs on your logic supply, sequences the selector and holds off every access until the array is ready.

Every figure on this page names its source:

| Source | Meaning |
|---|---|
| extracted column | a whole-macro run in which bit 0 is the drawn column, extracted with capacitance, and bits 1 to 15, the decoder, replica column and selector are schematic. Bit 0 is the slowest bit. |
| schematic | a run of the block's hand-written netlist |
| model | the timed model's tables, written by `scripts/model_bench.py` from block runs at each corner (the read path runs on the extracted column) |

The figures on this page come from the CI run of commit 81cdd24 on 2026-12-25: `.ci/run` on a clean clone, on 8 cores, with `signoff run signoff/demandrail.toml` for the macro and `signoff run signoff/column.toml` for the drawn column, which ended SIGNOFF PASS for both configurations; the CI run of a1e7838, with the march in two halves, gave the same figure for every row. The source of each figure is given beside it.

## Operating conditions

| Condition | Range |
|---|---|
| VDD | 0.8 to 1.1 V |
| VMAX | 1.14 to 1.26 V |
| VRET | 0.665 to 0.735 V, always on |
| Junction temperature | -40 to 125 C |
| Clock | verified at a 20 ns period (50 MHz) |

The sign-off corners place those extremes where each failure is worst:

| Corner | Process | VDD | VMAX | VRET | Temperature |
|---|---|---|---|---|---|
| tt | typical | 1.1 V | 1.2 V | 0.7 V | 27 C |
| ss_cold | slow | 0.8 V | 1.14 V | 0.665 V | -40 C |
| ff_hot | fast | 1.1 V | 1.26 V | 0.735 V | 125 C |
| sf_cold | slow nMOS, fast pMOS | 0.8 V | 1.26 V | 0.665 V | -40 C |
| fs_hot | fast nMOS, slow pMOS | 1.1 V | 1.14 V | 0.665 V | 125 C |

## Modes

| Mode | VCS | Selected wordline | Bitlines |
|---|---|---|---|
| Read and idle | VMAX | VDD | precharged to VDD, sensed by a StrongARM latch |
| Write | VDD | VMAX | driven to 0 and VDD |
| Retention | VRET | all low | held at VSS; the replica bitline stays precharged |

The array idles at VMAX, so a read moves no rail. In a write the selector drops VCS to VDD and raises VWL to VMAX after the CLK rise, and returns both before the CLK fall ends the write. This sets a minimum low phase of the clock. In retention VDD stays up, the clock gate inside the macro stops, and CLK may keep running for the controller.

## Pins

### Macro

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
| VMAXOK | out | VDD | VMAX present and the selector live |
| VDD | supply | 0.8 to 1.1 V | periphery, VCS in writes, wordlines in reads |
| VMAX | supply | 1.14 to 1.26 V | VCS in reads, wordlines in writes, switch gates |
| VRET | supply | 0.665 to 0.735 V | VCS in retention |
| VSS | supply | 0 | |

### Controller

| Pin | Direction | Function |
|---|---|---|
| CLK, RST_N | in | clock and asynchronous active-low reset |
| CE, WE | in | access request and write |
| RET_REQ | in | retention request, taken only in a cycle with CE low |
| VMAX_OK | in | the macro's VMAXOK |
| VMAX_GOOD | in | power-good of VMAX from your supply monitor, ANDed with VMAX_OK before a two-flip-flop synchroniser |
| ENA, WR, RET | out | to the macro |
| RDY | out | high once the array is ready; rises at the CLK fall inside the last WAKE cycle |

The controller has the states RESET, WAKE, READY and RETENTION. ENA is CE and RDY, so a request made while RDY is low is dropped, and you must present it again.

## Timing

Each access is sampled at the CLK rise. In every bench the inputs change 1 ns after the CLK fall, half a period ahead of the rise that samples them. Setup and hold times of the inputs have not been characterised, so keep to that placement. The read access time runs from the CLK rise to the last Q bit crossing half of VDD.

A write of one word, then a read, at 50 MHz:

```
                     rise 1              rise 2              rise 3
                     |                   |                   |
CLK        __________/‾‾‾‾‾‾‾‾‾\_________/‾‾‾‾‾‾‾‾‾\_________/‾‾‾‾‾‾‾‾‾
CE, ENA    _/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\__________________
WE         _/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\______________________________________
A[3:0]     =X   write address   X    read address   X==================
D[15:0]    =X     write data    X======================================
WR         __________/‾‾‾‾‾‾‾‾‾\_______________________________________
RDY        ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
Q[15:0]                last read data           X       new data
                                         |<tacc>|
```

Rise 1 writes the word, and WR is high from that rise to the next CLK fall. Rise 2 reads, and Q takes the word's value one access time later and holds it until the next read. At VDD 0.8 V the access time can be longer than the high phase, so Q may change after the CLK fall. A write leaves Q unchanged.

### Retention and wake-up

```
                rise 1                        rise 4    rise 5
                |                             |         |
CLK        _____/‾‾‾‾\____/‾‾‾‾\____/‾‾‾‾\____/‾‾‾‾\____/‾‾‾‾\____/‾‾‾‾\_
CE, ENA    ‾\_______________________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
RET_REQ    _/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\______________________________
RET        _____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\__________________________
RDY        ‾‾‾‾‾\__________________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
VCS         VMAX X             VRET            X           VMAX
Q[15:0]                       last read data                 X first read
                                              |<-- twake -->|
```

1. Raise RET_REQ in a cycle with CE low. The rise that samples it (rise 1) raises RET and drops RDY, and VCS falls to VRET. The clock gate inside the macro stops while RET is high, so no flip-flop of the macro toggles.
2. Lower RET_REQ to wake. The rise that samples it (rise 4) drops RET, and VCS charges back to VMAX and the bitlines precharge within that cycle.
3. RDY rises at the CLK fall inside that cycle, so the next rise (rise 5) takes the first access.

The wake-up time twake runs from the rise that samples RET_REQ low to the last Q bit of the first read. It is one clock period plus the access time at 50 MHz.

A retention may last as long as you like. The selector holds its retention state with a static latch, so VMAXOK stays high and the controller stays in RETENTION: over one second of retention VMAXOK stays within 0.02 mV of VDD at every corner and supply crossing (bench vsel_retention, schematic; hand runs and `make crossings`).

### Power-up and VMAX

VRET comes from your always-on domain and may be up long before VDD and VMAX, and either of those two may come first. In each partial state the startup bench checks that no wordline rises above 0.3 V, that no pin draws more than 8 uA averaged, and that no n-well sits more than 0.3 V below a p+ node in it (row startup). VMAXOK compares VMAX with VDD, so it can tell that VMAX is present but not that it is inside its range. The controller therefore leaves RESET only when VMAX_GOOD from your supply monitor is high as well, and your monitor must keep this contract:

| VMAX_GOOD | Condition |
|---|---|
| rises | only once VMAX is inside 1.14 to 1.26 V |
| stays high | only while VMAX stays inside that range |
| falls | at least 4 CLK cycles before VMAX leaves its range, so that RDY falls (second CLK rise after VMAX_GOOD falls) before the last access |

If your monitor cannot warn ahead of a VMAX fall, hold CE low for 4 cycles before you lower VMAX.

## Results

Margins are mean minus 3 sigma over 40 fixed-seed samples with no trim. A stretch row is printed and gates nothing.

| Row | Limit | Result | Worst at | Source |
|---|---|---|---|---|
| function: checkerboard and inverse, every word, every corner | 0 bits | 0 bits | 0 at all five corners | extracted column, CI run |
| access_time, VDD 0.8 V | 12 ns | 11.54 ns | ss_cold | extracted column, CI run |
| access_time_fast, VDD 1.1 V (stretch) | 4 ns | 3.08 ns | ss_cold | extracted column, CI run |
| read_snm | at least 100 mV | 169.5 mV | fs_hot, VDD 1.1 V, VMAX 1.14 V | schematic, CI run |
| write_margin | at least 120 mV | 213.1 mV | sf_cold, VDD 1.1 V, VMAX 1.14 V | schematic, CI run |
| hold_margin, VRET 0.665 V, 125 C (stretch) | at least 60 mV | 182.3 mV | fs_hot | schematic, CI run |
| read_mismatch, farthest cell, 40 samples | 0 bits | 0 bits in 120 runs | tt, ss_cold, sf_cold | schematic, CI run |
| wakeup, ss_cold | 50 ns | 31.59 ns | ss_cold | extracted column, CI run |
| retention_current, ff_hot, VMAX 1.26 V | 8 uA | 4.28 uA | ff_hot | extracted column, CI run |
| active_power, 50 MHz, tt | 200 uW | 97.7 uW | tt | extracted column, CI run |
| startup, both supply orders | 0 faults | 0 faults at every corner | all five corners | extracted column, CI run |

The plots below are drawn by `scripts/datasheet_plots.py` from the same run, and each carries its source and run in its lower right corner.

### Read access time

Whole macro, from the CI run's access bench (extracted column):

| Corner | VDD 0.8 V | VDD 1.1 V |
|---|---|---|
| tt | 6.39 ns | 2.40 ns |
| ss_cold | 11.54 ns | 3.08 ns |
| ff_hot | 3.80 ns | 1.88 ns |
| sf_cold | 7.51 ns | 2.39 ns |
| fs_hot | 5.41 ns | 2.41 ns |

Against VDD and temperature, from the model tables of the CI run's model bench (model, read path of the extracted column). Each corner keeps its own process, VMAX and VRET over the whole grid:

![Read access time at tt](plots/access_time_tt.png)

Source: model tables model/tables/dr_macro_tt.tab, CI run.

![Read access time at ss_cold](plots/access_time_ss_cold.png)

Source: model tables model/tables/dr_macro_ss_cold.tab, CI run.

![Read access time at ff_hot](plots/access_time_ff_hot.png)

Source: model tables model/tables/dr_macro_ff_hot.tab, CI run.

The model's access time is held to the whole macro's by three rows, each within 15%. At each corner the model bench replays the access bench's pattern through the controller and the model, and runs the whole macro itself at the same point:

| Row | Corner | Point | Model | Whole macro | Difference |
|---|---|---|---|---|---|
| model_agreement | tt | VDD 1.1 V, 27 C | 2.412 ns | 2.396 ns | 0.67% |
| model_agreement_slow | ss_cold | VDD 0.8 V, -40 C | 11.204 ns | 11.542 ns | 2.93% |
| model_agreement_fast | ff_hot | VDD 1.1 V, 125 C | 1.884 ns | 1.884 ns | 0.02% |

Source: bench model of the CI run (figures tacc_model_ns and tacc_transistor_ns), extracted column in the whole-macro runs. The model read every word right in all three (row model_read_errors, 0 reads).

### Cell margins

The worst value of each margin row at each corner:

| Row | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| read_snm (mV) | 227.1 | 255.6 | 175.3 | 263.6 | 169.5 |
| write_margin (mV) | 285.1 | 243.4 | 343.3 | 213.1 | 379.3 |
| hold_margin (mV) | 214.9 | 212.1 | 217.2 | 244.9 | 182.3 |

![Cell margins at each corner](plots/margins.png)

Source: spec/values.csv of the CI run, schematic.

The read and write margins are worst where the assist is smallest, at VDD 1.1 V and VMAX 1.14 V. The write margin is VMAX less the wordline voltage at which the cell flips, with the cell at VDD.

The curves of the typical cell without mismatch, at tt (VDD 1.1 V, VMAX 1.2 V, VRET 0.7 V, 27 C):

![Read butterfly at tt](plots/read_butterfly.png)

Source: read butterfly, cell at VMAX and wordline at VDD, bench rsnm_curve of the CI run, schematic.

![Hold butterfly at tt](plots/hold_butterfly.png)

Source: hold butterfly, cell at VRET and wordline low, bench hold_curve of the CI run, schematic.

![Write sweep at tt](plots/write_margin_sweep.png)

Source: write sweep, Q and QB against the wordline for a 0 written into each side, with the flip points and VMAX, bench wm_curve of the CI run, schematic.

The hold butterfly at tt is at VRET 0.7 V and 27 C, so it is wider than the hold_margin row, which is taken at VRET 0.665 V and 125 C.

### Wake-up

| Figure | Value | Source |
|---|---|---|
| wake-up at ss_cold, VDD 0.8 V, -40 C | 31.59 ns | extracted column, CI run |

Against VDD and temperature, from the model tables (model, selector run plus the read path of the extracted column). The model's wake-up time runs from RET falling at the macro to the end of a read started once VCS is within 10 mV of VMAX, so it is the settling time of VCS plus the access time. It leaves out the controller's WAKE cycle, which the whole-macro row includes.

![Wake-up time at tt](plots/wake_time_tt.png)

Source: model tables model/tables/dr_macro_tt.tab, CI run.

![Wake-up time at ss_cold](plots/wake_time_ss_cold.png)

Source: model tables model/tables/dr_macro_ss_cold.tab, CI run.

![Wake-up time at ff_hot](plots/wake_time_ff_hot.png)

Source: model tables model/tables/dr_macro_ff_hot.tab, CI run.

### Retention current

The retention current is the sum of the VDD, VMAX and VRET pin currents with CLK running at 50 MHz, averaged once VCS and the bitlines have settled. The controller is not included.

| Figure | Value | Source |
|---|---|---|
| retention current at ff_hot, VMAX 1.26 V, VRET 0.735 V, 125 C | 4.28 uA | extracted column, CI run |
| VCS in retention, same run | 734.1 mV | extracted column, CI run |

Against temperature, from the model tables (model, block runs with the extracted column):

![Retention current at tt](plots/retention_current_tt.png)

Source: model tables model/tables/dr_macro_tt.tab, CI run.

![Retention current at ss_cold](plots/retention_current_ss_cold.png)

Source: model tables model/tables/dr_macro_ss_cold.tab, CI run.

![Retention current at ff_hot](plots/retention_current_ff_hot.png)

Source: model tables model/tables/dr_macro_ff_hot.tab, CI run.

### Active power

| Figure | Value | Source |
|---|---|---|
| active power at 50 MHz, alternating read and write, tt | 97.7 uW | extracted column, CI run |

The power is the energy drawn from VDD, VMAX and VRET over the alternating cycles, by magnitude, divided by their time. The controller is not included.

### Area

| Figure | Value | Source |
|---|---|---|
| column, bounding box | 476.4 um2 (5.27 um by 90.4 um) | drawn layout, `signoff/column.toml` extraction of the CI run (figure dr_column.area_um2) |
| bitline wiring, BL and BLB | 12.1 and 12.3 fF | the drawn column's extraction, as README.md gives it; the CI run reports only the column's total wiring, 205.1 fF |
| VCS wiring | 25.5 fF | the same |
| macro, estimate | about 12,000 um2 | sixteen columns side by side plus an allowance of 60% for the row decoder, replica column, selector and controller pins, which are not drawn; an estimate, not a layout |

### The drawn column

Bit 0 is drawn from the kit's device generators under the ordinary logic rules: sixteen bitcells, each two mirrored half-cells, the precharge and write driver, the sense amplifier with its input pair interdigitated between dummies, and the column's slice of the selector. Every port is labelled on metal in the top cell.

![Drawn column](column_layout.png)

## Redrawing the plots

From the project's root, after the sign-off run, and once `scripts/collect_tables.py` has copied the model bench's tables to `model/tables/dr_macro_tt.tab`, `dr_macro_ss_cold.tab` and `dr_macro_ff_hot.tab`:

    python3 scripts/datasheet_plots.py --run build/signoff/demandrail --label "CI run of commit 81cdd24, 2026-12-25"

| Option | Default | Use |
|---|---|---|
| `--run DIR` | build/signoff/demandrail | a run folder holding spec/; repeat it to join runs of `signoff sim` |
| `--tables FILE` | the three model tables above | a model tables file; repeat it for each corner |
| `--limits FILE` | signoff/demandrail.limits.toml | corners and margin rows |
| `--corner NAME` | tt | corner of the butterflies and the write sweep |
| `--label TEXT` | the run folders | the run named on every plot |
| `--out DIR` | doc/plots | folder for the PNGs |

The script reads every input before it draws, and exits with 1 and draws nothing when an input is missing or garbled. The butterflies and the write sweep need one run without mismatch at the corner (benches rsnm_curve, hold_curve and wm_curve), and the write sweep needs `benches/wm.sp` to write `wm_curves_side0.txt` and `wm_curves_side1.txt`. The plots are drawn with Matplotlib, 600 by 400 pixels and under 60 kB each.
