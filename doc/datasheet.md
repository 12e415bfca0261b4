<!--
==============================================================================
datasheet.md -- mobilekey PUF macro datasheet
==============================================================================
-->

# mobilekey datasheet

SKY130 power-gated PUF macro, 128 challenge-reconfigurable SRAM cells, 16-bit responses

## 1. Description

mobilekey gives a low-power radio SoC a device key that is never stored. It is a hard macro on the
SKY130 process with an 8 x 16 array of SRAM PUF cells. Every cell is a cross-coupled pair whose
inverters each have two pull-up and two pull-down branches, and an 8-bit challenge selects the
branches that decide. The 25 legal challenges give every cell up to 25 different mismatch
decisions, and one evaluation returns the 16 cells of one row.

The array, the bitline precharge and the StrongARM sense amplifiers sit on a gated supply VVDD
behind a 320 um high-Vt PMOS header. The header gate driver, the wordline, challenge, row rail and
control drivers, the output isolation and the sequencer run on the always-on VDD. The macro needs
no bias current, and its 50 MHz clock comes from the SoC.

```
 VDD ─┬─ header driver ── header (hvt PMOS, 320 um) ── VVDD ──┬── array 8 x 16
      │                                                       ├── precharge x 16
      ├─ control drivers ── PRE_B DIS SAE ISO RAIL            └── StrongARM + SR latch x 16
      ├─ challenge drivers x 8 ── CPA0..CPB1, CNA0..CNB1 (all cells)          │
      ├─ wordline drivers x 8 ─── WL[7:0]                                     │
      ├─ rail drivers x 8 ─────── VPU[7:0]                                    │
      └─ isolation x 16 ───────────────────────────── Q[15:0] ◄───────────────┘
                                                        │
   sequencer ◄──────────────────────────────────────────┘
   CLK RST_N PD START READ ROW CHALLENGE REPEATS SCRAMBLE ──► RESPONSE UNSTABLE VALID ERROR BUSY
```

An evaluation first resets both nodes of every cell of the row to 0 V through the bitlines with the
wordline high. The pull-up sources of the row sit on a row rail, which is held at VSS while the
challenge reaches the lines. The wordline then falls, the rail rises, and each cell decides on its
own 5 fF nodes with the branches that the challenge enables. An ordinary SRAM read follows.

## 2. Pins

The macro's pins are listed below. All logic pins are on VDD and are synchronous to CLK unless
stated.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V always-on supply and ground |
| CLK | in | 50 MHz clock |
| RST_N | in | asynchronous reset, low active |
| PD | in | power-down request, synchronized by two flops on entry; its release starts the header at once |
| START | in | evaluate ROW with CHALLENGE |
| READ | in | read ROW, with no evaluation |
| ROW[2:0] | in | row of a START or READ |
| CHALLENGE[7:0] | in | challenge of a START |
| REPEATS[3:0] | in | extra evaluations for screening, 0 for none |
| SCRAMBLE[7:0] | in | LFSR steps applied to the response, 0 for the raw response |
| RESPONSE[31:0] | out | raw response in bits 15 to 0 with SCRAMBLE = 0, else the scrambled word |
| UNSTABLE[15:0] | out | cells whose repeated responses differed from the first |
| VALID | out | RESPONSE holds the result of the last command |
| ERROR | out | the last START had an illegal challenge and evaluated nothing |
| BUSY | out | low only in idle and in a capture cycle that can take the next command; START and READ given while it is high are ignored, except during wake and settle |

A challenge is legal when both sides have the same number of pull-up branches (bits 1 to 0 and
3 to 2) and of pull-down branches (bits 5 to 4 and 7 to 6), with at least one of each. Bit i
enables branch i. After RST_N the macro is in power-down with RESPONSE, UNSTABLE, VALID and ERROR
at 0, the scrambler state at 0 and the challenge register at 0101_0101.

## 3. Operation and timing

### 3.1 Wake

Releasing PD releases SLEEP at once, so the header ramps VVDD while PD passes the synchronizer.
Two wait cycles follow, then one settle cycle in which all 128 cells resolve on the challenge
lines with every wordline low. A START or READ given during wake or settle is held and runs as soon
as the sequencer can take it, and a legal START given in wake runs straight from settle. From PD
released 0.1 ns after a clock edge to the first valid response takes 179.9 ns at SS, 1.62 V,
-40 C (runs S4 and MV4, extracted tile), against the 200 ns limit, at both wakes of the macro
bench. The waveforms below show the wake, the
first evaluations and the reads of rows 0 and 1 at that corner in run C2, drawn by
`python3 -m mobilekey.plot_macro RUN doc/macro_wake_ss_cold.png ss_cold` from its macro run.

![VVDD, DIS, SAE and the nodes of two cells of rows 0 and 1 through wake and the first evaluations, ss cold, run C2](macro_wake_ss_cold.png)

### 3.2 Evaluation

A START is taken at a clock edge where BUSY is low. The evaluation then runs the phases of the
table below, in 20 ns cycles. Other rows keep their rail at VVDD and hold their data.

| Cycle | Half | SEL[r] | LINE | DIS | PRE_B | SAE | RAIL | VPU[r] |
|---|---|---|---|---|---|---|---|---|
| reset | first | 1 | 1111_0000 | 1 | 1 | 0 | 0 | VVDD |
| reset | second | 1 | challenge | 1 | 1 | 0 | 1 | VSS |
| release | first | 0 | challenge | 1 | 1 | 0 | 1 | VSS, held |
| release | second | 0 | challenge | 0 | 0 | 0 | 0 | rises, the cells decide |
| resolve | first | 1 | challenge | 0 | 1 | 0 | 0 | VVDD |
| resolve | second | 1 | challenge | 0 | 1 | 1 | 0 | VVDD |
| capture | both | 0 | challenge | 0 | 0 | 0 | 0 | VVDD |

VALID rises at the end of the resolve cycle, and the next command can be taken in the capture
cycle. Idle holds the challenge lines at the last legal challenge, so that no cell floats.

### 3.3 Read

A READ runs the resolve and capture cycles alone and returns what the row holds, which is its last
evaluation. A READ of a row that no START has evaluated since the last power-down or RST_N is
refused like an illegal START, with ERROR and no VALID, because after a wake every cell holds
what the settle cycle resolved. VALID rises one cycle after the READ is taken.

### 3.4 Power-down

PD is taken only from idle, once it has passed the synchronizer. The sequencer raises ISO, which
holds every Q low, and one cycle later SLEEP turns the header off. ISO stays high until the next
wake has settled. The wordlines stay low and the challenge lines off through
power-down, because their drivers are on VDD.

### 3.5 Screening and scrambling

With REPEATS = r, a START evaluates the same row and challenge r more times. RESPONSE is the first
response, and UNSTABLE flags every cell whose later responses differed from it at least once. With
SCRAMBLE = N above 0, the raw response R is loaded as {R, ~R} into a 32-bit Galois LFSR with the
polynomial x^32 + x^30 + x^26 + x^25 + 1, the scrambler of "A reconfigurable SRAM-based PUF with
multiple challenge-response pairs per cell", section III.C. It takes one step a cycle, and after N
steps RESPONSE is its whole state. Every step can be undone, so no two raw responses give the same
word. The latency from the edge that takes a command to VALID is given below.

| Command | Cycles to VALID |
|---|---|
| START, REPEATS = r, SCRAMBLE = N | 3 + 4r + N |
| READ, SCRAMBLE = N | 1 + N |

Key generation uses SCRAMBLE = 0 with the UNSTABLE mask, because each scrambled bit is the XOR of
several raw bits and so multiplies the raw error rate. The scrambler serves challenge-response
use. Repeats at one condition catch the cells that noise turns, not those that supply and
temperature turn. Enrolment therefore screens each challenge with three STARTs with REPEATS = 15,
at 1.8 V and 27 C, at 1.62 V and -40 C and at 1.98 V and 85 C, and keeps only the cells that no
UNSTABLE mask flags and whose responses agree between the three.

## 4. Electrical characteristics

Every row of the specification and of the project is listed below with its limit, the corner and
seeds it is judged at, the worst value, its status and the source of the figure. Run F4 is the CI
run of the whole sign-off on a clean clone of commit 09fb3b4. The other runs are named in the
README's run table. The schematic source has estimated wire loads and junction areas, the wired
schematic cell carries the drawn wiring of cell 00 of the tile and its row (run L4), and the
extracted tile is the drawn 2 x 2 tile with its capacitance.

| Row | Limit | Corners, seeds | Value | Status | Source, run |
|---|---|---|---|---|---|
| Reads agreeing with the settled cells, typical | at least 256 bits | tt, 2 | 256 | met | extracted tile, F4 |
| Reads agreeing with the settled cells, every corner | at least 256 bits | five corners, 2 | 256 at each | met | extracted tile, F4 |
| Cells flipped by a read, weakest pull-down challenges | 0 | fs, 1.98 V, -40 and 85 C, 100 | 0 | met | extracted tile, F4 |
| Flip rate, 1.62 V and -40 C against 1.8 V and 27 C | at most 15 % | tt, 16 | 5.34 % | met | wired schematic cell, F4 |
| Flip rate, 1.98 V and 85 C against 1.8 V and 27 C | at most 15 % | tt, 16 | 6.80 % | met | wired schematic cell, F4 |
| Inter-instance Hamming distance | 45 to 55 % | tt, 16 | 52.19 % | met | wired schematic cell, F4 |
| Distance between one cell's responses to different challenges (stretch) | at least 30 % | tt, 16 | 29.12 % | missed, gates nothing (pending) | wired schematic cell, F4 |
| Wake, power-down release to the first valid response | at most 200 ns | five corners, 2 | 179.9 ns | met | extracted tile, F4 |
| Power-down leakage of VDD, sequencer excluded | at most 200 nA | ff, 1.98 V, 85 C | 3.85 nA | met | schematic, F4 |
| Energy per response bit, wake, evaluation of the costliest class and read | at most 2 pJ | tt, 2 | 3.217 pJ (routed sequencer beside it 15.30 pJ, FL3) | missed (pending) | extracted tile and wired lumped rows, MV9 |
| Model against transistors, cold flip rate | within 3 points | tt | 0.01 points (5.35 against 5.34 %) | met | model and wired schematic cell, F4 |
| Model against transistors, hot flip rate | within 3 points | tt | 0.50 points (7.30 against 6.80 %) | met | model and wired schematic cell, F4 |
| Residual flip rate after screening, noise included (stretch) | at most 1 % | tt | 0.145 %, enrolled at three conditions | met, gates nothing | model, F4 |
| Cells discarded by screening (stretch) | at most 50 % | tt | 25.4 % | met, gates nothing | model, F4 |
| Logic bench comparisons | at least 1000 | | 32,298,130 | met | RTL, LG3 |
| Logic bench failures | 0 | | 0 | met | RTL, LG3 |
| Outputs unknown after reset | 0 | | 0 | met | RTL, LG3 |
| Routing violations of the sequencer | 0 | | 0 | met | OpenROAD, FL3 |
| Worst slack, slow corner, 5 % derate | at least 0 ns | ss, 1.60 V, -40 C | 0.152 ns (hold) | met | OpenROAD, FL3 |
| Worst slack, fast corner, 5 % derate | at least 0 ns | ff, 1.95 V, -40 C | 0.234 ns (hold) | met | OpenROAD, FL3 |

The project holds the design to further rows of its own, listed next.

| Row | Limit | Corners, seeds | Value | Status | Source, run |
|---|---|---|---|---|---|
| Node difference after reset that depends on the previous state | at most 1 mV | tt, ss cold, ff hot, 2 | 0.0076 mV | met | extracted tile, S4 |
| Bits that differ when the second wake's challenge is evaluated again | 0 | five corners, 2 | 0 at each | met on seeds 1 and 2; seeds 3 and 4 not run (pending) | extracted tile, F4 |
| Lowest VVDD during any release | at least 1.55 V | five corners, 2 | 1.595 V (ss cold) | met | extracted tile, F4 |
| Row 1 bits changed by the row 0 evaluations | 0 | five corners, 2 | 0 | met | extracted tile, F4 |
| Largest time step through the decisions | at most 0.5 ns | five corners, 2 | 0.426 ns | met | extracted tile, F4 |
| Latest decision after DIS falls | at most 19.5 ns | five corners, 2 | 13.10 ns (ss cold) | met | extracted tile, F4 |
| Routed sequencer's energy per bit over the energy row's window | present and positive | tt | 15.30 pJ | printed | gate level, FL3 |
| Share of ones of each half-row, mean over the seeds | 34.2 to 65.8 % | tt, 16 | 45.0 and 53.1 % | met | wired schematic cell, F4 |
| Cell offset of the model, share of the mismatch spread | at most 10 % | tt | 0.83 % | met | model on the wired cell, F4 |
| Extracted tile, start difference at which an unmismatched cell's decision turns, share of the spread of D | at most 5 % | tt, ss cold, ff hot | 3.37 % (ff hot, -1.33 mV) | met | extracted tile, T7 |
| Extracted tile, DIS to 80 % of VVDD across the nodes from 6, 1 and 0.1 mV off balance | at most 10 ns | tt, ss cold, ff hot | 12.02 ns (ss cold) | missed (pending) | extracted tile, T7 |
| Pulses under 2 ns on the sequencer's analog controls | 0 | slow and fast Liberty | 0 | met | routed netlist with SDF, FL3 |
| Samples of the routed sequencer that differ from the RTL | 0 | slow and fast Liberty | 0 | met | routed netlist with SDF, FL3 |

## 5. Response quality

The figures, tables and plot of this section were made on the cell before its drawn wiring (runs
M2, S4, MF and MS) and have not been made again; section 4 gives the rows on the wired cell.

The flip rates, distances and energies of the figure below come from the stats bench at tt on
32 seeds (run M2, schematic): two independent rows, each with its own header and drivers, answer
the 25 legal challenges at 1.8 V and 27 C, at 1.62 V and -40 C and at 1.98 V and 85 C. A cell that
has not settled to 80 % of VVDD counts as flipped. The figure is written by
`python3 -m mobilekey.plot_responses build/mc doc/response_quality.png "run M2"` from that run.

![Flip rate by challenge class, Hamming distances, distinct responses and evaluation energy, run M2](response_quality.png)

The flip rate is given for each challenge class in the next table (run M2). The 16 challenges
with one pull-up and one pull-down branch per side dominate the mean.

| Branches per side (pull-up, pull-down) | Challenges | 1.62 V, -40 C | 1.98 V, 85 C |
|---|---|---|---|
| 1, 1 | 16 | 7.38 % | 8.23 % |
| 2, 1 | 4 | 7.79 % | 8.50 % |
| 1, 2 | 4 | 7.81 % | 7.91 % |
| 2, 2 | 1 | 8.40 % | 6.64 % |
| all 25 | 25 | 7.55 % | 8.16 % |

The flip rates at the three process corners are given next, each from the stats bench on the
schematic with 16 seeds. The supply and temperature of each condition are those of the row, and only the process
moves. The rows are set at tt alone, and the other corners were run once outside CI.

| Process | 1.62 V, -40 C | 1.98 V, 85 C | Inter-instance distance | Run |
|---|---|---|---|---|
| tt | 7.72 % | 8.57 % | 50.25 % | S4 |
| ff | 7.23 % | 10.66 % | 50.38 % | MF |
| ss | 7.02 % | 8.84 % | 49.98 % | MS |

The inter-instance distance is 49.73 % and the distance between one cell's responses to
different challenges 31.16 % (run M2). A row gives 15.2 distinct 16-bit responses over the 25
challenges on average. Challenges that differ only in their pull-down bits give the same answer in
93.0 % of the cells, so the pull-down bits add little to the challenge space.

## 6. Energy and leakage

The energy of the macro, taken from VDD at tt and 50 MHz, is given below. The sequencer is not
included in these figures. With the wiring of the lumped rows the macro misses the energy limit,
and note 36 of "mobilekey design failures" gives the energy by part.

| Operation | Energy | Source, run |
|---|---|---|
| wake, evaluation of 0101_1111 and one read, to the end of the read's capture, with the drawn wiring of every row | 51.5 pJ, 3.217 pJ per bit, against the specification's 2 pJ | extracted tile and wired lumped rows, MV9 |
| the same before the lumped rows carried their wiring | 27.2 pJ, 1.701 pJ per bit | extracted tile, MV5 |
| one evaluation of both stats rows, 1 pull-up and 1 pull-down branch per side | 9.42 pJ | schematic, M2 |
| one evaluation of both stats rows, 2 pull-up and 1 pull-down branches per side | 10.17 pJ | schematic, M2 |
| one evaluation of both stats rows, 1 pull-up and 2 pull-down branches per side | 8.91 pJ | schematic, M2 |
| one evaluation of both stats rows, 2 pull-up and 2 pull-down branches per side | 9.35 pJ | schematic, M2 |

The stats bench gives each of its two rows a macro's own header and drivers, so its figures hold
two rows of 16 cells, with column loads in place of the other six rows. The sequencer's power at
50 MHz, from OpenROAD's report at the typical Liberty after routing (run FL2), is given below.

| Activity | Power | Energy a cycle |
|---|---|---|
| inputs held, clock running (idle) | 865 uW | 17.3 pJ |
| the tool's default activity | 1,880 uW | 37.6 pJ |

The sequencer's clock tree and flops dominate. A wake, evaluation and read takes about 11 cycles,
which costs about 190 pJ in the sequencer at the idle figure, or 12 pJ per bit
beside the 3.217 pJ of the macro. The SoC should therefore stop CLK while the macro is idle or
powered down.

The power-down current of VDD at FF, 1.98 V, 85 C, with VVDD starting from 0 V, is 3.61 nA (run
S4, schematic), of which the header leaks about 2 nA. The sequencer's leakage is not included.

## 7. Area and layout

The drawn core is the 2 x 2 tile, 31.44 x 24.01 um (754.9 um2), which places one cell four times
mirrored in x and y with dummies at every edge. One cell is 11.57 x 7.995 um (92.5 um2), mirror
symmetric about its vertical centre line, so the 128 cells take 11,840 um2. The tile is DRC clean
in Magic and KLayout and matches its schematic in Netgen (run L4). The rest of the analog core is not drawn. The sequencer, routed by the stock
OpenROAD flow on sky130_fd_sc_hd at 40 % utilization, has 1,148 cells in a core of
24,605 um2 (run FL2).

![Drawn 2 x 2 tile, from the layout script, run L4](tile_layout.png)

The routed sequencer is shown below, drawn by `make flow-plot` from the flow's GDS (run FL2,
metals 1 to 5).

![Routed sequencer, run FL2](sequencer_layout.png)

## 8. Response model

The figures, tables and plot of this section were made on the cell before its drawn wiring (runs
MD1 to MD3 and MP) and have not been made again; section 4 gives the model's rows on the wired
cell.

The response model (mobilekey/model.py) predicts the flip rates and the effect of screening from
block simulations that the model bench makes at the corner. A cell answers 1 when its decision
D = d0 + sum_i s_i dVt_i is positive, where dVt_i is the threshold mismatch of device i and the sum
runs over all 18 devices of the cell. The spread of dVt_i is read from the kit's model files at run
time (55.4 mV for the 0.42 x 0.15 um nfet and 23.3 mV for the pfet). The kit's models carry their
mismatch as a threshold shift alone, so the model covers all of the kit's mismatch. D is expressed
in mV of threshold shift of the side A pull-up inverter device.

The sensitivities s_i come from perturbation runs of nominal cells in a row like the stats bench's,
with its header, challenge, wordline, rail and control drivers, column loads, precharge and sense
amplifier inputs, at 1.8 V and 27 C, 1.62 V and -40 C and 1.98 V and 85 C. Each perturbed cell
carries a step of plus or minus 0.2 mV on one device, and its node difference is taken while it is
still within 20 mV, with 20 ps time steps through the decision. One challenge of each of the four
classes is simulated and the others are mapped by permuting branches, which three further
challenges confirm within 0.9 %. For two conditions the decisions are jointly Gaussian with
correlation rho, and the flip rate is arccos(rho)/pi, corrected for d0 by the bivariate normal
orthant probability. The pull-up inverter of a branch that the challenge turns off still keeps up
to 6.8 % of the weight of an enabled one, because it charges the stack node that the off challenge
device leaks from.

The input noise is an estimate from .noise, because transients in ngspice carry no device noise.
The released cell is biased at its metastable point, and its output noise from 1 MHz up is referred
through the DC gain to the unit device. This gives sigma_n of 5.2 mV at 1.8 V and 27 C, 3.5 mV at
1.62 V and -40 C and 5.9 mV at 1.98 V and 85 C, against a spread of D of 39.5 mV (run MD1). One
evaluation errs with probability Phi(-|D|/sigma_n). The referral through the DC gain weighs the unit
device less than the transient does, so the screening figures depend on this estimate.

The model's flip rates are compared with the stats bench in the table below. The goals hold the
model within 3 percentage points at tt.

| Process | Model, cold | Stats, cold | Model, hot | Stats, hot | Runs |
|---|---|---|---|---|---|
| tt | 5.42 % | 7.72 % (7.55 % on 32 seeds) | 7.56 % | 8.57 % (8.16 %) | MD1, S4 (M2) |
| ff | 7.11 % | 7.23 % | 9.06 % | 10.66 % | MD2, MF |
| ss | 4.49 % | 7.02 % | 9.76 % | 8.84 % | MD3, MS |

The model stays within 3 points of the stats bench at every process, but it reads low at cold. Part of the gap can be integration error in the stats bench, whose
0.5 ns step turned 3 of 80 cells at 1.62 V and -40 C in a check with 20 ps steps through the
decision. The plot below gives each challenge's predicted flip rate against the stats bench (run
MD1 against run M2), drawn by `make model CORNER=tt STATS=build/mc`.

![Model against stats bench flip rate per challenge, runs MD1 and M2](model_flip_tt.png)

Screening is given for two enrolments in the next table (run MD1, REPEATS = 15). A kept cell
counts as flipped when a later evaluation at any of the three conditions, noise included, differs
from its enrolled answer.

| Enrolment | Cells discarded | Residual flip rate |
|---|---|---|
| one screened START at 1.8 V and 27 C | 18.2 % | 3.23 % (at 1.98 V and 85 C) |
| three screened STARTs, at 1.8 V and 27 C, 1.62 V and -40 C and 1.98 V and 85 C | 30.0 % | 0.19 % |

The enrolment at three conditions meets the stretch rows of at most 1 % residual flips with at most
half of the cells discarded. A planted slip in the cell (one pull-down inverter device drawn at
twice its width) gives every cell an offset of 85 % of the mismatch spread on the challenges that
enable that branch, which the offset row catches, raises the share of ones from 50 to 71 % and
moves the model's flip rates from 5.44 and 7.56 % on the clean cell to 7.48 and 7.07 % (run MP,
made with a version of the bench whose decision window was shorter, before the enrolment figures
were added).

## 9. Figures not met

The rows below are not met, and stand on the project's pending list with their reasons.

| Row | Best figure | Reason |
|---|---|---|
| Pull-down bits (design review) | 93.0 % of answers alike (wired schematic cell, run F4) | The pull-down branches act only once the nodes pass the nfet threshold, so they move few decisions. |
| Macro wordline fall step (listed) | not compared | The macro steps its wordline fall with a 2 ns cap, while the stats bench needed 40 ps points there (run S5). |
| Energy of the wake's settle cycle by class (design review) | about 0.06 pJ per bit, estimate | The class correction of the energy row covers each evaluation's four cycles, not the settle cycle. |
| Distance between one cell's responses to different challenges (stretch) | 29.12 % against 30 % at tt (wired schematic cell, run F4) | Signoff prints the stretch row as a note and fails nothing on it; the design has not been changed for it. |
| Energy per response bit (specification) | 3.217 pJ against 2 pJ at tt (extracted tile and wired lumped rows, run MV9) | The drawn wiring of the six lumped rows, chiefly VVDD's wiring and the challenge lines, raised it (failure note 36); no design change has been tried yet. |
| DIS to 80 % of VVDD across the nodes, extracted tile (project) | 12.02 ns against 10 ns at ss cold (extracted tile, run T7) | At 1.62 V and -40 C a cell 0.1 mV off balance regenerates too slowly, so the read's wordline rises before it has decided (failure note 33); no change has been tried yet. |
| CI wall time (listed) | 36.8 min on 8 cores of an otherwise idle machine (run F7); no run on 2 cores has been made of this design | The macro's ten runs take up to 7.08 min each (run F7). The aim is 30 min on 8 cores. |
