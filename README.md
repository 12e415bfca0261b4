<!--
==============================================================================
README.md -- mobilekey macro overview and results
==============================================================================
-->

# mobilekey

mobilekey is a power-gated SKY130 hard macro that gives a low-power radio SoC a device key that is
never stored. It returns a 16-bit response from one row of an 8 x 16 array of challenge-reconfigurable
SRAM PUF cells. Each cell is a cross-coupled pair in which every inverter has two pull-up and two
pull-down branches, and an 8-bit challenge selects the branches that take part. The 25 legal
challenges give each cell up to 25 different mismatch decisions. The pull-up sources of a row sit
on a row rail that is held at VSS while the challenge is applied, so a cell decides on its own 5 fF
nodes when the rail rises, with both networks of the challenge acting near the trip point.

```
 VDD ─┬─ header driver ── header (hvt PMOS, 320 um) ── VVDD ──┬── array 8 x 16
      │                                                       ├── precharge and equalizer x 16
      ├─ control drivers x 5 ── PRE_B DIS SAE ISO RAIL        └── StrongARM + SR latch x 16
      ├─ challenge drivers x 8 ── CPA0 CPA1 CPB0 CPB1                          │
      │                           CNA0 CNA1 CNB0 CNB1 (all cells)              │
      ├─ wordline drivers x 8 ─── WL[7:0]                                      │
      ├─ rail drivers x 8 ─────── VPU[7:0] (switch between VVDD and VSS)       │
      └─ isolation x 16 ──────────────────────────── Q[15:0] ◄─────────────────┘
                                                       │
   sequencer (rtl/mobilekey_sequencer.sv) ◄────────────┘
   drives SLEEP ISO LINE[7:0] SEL[7:0] PRE_B DIS SAE RAIL
```

## 1. Getting started

Two commands cover normal use. Both run from the project's root on a machine of the `chip` kind,
which carries every tool named in section 11, and both build the sequencer for the co-simulation
and draw the tile into `build/` first.

| Command | What it does | What it needs | Time |
|---|---|---|---|
| `make sim CORNER=ss VDD=1.62 TEMP=-40` | powers up, wakes, evaluates and reads the critical row through the sequencer at one corner with two mismatch seeds, prints every figure of the macro bench and writes `build/sim/macro_waveforms.png` | ngspice 45 with d_cosim, Icarus Verilog, Magic, the SKY130 PDK under `$PDK_ROOT`, `signoff`, Python 3 with NumPy and matplotlib | about 6 minutes on two cores |
| `make test` | runs the unit tests, `signoff run` on both configurations in `signoff/` and prints the pending list | in addition pytest, Verilator, Yosys, OpenROAD with the flow scripts under `$FLOW_HOME`, OpenSTA, Netgen and KLayout | 36.8 minutes on 8 cores of an otherwise idle machine, 188.0 CPU minutes (run F7) |

`python3 -m pip install -r requirements.txt` installs NumPy, pytest and matplotlib. CI runs
`.ci/run`, which installs make and patch from Debian where they are missing, checks that every
other tool is on the path, installs the Python packages and calls `make test`. It passes with an
empty HOME. `signoff` is the project's sign-off tool and must be installed on the machine. Only a
last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on
the pending list, `signoff/pending`.

## 2. Specification summary

The table gives each row of the specification with its limit, the worst figure over its corners
and seeds, the source of the figure and the run that made it. The runs are listed in section 10.

| Row | Limit | Value | Corners, seeds | Source | Run | Status |
|---|---|---|---|---|---|---|
| function_tt | at least 256 bits | 256 | tt, 2 | extracted tile | F4 | met |
| function | at least 256 bits | 256 at every corner | all five, 2 | extracted tile | F4 | met |
| read_disturb | 0 cells | 0 | fs_hot at -40 and 85 C, 100 | extracted tile | F4 | met |
| flip_cold | at most 15 % | 5.34 % | tt, 16 | wired schematic cell | F4 | met |
| flip_hot | at most 15 % | 6.80 % | tt, 16 | wired schematic cell | F4 | met |
| hd_inter | 45 to 55 % | 52.19 % | tt, 16 | wired schematic cell | F4 | met |
| hd_challenge (stretch) | at least 30 % | 29.12 % | tt, 16 | wired schematic cell | F4 | missed, gates nothing |
| wake | at most 200 ns | 179.9 ns | all five, 2 | extracted tile | F4 | met |
| leakage | at most 200 nA | 3.85 nA | ff_hot | schematic | F4 | met |
| energy | at most 2 pJ per bit | 3.217 pJ with the drawn wiring of the lumped rows (sequencer beside it: 15.33 pJ) | tt, 2 | extracted tile and wired lumped rows | F4, MV9 | missed, pending |
| model against transistors, cold flip rate (goal) | at most 3 points | 0.01 points (5.35 against 5.34 %) | tt | model and wired schematic cell | F4 | met |
| model against transistors, hot flip rate (goal) | at most 3 points | 0.50 points (7.30 against 6.80 %) | tt | model and wired schematic cell | F4 | met |
| residual_flip (stretch) | at most 1 % | 0.145 % | tt | model | F4 | met, gates nothing |
| discarded (stretch) | at most 50 % | 25.4 % | tt | model | F4 | met, gates nothing |
| logic bench failures | 0 | 0 of 32,298,130 checks | | RTL | LG3 | met |
| logic reset unknowns | 0 | 0 | | RTL | LG3 | met |
| flow violations | 0 | 0 | | OpenROAD | FL3 | met |
| flow slack, slow and fast | at least 0 ns | 0.152 and 0.234 ns (hold) | ss and ff Liberty | OpenROAD | FL3 | met |

The project's own rows are given in section 5.

## 3. Design

The array, the precharge stage and the StrongARM sense amplifiers sit on a gated supply VVDD behind
a thin-oxide high-Vt PMOS header. The header gate driver, the wordline, challenge, row rail and
control drivers and the output isolation run on the always-on VDD. A SystemVerilog sequencer runs
power-down, wake, settle, reset, release and readout. The macro takes no bias current, and the
50 MHz clock comes from the system. The block diagram is at the top of this file.

The four pull-up inverter devices of every cell take their source from a row rail VPU[r], while
their n-well stays on VVDD. The rail driver of a row holds VPU[r] at VVDD, except from mid-reset to
mid-release of an evaluation of that row, when it holds it at VSS. An evaluation runs as follows.

1. Reset, first half. The wordline is high, DIS discharges both bitlines to VSS, every pull-down
   challenge device is on and every pull-up one is off (LINE = 1111_0000). Both nodes and every
   stack node sit at a rail whatever the previous state.
2. Reset, second half. The rail of the row falls to VSS and the challenge reaches the lines. No
   branch can conduct from VVDD, so the clamp carries no cell current and a skew between challenge
   lines cannot act.
3. Release. The wordline falls while DIS still holds the bitlines, so the nodes float from a level
   that the wordline edge alone sets. At mid-cycle DIS falls, the rail rises and the bitlines
   precharge. The cell decides on its own node capacitance (about 5 fF), where the pull-up and
   pull-down branches of the challenge act near the trip point.
4. Read. The wordline rises on the precharged bitlines and the sense amplifiers fire at mid-cycle,
   as in any other read.

Unselected rows keep their rail at VVDD and hold their data. Outside reset every legal challenge
leaves at least one branch on in each network. In the first half of each reset, LINE = 1111_0000
turns every pull-up challenge device off in every row, so for 10 ns the high node of every
unselected cell floats while both pull-down branches hold its low node. At ff_hot the floating
node leaks down by 22 to 27 mV over the half-cycle, and the fall of the pull-up lines at mid-reset
pulls it at most 69 mV below VVDD before the restored pull-up branch returns it within 1.5 ns (run
DB2, extracted tile, 2 seeds). A READ of a row evaluated since the last power-down therefore
returns its last evaluation.

The blocks are hand-written SPICE subcircuits in `spice/`, one a file, with the reason for each
size beside the device. The table lists them.

| Cell | Contents |
|---|---|
| mobilekey_bitcell | 18 devices: 2 access nfets, 4 pull-up and 4 pull-down branches of 2 devices, pull-up sources on VPU |
| mobilekey_tile | 2 x 2 bitcells, the drawn block |
| mobilekey_column_load | the six unselected cells of a column as a lumped load |
| mobilekey_header | hvt PMOS header, slew-limited gate driver without static bias, VVDD decoupling |
| mobilekey_precharge | PMOS precharge and equalizer on PRE_B, NMOS discharge on DIS, NMOS equalizer on RAIL |
| mobilekey_sense_amp | StrongARM latch and SR latch on VVDD, isolation gate on VDD |
| mobilekey_wordline_driver | buffer for 32 access gates and the row wire |
| mobilekey_challenge_driver | CN follows LINE, CP is its complement |
| mobilekey_rail_driver | row rail switch, set by SEL and RAIL, held until RAIL falls |
| mobilekey_control_driver | VDD buffer for each of DIS, SAE, ISO and RAIL |
| mobilekey_precharge_driver | VDD buffer for PRE_B, held off while DIS is high, so the precharge never drives into the discharge clamp |

The levels above, `mobilekey_array` and `mobilekey_core`, are included by the benches.

## 4. Sequencer interface

The sequencer ports are given in the table below.

| Port | Direction | Function |
|---|---|---|
| CLK, RST_N | in | 50 MHz clock, asynchronous reset |
| PD | in | power-down request; SLEEP follows its release at once |
| START, ROW[2:0], CHALLENGE[7:0] | in | start one evaluation of a row |
| READ | in | ordinary read of ROW, with no evaluation |
| REPEATS[3:0] | in | extra evaluations for screening, 0 for none |
| SCRAMBLE[7:0] | in | scrambler steps applied to the response, 0 for the raw response |
| RESPONSE[31:0], VALID, ERROR, BUSY | out | result; ERROR for an illegal challenge, which is not evaluated, and for a READ of a row not evaluated since the last power-down or RST_N |
| UNSTABLE[15:0] | out | cells whose repeated responses differed from the first |
| SLEEP, ISO, LINE[7:0], SEL[7:0], PRE_B, DIS, SAE, RAIL | out | macro controls |

A challenge is legal when both sides have the same number of pull-up branches and of pull-down
branches, with at least one of each. Commands are taken while BUSY is low, which includes the
capture cycle of the previous command. A START or READ that arrives once PD has passed the
synchronizer, during wake or settle, is held and runs as soon as the sequencer can take it. Any
other command given while BUSY is high is ignored. Idle holds the challenge lines at the last legal
challenge (0101_0101 after reset), so that no cell floats. An illegal START sets ERROR and clears
VALID, while RESPONSE and UNSTABLE keep their values. PD is taken only from idle, so a power-down
waits for the command in hand.

LINE is 0 through power-down and wake, so every cell floats, and the settle cycle resolves all
128 cells on the idle challenge. A READ of a row that no START has evaluated since the last
power-down or RST_N is therefore refused exactly as an illegal START is: ERROR is set, VALID is
cleared, RESPONSE and UNSTABLE keep their values, and no control moves. A row counts as evaluated
from the capture cycle of a legal START's last repeat, and every row loses that mark on entry to
power-down. A READ held through wake is judged by the same rule, so it is always refused.

REPEATS and SCRAMBLE are sampled with START, and SCRAMBLE also with READ. After RST_N the
scrambler state and its step count are 0, RESPONSE, UNSTABLE, VALID and ERROR are 0, and the
outputs hold the power-down state with SLEEP following PD.

The phases of an evaluation are given in the next table, in 20 ns cycles. Other rows keep their
rail at VVDD throughout.

| Cycle | Half | SEL[r] | LINE | DIS | PRE_B | SAE | RAIL | VPU[r] |
|---|---|---|---|---|---|---|---|---|
| reset | first | 1 | 1111_0000 | 1 | 1 | 0 | 0 | VVDD |
| reset | second | 1 | challenge | 1 | 1 | 0 | 1 | VSS |
| release | first | 0 | challenge | 1 | 1 | 0 | 1 | VSS, held |
| release | second | 0 | challenge | 0 | 0 | 0 | 0 | rises, the cells decide |
| resolve (read) | first | 1 | challenge | 0 | 1 | 0 | 0 | VVDD |
| resolve (read) | second | 1 | challenge | 0 | 1 | 1 | 0 | VVDD |
| capture | both | 0 | challenge | 0 | 0 | 0 | 0 | VVDD |

A READ command runs the resolve and capture cycles alone. Wake takes two synchronizer cycles and
two wait cycles with SLEEP released at once, then one settle cycle with the challenge applied and
every wordline low.

With REPEATS = r, a START evaluates the same row and challenge r more times, each time with its
own reset, release, resolve and capture cycles. RESPONSE is the first response, and UNSTABLE
flags every cell whose later responses differed from the first one at least once. UNSTABLE is
cleared by each START and kept by a READ. A READ returns what the array holds, which is the last
repeat's decision, so it equals the raw RESPONSE only where UNSTABLE is 0.

With SCRAMBLE = N above 0, the raw response R (the first one of a START) is loaded as {R, ~R} into
a 32-bit Galois LFSR with the polynomial x^32 + x^30 + x^26 + x^25 + 1, so the state is never
zero. The LFSR shifts right by one a cycle and XORs in A300_0000 whenever a 1 is shifted out.
After N steps RESPONSE is the whole state. Every step can be undone, so two raw responses never
give the same word. With SCRAMBLE = 0, RESPONSE[15:0] is the raw response and RESPONSE[31:16] is
0, with the timing and controls of the unscrambled sequencer. A READ is scrambled in the same way,
so a READ of a stable row returns the RESPONSE of its evaluation when both use the same SCRAMBLE.
UNSTABLE always comes from the raw responses. During the steps the controls stay in their idle
state and BUSY stays high.

The latency from the edge that takes a command to the edge at which VALID rises is given below.

| Command | Cycles to VALID |
|---|---|
| START with REPEATS = r and SCRAMBLE = N | 3 + 4r + N |
| READ with SCRAMBLE = N | 1 + N |

SCRAMBLE = 255 therefore adds 5.1 us at 50 MHz, and every step costs one clock cycle of sequencer
power. The macro bench ties REPEATS and SCRAMBLE to 0, so the wake and energy rows are measured
without them.

Each bit of a scrambled word is the XOR of one or more raw bits (5 to 10 at SCRAMBLE = 255), so a
raw bit that flips can turn over several bits of the word. Key generation therefore uses
SCRAMBLE = 0 with the UNSTABLE mask, and the scrambler serves challenge-response use. Repeats at
one condition do not catch the cells that flip with supply and temperature. Enrolment screens each
challenge with three STARTs, at nominal, cold and hot conditions, and the host drops every cell
that any of the three UNSTABLE masks flags or whose response differs between them.

## 5. Results

Every figure below comes from transistor-level simulation, except those of the response model
(Python, from the model bench's transistor runs), the logic bench (RTL) and the flow (OpenROAD and
the routed netlist). The datasheet, `doc/datasheet.md`, gathers them by function. The 2 x 2 tile is
simulated from its extracted layout in every bench that contains it (rows 0 and 1 of the macro,
the disturb, reset, resolve and tile benches). The other blocks are schematics with estimated wire loads
and junction areas. The stats bench is built from schematic bitcells, as the specification sets
its rows. `signoff` prints every row of the macro configuration as "on the schematic", because
the configuration is of kind models; the source given here is the one that the bench simulates.
All runs use fixed seeds 1 and up and are listed in section 10.

### 5.1 Rows of the project's own

The project adds rows of its own to the macro configuration and two to the tile's, given in the
next table.

| Row | Figure | Limit | Corners, seeds | Value | Source, run | Status |
|---|---|---|---|---|---|---|
| reset_clean | node difference after reset that depends on the previous state, states held 2 us | at most 1 mV | tt, ss_cold, ff_hot, 2 | 0.0076 mV | extracted tile, S4 | met |
| reevaluation | bits that differ when the second wake's challenge (0101_0101) is evaluated again after a power-down from a powered state | 0 | all five, 2 | 0 at every corner | extracted tile, F4 | met on seeds 1 and 2; seeds 3 and 4 not run (pending) |
| release_supply | lowest VVDD over settle, reset and release | at least 1.55 V | all five, 2 | 1.595 V (ss_cold) | extracted tile, F4 | met |
| row_hold | bits of row 1 read after the row 0 evaluations that differ from its own evaluation | 0 | all five, 2 | 0 at every corner | extracted tile, F4 | met |
| decision_step | largest time step from the fall of DIS to the strobe of the resolve cycle | at most 0.5 ns | all five, 2 | 0.426 ns | extracted tile, F4 | met |
| decision_time | latest decision of an evaluated row after DIS falls (last sign change of Q - QB, or first pass beyond 80 % of VVDD) | at most 19.5 ns | all five, 2 | 13.10 ns (ss_cold) | extracted tile, F4 | met |
| sequencer_energy | routed sequencer's energy per bit over the energy row's window | present and positive | tt | 15.30 pJ | gate level, FL3 | printed |
| hd_inter_balance_low, _high | share of ones of columns 0 to 7 and of 8 to 15, mean over the seeds | 34.2 to 65.8 % | tt, 16 | 45.0 and 53.1 % (mean of 16 seeds) | wired schematic cell, F4 | met |
| model_offset | largest offset of the nominal cell over challenge classes and conditions, share of the mismatch spread of D | at most 10 % | tt | 0.83 % | model on the wired cell, F4 | met |
| control_glitches | pulses under 2 ns on the analog controls of the routed sequencer with SDF | 0 | slow and fast Liberty | 0 | gate level, FL3 | met |
| gate_agreement, gate_outputs | samples of the routed sequencer that differ from the RTL | 0 | slow and fast Liberty | 0 | gate level, FL3 | met |
| release_offset | start difference at which the decision of an unmismatched cell turns, share of the 39.5 mV spread of D (section 5.6) | at most 5 % | tt, ss_cold, ff_hot | 3.37 % (ff_hot, -1.33 mV) | extracted tile, T7 | met |
| tile_resolve | time from DIS falling to 80 % of VVDD across the nodes, from the balance point plus and minus 6, 1 and 0.1 mV (section 5.6) | at most 10 ns | tt, ss_cold, ff_hot | 12.02 ns (ss_cold) | extracted tile, T7 | missed, pending |

### 5.2 Macro

The macro bench wakes the macro from power-down and evaluates row 0 on 0101_1111, reads it once,
evaluates row 1, and then for each of eight challenges evaluates row 0 and reads row 1 once and
row 0 twice. It powers the macro down from a powered state for 60 ns, wakes it on 0101_0101 and
reads row 1, which the sequencer must refuse. A read bit of row 0 agrees only where it equals the
settled cell and the row's last evaluation and its column's StrongARM latch was reset before the
read's own strobe and regenerated during it, so neither a missing strobe nor a read that flips a
cell can agree. Row 1 is evaluated on 0110_1111, whose pull-down branches are crossed (A1 and B0).
The per-corner figures of the design described here are listed below (two seeds each, the CI run
F4, drawing and wiring of run L4).

| Corner | Reads agreeing | Evaluation bits agreeing | Row 1 bits differing | Re-evaluation bits differing | Wake (ns) | Energy (pJ/bit) | Lowest VVDD in release (V) | Latest decision (ns) | Share of ones, all evaluations (%) | Time points |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 256 | 160 | 0 | 0 | 179.9 | 3.212 to 3.217 | 1.764 | 3.0 | 43.1 and 50.6 | 8,456 to 8,493 |
| ss_cold | 256 | 160 | 0 | 0 | 179.9 | 2.532 to 2.534 | 1.595 | 13.1 | 43.8 and 49.4 | 8,404 to 8,431 |
| ff_hot | 256 | 160 | 0 | 0 | 179.9 | 4.053 to 4.057 | 1.908 | 1.9 | 48.1 and 51.9 | 8,435 to 8,529 |
| sf_cold | 256 | 160 | 0 | 0 | 179.9 | 2.493 to 2.495 | 1.596 | 8.1 | 43.8 and 49.4 | 8,426 to 8,476 |
| fs_hot | 256 | 160 | 0 | 0 | 179.9 | 4.067 to 4.074 | 1.931 | 2.0 | 44.4 and 53.1 | 8,402 to 8,447 |

The share of ones counts the 160 bits of the ten evaluations of each seed. On the drawing of run
L1, whose cells all had the same head start, it was 68 to 71 % at tt (design review, section 29).
Over the 20 seeds and corners above it lies between 43.1 and 53.1 %, and it was 34 to 58 % on the
drawing of run L3 (runs MV6 and MV8), where the row lines kicked one side's challenge gates
(failure note 38).

The wake row takes the later of the two wakes, so it holds for the costliest class and for the
single-branch class that decides slowest. The second wake follows a 60 ns power-down in which
VVDD does not collapse. The re-evaluation row compares the second wake's evaluation of 0101_0101
with its evaluation before the power-down. In run S4, when the row compared 1111_1111, one bit
differed at ss_cold and at sf_cold, seed 1, on a cell whose pull-up and pull-down mismatch cancel
(failure note 23). On 0101_0101 no bit differs at any corner. Such cells are random in silicon,
and the sequencer's screening is the part that removes them.

The cells decide from the fall of DIS at mid-release. At ss_cold a single-branch cell can turn
over 8 ns after DIS and reach 80 % of VVDD across its nodes only once the wordline of the resolve
cycle has risen (13.2 ns in run MV3). The deck's maximum step is 2 ns, and a co-simulated output
puts a breakpoint every 0.8 ns from the fall of DIS until the strobe of the resolve cycle, so every
step through the decisions is 0.43 ns or less. The rows decision_step and decision_time hold both
in every run (failure note 28).

### 5.3 Energy

The energy row is the energy drawn from VDD from the release of PD to the end of the capture cycle
of the first read, divided by the 16 response bits, at tt. The wake evaluates 0101_1111, two
pull-up and one pull-down branch per side, the class that measured costliest (runs B0 and MV9),
and the first read is of row 0. The score also takes each evaluation from the start of its reset
cycle to the end of its capture cycle, and where a class measured costlier than the wake's, it
adds the difference, so the row stands on the costliest class at every corner and seed. On the
wiring of run L3 the class with one branch of each kind measured costlier by 1.13 to 1.16 pJ at tt
(run MV6), and on the shielded cell of run L4 the wake's class is the costliest again (run MV9).
The next table gives the costliest evaluation of each class and of a read at tt (two seeds).

| Challenge class (pull-up, pull-down branches per side) | Run MV9, wiring of run L4 (pJ) | Run MV6, wiring of run L3 (pJ) | Run MV5, before the wiring (pJ) |
|---|---|---|---|
| 1, 1 | 23.12 to 23.14 | 22.39 to 22.40 | 13.35 to 13.40 |
| 1, 2 | 18.56 to 18.57 | 16.75 | 11.92 to 11.95 |
| 2, 1 (wake, 0101_1111) | 23.22 to 23.28 | 21.27 | 13.84 to 13.88 |
| 2, 2 | 19.63 to 19.65 | 18.21 | 12.82 to 12.84 |
| one read | 5.67 to 5.68 | 5.53 | 4.74 to 4.78 |
| energy per bit, wake, evaluation and one read | 3.212 to 3.217 | 3.003 to 3.008 | 1.698 to 1.701 |

The energy row is therefore missed by half, and it stands on the pending list. For run MV6 the
core's supply branches were split by zero-volt sources (commit 7414c6d), so the macro bench
printed the window's energy by part. The next table gives them for seed 1 at tt. The sources were
removed afterwards, because at the hot corners they held the solver to steps of about 0.1 ns
through every strobe, and a macro run at ff_hot then outlasted its 20-minute time-out (failure
note 37).

| Part | Energy over the window (pJ) |
|---|---|
| array, VVDD of the cells and its wiring, charged at the wake | 12.82 |
| challenge lines | 9.82 |
| bitlines, precharge stages | 8.00 |
| sense amplifiers | 6.18 |
| row rails | 5.60 |
| controls and wordlines | 2.76 |
| header, its gate and the rest of VVDD | 1.82 |
| class correction | 1.13 |
| total, 16 bits | 48.13 |

The wake alone, from the release of PD to the first reset, takes 22.37 pJ (run MV6) and 24.91 to 24.96 pJ on the wiring of run L4 (run MV9). Failure note 36 gives
the same parts before the wiring (run E1) and the two largest that the next design step aims at.
The correction does not cover the settle cycle of the wake, whose cost also depends on the
challenge (design review, finding 53), and that estimate stands on the pending list. At the fast
corners the energy is 3.8 pJ per bit (fs_hot), where the specification does not set the row.

The sequencer is not part of the energy row, but its energy over the same window is printed beside
it. The flow bench simulates the routed sequencer with SDF at the typical Liberty corner on the
macro bench's own command sequence, with a response word of half ones at every strobe, and takes
the power of the window from OpenSTA (run FL3). It draws 1,020 uW over the 239.9 ns window, 244.8
pJ, or 15.30 pJ per bit, so a wake, evaluation and read costs 18.5 pJ per bit with the macro's
3.217 pJ (run MV9). The sequencer has no clock gating, so the SoC should stop CLK while the macro is idle or
powered down (failure note 26). Routed by the stock OpenROAD flow on sky130_fd_sc_hd, it has 1,222
cells, 223 of them flops, in a core of 26,133 um2 at 40 % utilization, and draws 889 uW at 50 MHz
with its inputs held (1,930 uW at the tool's default activity).

### 5.4 Response statistics

The cells of the stats bench are mobilekey_bitcell_wired, which carries the drawn wiring of cell 00
of the extracted tile, and the row carries the drawn wiring of its rail, wordline and lumped cells
(run L4). On it the CI run F4 gives, at tt over 16 seeds, flip_cold 5.34 %, flip_hot 6.80 %,
hd_inter 52.19 %, hd_challenge 29.12 % (a stretch row, now missed), pulldown_alike 93.0 % and 49.1 %
ones at the nominal condition, and the model, fitted on the same wired cell, differs from them by
0.01 and 0.50 points. The tables and plots of this section that name runs S5 and earlier were made
on the unwired cell and have not been made again (pending list).

The stats bench simulates one row of 16 cells a run, each its own instance with its own mismatch
draw, with the row's own header, drivers and bench buffers and every load of a macro row; loads
that only load a net are merged inside the deck. hd_inter compares the row's two 8-cell halves
challenge by challenge as two instances, and each half's share of ones is held on its own
(rows hd_inter_balance_low and _high, 45.2 and 52.9 % in run S5), because a bias confined to one
half cancels in the halves' distance. The floating level of the nodes is set when the wordline
falls, 10 ns before DIS, so the stimulus forces points every 40 ps from 0.1 to 0.9 ns after that
edge and every 0.25 ns from 0.1 to 5.1 ns after DIS falls, with a 0.5 ns step elsewhere. Against
a run with 20 ps points through both spans (seeds 1 and 2), this changes 6, 1 and 2 of 800
decisions at the three conditions, where the plain 0.5 ns step of run S4 changed 84, 46 and 35,
so the flip rates of runs S4 and earlier carry that integration error. The latest turn of a cell
is 2.83 ns after DIS (run S5).

The response statistics of the stats bench at tt, 16 seeds, are given below for the first macro's
evaluation and the two releases that were tried on the row rail. The stats bitlines carry the
sense amplifier input devices, precharge, column load and wire of a macro bitline (24.0 fF at 0 V
on both, run D7). distinct_responses counts the distinct 16-bit responses of one row over the 25
challenges, and pulldown_alike_pct is the share of cells that answer alike on two challenges that
differ only in pull-down bits. The energy is one evaluation of both bench rows, from VDD.

| Run | Evaluation | flip_cold | flip_hot | hd_inter | hd_challenge | distinct_responses | pulldown_alike_pct | Energy, 1 / 2 pull-up branches (pJ) |
|---|---|---|---|---|---|---|---|---|
| D1 | clamped, wordline high | 12.78 % | 16.39 % | 51.05 % | 28.73 % | 19.6 | 86.3 % | 40.2 / 69.9 |
| D2 | row rail, wordline high | 3.60 % | 6.04 % | 49.56 % | 29.82 % | 10.8 | 96.2 % | 6.08 / 6.66 |
| D3 | row rail, wordline low (kept) | 9.09 % | 10.02 % | 49.98 % | 31.59 % | 15.4 | 92.5 % | 8.98 / 9.66 |
| D4 | row rail, wordline low, slow rail (8 seeds) | 8.58 % | 11.91 % | 46.69 % | 32.84 % | 17.6 | 90.5 % | 8.86 / 9.59 |
| M1 | as D3, 32 seeds (`make mc SEEDS=32`) | 8.74 % | 10.34 % | 49.46 % | 31.72 % | 15.7 | 92.2 % | 8.98 / 9.67 |
| D11 | as D3, DIS held through the first half of release | 8.20 % | 8.83 % | 50.19 % | 31.86 % | 15.5 | 92.6 % | 10.07 / 10.75 |
| D12 | as D11, precharge interlocked with DIS | 6.36 % | 8.59 % | 51.30 % | 31.51 % | 15.3 | 92.9 % | 8.92 / 9.60 |
| S4 | as D12, each row on a macro's own header and drivers | 7.72 % | 8.57 % | 50.25 % | 31.69 % | 15.2 | 93.0 % | 9.32 / 10.01 |
| M2 | as S4, 32 seeds (`make mc SEEDS=32`) | 7.55 % | 8.16 % | 49.73 % | 31.16 % | 15.2 | 93.0 % | 9.32 / 10.00 |
| S5 | one row a run, hd_inter between its halves, 40 ps points at the wordline fall and 0.25 ns after DIS (final) | 5.19 % | 7.05 % | 52.69 % | 30.55 % | 14.3 | 93.4 % | 4.66 / 5.01 (one row) |

The first macro's evaluation misses flip_hot once the stats bitlines carry their real load. The
release with the wordline low meets both flip rates with margin and the hd_challenge stretch row,
at a quarter of the energy, so it is the evaluation of the macro. The release with the wordline
high gives the lowest flip rates, but its decision is set by the pull-ups, as the design review
expected. With either release the pull-down bits move fewer responses than the 15 % at which the
review counts a gain, and that case stays on the pending list. Runs D11 to S4 change only the
release timing and the bench's drivers. Holding DIS through the first half of release cost 1.1 pJ
an evaluation until the precharge was interlocked with DIS, and the interlock also lowered
flip_cold. In S4 each bench row has its own header and drivers, as a macro has, so the energy of
the two rows includes a second header and set of drivers.


### 5.5 Read stability

The disturb bench reads one column of the extracted tile through the macro's own drivers. SEL,
PRE_B and SAE leave kit cells on the sequencer's clock edges. SEL passes the wordline driver, and
PRE_B passes the precharge driver interlocked with DIS. Every driver carries the load of the
macro's 16 columns or 16 cells, with the other columns lumped. A read is a resolve cycle and a
capture cycle, so the precharge and the wordline switch on one edge at both ends of the read. At
fs_hot the wordline is still above 0.4 V 0.26 to 0.30 ns (-40 C) and 0.31 to 0.36 ns (85 C) after
PRE_B_D has fallen below 75 % of VDD at the capture edge (run DB1). The read margin is the closest
approach of the high and low cell nodes from the resolve edge until 1 ns after both the wordline
and PRE_B_D are below 10 % at the capture edge, so the whole overlap is inside it. In every one of
the 3,200 reads of run DB1 the closest approach comes 0.75 to 1.0 ns after the resolve edge.
Flipped cells are counted only on cells that had settled before the read.

The cell ratio is 0.5: one pull-down branch of two 0.42/0.15 um devices in series against one
0.42/0.15 um access device. A read at fs_hot lifts the low node by up to about 0.55 V. The read
margin over 100 seeds at each temperature (run DB1, extracted tile) is given below, with the mean
less 4.5 sigma that the plan holds the cell to.

| Temperature | Runs | Flipped cells | Mean (mV) | Sigma (mV) | Lowest (mV) | Mean - 4.5 sigma (mV) |
|---|---|---|---|---|---|---|
| -40 C | 100 | 0 | 1549.4 | 19.9 | 1487.2 | 1460.0 |
| 85 C | 100 | 0 | 1490.2 | 22.1 | 1423.2 | 1390.8 |
| both | 200 | 0 | 1519.8 | 36.3 | 1423.2 | 1356.2 |

The margin does not rest on the bitline load. With the precharge held on through the whole read,
so that the bitline stays at VVDD and the low node settles at its static level, the margin is
still at least 1396 mV at 85 C and 1456 mV at -40 C (run DB4, 2 seeds). The flip rates keep every
cell in the denominator, and a cell that has not settled to 80 % of VVDD in either condition
counts as flipped.

The macro needs no bias current and contains no feedback amplifier or self-biased block, so no
stability or start-up bench applies.

### 5.6 Release of the drawn tile

The tile bench (`benches/tile.sp`) runs one reset, release and read of row 0 of the extracted tile
with no mismatch, as the sequencer times them, through the macro's header, control, precharge,
challenge, wordline and rail drivers. Columns 0 and 1 carry their own column load, precharge stage
and sense amplifier. The other 14 columns are lumped, so their gates and wiring load every control,
row and challenge line, but their cells draw no current from VPU0. Their 28 bitlines form one node
of 932 fF (33.3 fF each, the charge that BL0 takes from its precharge stage at tt over 1.8 V, run
TQ1) with the lumped precharge, equalizer and discharge devices, so VVDD carries the macro's
precharge load and no current through the discharge devices. Row 1 holds alternate states. A DC
source in series with BLB at the tile's pin sets the start difference: while the wordline is high in
reset QB follows the clamped bitline to that level above Q, and every later edge of BLB has the
swing of BL. The time step is at most 20 ps throughout.

The offset of a cell is the start difference at which its decision at the strobe turns, found by
bisection within 25.6 mV until the bracket is under 0.02 mV. A positive offset means that the tile
favours Q, so QB must start that far above Q to balance. Cells 00 and 01 (mirrored in x) are
bisected in the same runs, on 0101_0101 and on the crossed challenge 0110_0110. release_offset is
the largest magnitude of the four as a share of 39.5 mV, the spread of D at tt (run MD1), which is
used at every corner. It compares a node difference with a threshold spread without conversion.
From each balance point the cells then start 6, 1 and 0.1 mV to either side, each start must decide
its own way, and tile_resolve is the slowest time from DIS_D at half the supply until the nodes are
80 % of VVDD apart. A start that does not resolve within the run leaves its measure missing, and
the run gives no value.

The figures of the present drawing (run T7, the shielded cell of run L4) are given in the next
table, beside release_offset and tile_resolve of the drawing of run L3 (run T5).

| Corner | 0101_0101, cell 00 (mV) | cell 01 (mV) | 0110_0110, cell 00 (mV) | cell 01 (mV) | release_offset | tile_resolve | T5: release_offset, tile_resolve |
|---|---|---|---|---|---|---|---|
| tt | -0.73 | -0.68 | -1.02 | -0.97 | 2.58 % | 1.93 ns | 2.42 %, 1.90 ns |
| ss_cold | -0.52 | -0.49 | -0.72 | -0.68 | 1.82 % | 12.02 ns | 1.60 %, 12.04 ns |
| ff_hot | -0.89 | -0.78 | -1.33 | -1.22 | 3.37 % | 1.23 ns | 3.24 %, 1.21 ns |

The drawn cells lean towards QB by at most 1.33 mV, and the mirrored cell 01 agrees with cell 00
within 0.12 mV. In the same bench at tt the schematic tile balances at +0.3 mV and the drawn tile at
-0.45 mV on 0101_0101, within the 0.2 mV bracket of those runs (run TX1). VVDD stays at 1.80 V
through reset and droops 51 mV at tt when the bitlines precharge and the rail rises. The earlier
figures of runs T1 to T4 were made with a discharge lump that shorted VVDD through reset and
release, and they are superseded (failure note 34). With the tile's planted QB spur the same bench
gives +5.4 to +5.9 mV at tt, and release_offset 15.0 % (run TF1).

At ss_cold a start 0.1 mV from balance takes 11.8 to 12.0 ns, 1 mV 7.2 ns and 6 mV 4.4 ns (run T5), so the
wordline rises for the read before such a cell has decided (failure note 33). Halving the step to
10 ps at tt on the drawing of run L1 (run T3) moved the offsets by 0.015 mV (cell 00) and 0.005 mV
(cell 01) on 0101_0101, and its slowest resolve time by 0.002 ns (1.810 and 1.808 ns), inside the
0.05 mV and 0.05 ns that the step is held to.

## 6. Layout

The drawn core is the 2 x 2 tile, written by `layout/mobilekey_tile.tcl`, one Magic script that
places the kit's device generators and draws the wiring by hand. Side A of a cell fills its left
half and side B is drawn as its mirror image about the vertical centre line, with BL and BLB at the
two outer edges. In each half the pull-down row holds the access device and branches 0 and 1,
which are mirror images about the ground contact, and the pull-up row above holds a dummy and
branches 0 and 1, mirror images about the VPU contact. Every m2 line (WL, VPU, VVDD, VSS and the
eight challenge lines) runs across the whole cell, so a line couples to Q in one half as it
couples to QB in the other. Above the pull-up row, under the VVDD band, the tracks run VSS, CPA0,
CPB0, CPA1, CPB1, VSS and VPU, and below the pull-down row, under the ground band, CNA0, CNB0,
CNA1, CNB1, VSS and WL. The three VSS tracks keep VPU, WL and VVDD, which move while the cells
decide, from coupling to one challenge line more than to its mirror line. They are tied to VSS at
the tile's straps. The challenge gate stubs all run to the last track of their group, so
branch positions 0 and 1 carry the same metal and differ only in the via. Q and QB cross the axis
between the two rows on two m1 tracks of the same length, each from its own row ends to the other
side's inverter gates. The pair lies between two VSS tracks and under the ground band, so each
node has ground on one side and the other node on the other. The lower VSS track is tied to the
ground contacts and the upper one to the ground band through four vias. The upper track stands
0.05 um further from the pull-up row than the lower one from the pull-down row, which keeps the QB
track clear of the pull-ups' n-well (VVDD). Only the taps, the static shields and the lines of
nets that are their own mirror image touch the axis.

The tile places the cell four times, mirrored in x and y, with both pull-up rows turned outward.
A row of dummy pull-ups runs along the top and bottom edges and dummies close every device row. A
VSS shield runs between the two columns and outside each BL, so BL and BLB see the same neighbours.
A VSS strap stands between the VPU strap and the CNA1 strap, and its twin outside the CNB1 strap.
`make layout` draws the tile into `build/layout/` and runs Magic's full rules and the kit's KLayout
deck through signoff. `make extract` extracts capacitance, matches the schematic with Netgen and
runs the KLayout deck on the GDS once more. The labels Q and QB name the cell nodes in the
extraction (xcell00_q). The figures of the extraction (run L4) are given below. The mirrored cell
of run L2 was 30 % larger than the cell of run L1, whose side B was side A turned by 180 degrees,
and its tile 21 % larger. The wider gap above the crossing in run L3 adds 0.05 um to the cell's
height, 0.7 % to the area of the cell and 0.5 % to that of the tile. The three VSS tracks and
the two VSS straps of run L4 add 1.2 um to the cell's height, 17.7 % to the area of the cell and
23.1 % to that of the tile.

| Figure | Value |
|---|---|
| tile | 31.44 x 24.01 um, 754.9 um2 |
| one cell | 11.57 x 7.995 um, 92.5 um2 |
| wiring capacitance of the tile | 302.8 fF |
| BL, BLB of each column | 5.013, 5.013 fF |
| Q, QB of each cell | 3.909, 3.908 fF |
| DRC (Magic and KLayout), LVS | clean, match |

`python3 layout/couplings.py build/extracted/mobilekey_tile.spice` prints the wiring coupling of
every line to Q and QB of each cell and the totals of the tile's lines. The next table gives cell
00 (run L4, in aF). The other cells give the same figures within 0.3 aF. A challenge line keeps
about 5 to 6 aF more on the node of its own side, from its gate stub, and its mirror line the same
on the other node. Every legal challenge enables as many branches on each side, so over the 25
challenges the enabled pull-up lines leave about -0.9 to 0.6 aF between Q and QB and the enabled
pull-down lines about -0.6 to 1.7 aF. In run L1 the wordline coupled 42.7 aF more to QB, BL and BLB
together 21.6 aF more to Q, and the enabled challenge lines up to 72 aF (pull-up) and 91 aF
(pull-down) more to one node.

| Line | Q | QB | Q - QB |
|---|---:|---:|---:|
| WL, own row | 10.1 | 10.1 | -0.0 |
| WL, other row | 0.0 | 0.0 | 0.0 |
| BL | 52.7 | 5.8 | 46.9 |
| BLB | 5.8 | 52.7 | -46.9 |
| VPU, own row | 66.3 | 66.3 | 0.1 |
| VPU, other row | 0.0 | 0.0 | 0.0 |
| CPA0 | 12.3 | 6.9 | 5.5 |
| CPA1 | 11.5 | 6.9 | 4.6 |
| CPB0 | 6.4 | 11.9 | -5.5 |
| CPB1 | 6.4 | 11.3 | -4.9 |
| CNA0 | 17.6 | 11.3 | 6.3 |
| CNA1 | 13.7 | 8.4 | 5.4 |
| CNB0 | 8.4 | 14.3 | -6.0 |
| CNB1 | 8.2 | 12.8 | -4.7 |
| VVDD | 371.2 | 377.7 | -6.5 |
| VSS | 2325.5 | 2311.5 | 14.0 |
| total of the node | 3908.7 | 3907.9 | 0.8 |

Note that BL and BLB switch together, and their sum couples equally to both nodes. VVDD is not
static while the cells decide, because it droops through the header when VPU rises, so the static
lines are held equal too. The 6.5 aF left on VVDD turns a 30 mV droop into about 0.03 mV between
nodes of about 7 fF each. The differences left on VVDD and VSS come from the rows, since the
pull-down row (ground) lies nearer the Q track and the pull-up row (VVDD) nearer the QB track. In run L2, with a VVDD track above the crossing, VVDD coupled 650.1 aF more
to QB and VSS 661.0 aF more to Q.

The lines that move while the cells decide also reach the challenge gates through the challenge
lines. The next table gives their coupling to each challenge line, summed over the tile, in run L3
and in run L4 (in fF). VPU1, WL1, BL1 and BLB1 give the figures of VPU0, WL0, BL0 and BLB0.

| Line | Run | CPA0 | CPB0 | CPA1 | CPB1 | CNA0 | CNB0 | CNA1 | CNB1 |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| VPU0 | L3 | 0.126 | 0.131 | 0.134 | 3.631 | 0.058 | 0.056 | 1.155 | 0.055 |
| VPU0 | L4 | 0.324 | 0.322 | 0.322 | 0.326 | 0.058 | 0.057 | 0.057 | 0.057 |
| WL0 | L3 | 0.025 | 0.025 | 0.025 | 0.025 | 0.329 | 0.323 | 0.162 | 3.648 |
| WL0 | L4 | 0.025 | 0.025 | 0.025 | 0.025 | 0.324 | 0.318 | 0.154 | 0.157 |
| VVDD | L3 | 10.260 | 4.004 | 1.549 | 1.565 | 0.329 | 0.323 | 0.311 | 0.294 |
| VVDD | L4 | 4.494 | 4.485 | 1.584 | 1.595 | 0.362 | 0.356 | 0.344 | 0.344 |
| BL0 | L3 | 0.147 | 0.063 | 0.063 | 0.064 | 0.070 | 0.058 | 0.057 | 0.056 |
| BL0 | L4 | 0.165 | 0.063 | 0.063 | 0.063 | 0.070 | 0.058 | 0.057 | 0.056 |
| BLB0 | L3 | 0.065 | 0.144 | 0.063 | 0.064 | 0.067 | 0.061 | 0.057 | 0.056 |
| BLB0 | L4 | 0.063 | 0.165 | 0.063 | 0.063 | 0.067 | 0.061 | 0.057 | 0.056 |

In run L4 VPU, WL and VVDD couple to each challenge line within 11 aF of its mirror line. BL
couples 0.10 fF more to CPA0 and BLB as much more to CPB0, so the pair, which switches together,
couples equally to both.

![Drawn 2 x 2 tile, from the layout script, run L4](doc/tile_layout.png)

## 7. Review runs

The design reviews asked for some runs that are made once and recorded rather than held in CI.
The runs of the first macro (review runs of run S1) were made on that design. The table lists what
was run and what came out, and doc/design_review.rst gives each finding with its cover.

| Finding | Run | Result |
|---|---|---|
| wake with PD released 0.1, 2 and 19 ns after a clock edge | first macro, ss_cold, 2 seeds each (`make wake-offsets`) | 179.9, 178.0 and 161.0 ns |
| reads that agree without sensing | first macro, read strobe removed, tt, 2 seeds | 134 and 178 of 256 read bits agreed |
| disturb bench that cannot see a flip | first macro, access device 2.0 and 8.0 um, fs_hot, 10 seeds | no flip; margin from 1468 to 1093 and 749 mV; listed miss |
| skewed challenge lines | first macro, stats with 0.2 ns skew, tt, 8 seeds | 0.90 % and 0.94 % of the bits changed |
| bitline loads of the stats and macro benches | D7, `benches/blocks/bitline_load.sp`, tt | 24.0 fF on both at 0 V, 30.0 fF with the cell node |
| pull-up stacks that keep the previous state when cold | D8, reset bench, states held 2 us, tt at -40 C and 1.8 and 1.62 V, tt, ss_cold, ff_hot | at most 0.0145 mV from the previous state |
| charging through the bitlines favours the pull-ups | D2 and D3, stats, tt, 16 seeds | pulldown_alike_pct 96.2 % (wordline high), 92.5 % (wordline low); listed miss |
| floating row picks up the other rows' data | D9, resolve bench, 1.98 V and 85 C, other rows all holding one state on BL, then on BLB | at most 0.31 mV before the rail rises, 0.16 mV following the stored data |
| block benches at the crossings of the ranges | X1, `make crossings`, 1 seed | every block works at every crossing except the precharge clamp level, 9.0 and 9.6 mV against its 8 mV sizing target at FF and SF, 1.62 V, 85 C (listed) |
| 2-core CI | C2, the whole of `.ci/run` pinned to 2 cores, commit c07cbcb; C3, the same on commit 8d7e9c7 with an empty HOME | C2: SIGNOFF OPEN as S5, in 125.8 min against the plan's 120 min. C3: SIGNOFF PASS on both configurations in 82.2 min, 159.4 CPU min (157.3 user, 2.2 system) |
| precharge driving into the discharge clamp (third review) | X2, drivers bench, DIS and PRE_B on one edge into 16 precharge stages, tt and four crossings | the precharge starts 0.09 to 0.17 ns after DIS is below 25 % |
| gate-level controls (third review) | G1 and FL2, routed sequencer with SDF against the RTL, slow and fast Liberty | G1 found 0.5 ns pulses on LINE at the start of reset (failure note 24); after the fix no pulse on any control (FL2) |
| release edges moved against RAIL (third review) | not run | on the pending list |
| screening at one condition (review of the scrambler) | MD1, model bench | 3.23 % residual flips with 18.2 % discarded; 0.19 % with 30.0 % when enrolled at three conditions |
| disturb bench that never overlapped the precharge with the wordline (third review) | DB1, disturb through the real drivers, fs_hot at -40 and 85 C, 100 seeds | the wordline stays above 0.4 V for 0.26 to 0.36 ns after the precharge turns on, no flip, margin at least 1423 mV |
| read stability without the bitline load (third review) | DB4, precharge held on through every read, fs_hot, 2 seeds | margin at least 1396 mV at 85 C |
| unselected rows in the first half of reset (third review) | DB2, a column held through another row's reset and release, ff_hot, 2 seeds | the floating high node at most 69 mV below VVDD, back within 1.5 ns |
| driver edges on the macro's loads | DB5, ss_cold, no mismatch | wordline rise 0.73 ns and fall 0.42 ns, CN rise 1.9 ns and fall 1.0 ns |
| where the macro's time points go (sign-off revision) | MT1, 400 ns of the macro deck at tt, seed 1, in variants | failure note 28 |
| decisions after the release half-cycle (sign-off revision) | MV3, macro at tt and ss_cold, 2 seeds | a cell at ss_cold reached 80 % of VVDD 13.2 ns after DIS, so the fine steps now run to the strobe |

The crossings of run X1 are SS at 1.98 V and -40 C, FF at 1.62 V and 85 C, SF at 1.62 V and 85 C,
FS at 1.98 V and -40 C, and passives high with FF (1.98 V, 85 C) and low with SS (1.62 V, -40 C),
each with every block bench and the disturb bench. The worst figure of each block over tt and the
six crossings is given in the next table, judged against the specification's row where one names
the figure and otherwise against the block's own sizing target. The reset and disturb benches ran
2 seeds and the others none.

| Block bench | Result | Worst figure over the crossings |
|---|---|---|
| drivers | works | slowest edge 1.22 ns (SS, passives low), leakage of 16 drivers 0.98 nA |
| header | works | droop 62 mV (FF, 1.62 V, 85 C) against its 50 mV target and the 70 mV release allowance, wake 27.6 ns, leakage 1.95 nA |
| isolation | works | output at most 0.10 mV while isolated |
| precharge | misses its target at two crossings | clamp level 9.0 mV (FF) and 9.6 mV (SF), both at 1.62 V and 85 C, against 8 mV |
| sense_amp | works | no error at 100 mV, delay at most 1.61 ns |
| disturb | works | no flip, read margin at least 1180 mV |
| reset | works | reset_diff_mv at most 0.0102 mV |
| resolve | works | no sense error |

Run X1 was made before the release timing was changed. Run X2 repeats only the drivers bench
(schematic), with the precharge driver added, at tt and at FF 1.62 V 85 C, SS 1.98 V -40 C, FS 1.98 V -40 C and SF
1.62 V 85 C: the precharge starts 0.09 to 0.17 ns after DIS has fallen below 25 %, and DIS falls in
at most 0.20 ns. The other block benches have not been run again at the crossings.

## 8. Run times and budget

Each bench runs one ngspice thread a run, and each bench's time-out (`minutes` in
`signoff/mobilekey.toml`) is about three times its run with the machine loaded. The table gives
each bench's devices and time points, and from runs F4 and F7 (the design described here) and F3
(commit 5b31979, before the wired array and the tile's release bench), each the whole of `.ci/run`
on a clean clone with an empty HOME on 8 cores, wrapped in `time`, the minutes of its slowest run
and the CPU minutes of all its runs. A run's minutes are taken from the times of the files in its run
folder (the netlist written before ngspice starts, the last output written after it ends), so they
leave out the few seconds before and after.

| Bench | Devices | Time points a run | Minutes a run, loaded (F4, slowest) | Minutes a run (F7, slowest) | Runs | CPU minutes (F4) | CPU minutes (F3) | Time-out |
|---|---|---|---|---|---|---|---|---|
| macro (5 corners x 2 seeds) | about 2,300 | 8,402 to 8,529 (F4) | 9.4 | 7.08 | 10 | 89.5 | 61.5 | 30 min |
| stats (16 seeds) | 687 | about 27,300 (3 conditions) | 3.8 | 3.12 | 16 | 56.7 | 37.4 | 12 min |
| disturb (100 seeds x 2 temperatures) | | | 0.38 | 0.26 | 200 | 51.7 | 30.2 | 1.2 min |
| model, perturbation and noise runs and the model | about 2,060 | about 8,000 | 4.3 | 4.67 | 1 | 4.3 | 4.1 | 13 min |
| flow, OpenROAD, timing, gate-level check and energy | | | 5.7 | 6.07 | 1 | 5.7 | 6.2 | 19 min |
| reset | | | 0.25 | 0.16 | 6 | 1.3 | 1.1 | 0.75 min |
| leakage | | | 0.6 | 0.42 | 1 | 0.6 | 0.4 | 2 min |
| logic, Verilator bench and Icarus reset test | | | 0.2 | 0.16 | 1 | 0.2 | 0.2 | 0.6 min |
| tile (3 corners) | 405, 120 of them in the extracted tile | about 2,660 (T1) | 4.2 | 4.03 | 3 | 12.3 | not in F3 | 13 min |
| planted faults of both configurations, unit tests, tile drawing, sequencer build | | | | 8.2 wall | | about 20 (9.0 wall) | about 4 | as their benches |
| total, `time bash .ci/run` | | | 44.4 wall (F4), 25.8 (F3) | 36.8 wall, 188.0 CPU (185.7 user, 2.3 system) | | 192.3 (190.0 user, 2.4 system) | 145.4 (143.3 user, 2.1 system) | |

Run F4, the whole of `.ci/run` on a clean clone of commit 09fb3b4 with an empty HOME, timed the
design described here: the wired cell and array, the shielded tile of run L4 and the tile's
release bench with its planted fault. It ended SIGNOFF OPEN on both configurations, with every
open item on the pending list, in 44.4 minutes of wall time and 192.3 CPU minutes (190.0 user, 2.4
system). Two other benches shared the machine for the whole run and four more for its first
minutes, so its wall time is an upper figure. The CPU time meets the 200-minute aim, and the wall
time misses the 30-minute aim, which stands on the pending list. The tile configuration took 9.4
minutes of it (4.2 for its rows and 5.2 for its planted faults), and the macro's wired rows run
about 8,450 time points. Every time-out is 2.8 to 3.3 times its bench's slowest run in F4 and F7
together.

Runs F5 to F7 timed the same design on 8 cores of an otherwise idle machine (section 10) and ended
SIGNOFF OPEN on both configurations, with every open item on the pending list. The wall time still
misses the 30-minute aim, and the macro's ten runs hold most of it.

Run F3 ended with SIGNOFF PASS on both configurations and met the aims of 30 minutes of wall time
on 8 cores and 200 CPU minutes in all. It shared the machine with other benches run at the same
time, one corner at a time (load average 5 to 8), so it is not a run on an idle machine. Run C3,
the same design pinned to cores 0 and 1 with `taskset` while other work ran on the other six,
took 82.2 minutes of wall time and 159.4 CPU minutes, within the 100 minutes that the CPU aim
allows on 2 cores and the 120 minutes after which CI is cut. Both runs were made before the drawn
wiring of the lumped rows and the tile's release bench were added, which runs F4 to F7 time.

Before this revision a macro run took 12.3 minutes and 14,242 time points at tt (run B0), a stats
run 5.8 minutes and the model bench 9.1, and the whole of `.ci/run` took 45.0 minutes on 8 cores
(run F1) and 125.8 minutes on 2 cores (run C2). Failure note 28 gives where the macro's time went.

## 9. Sign-off and tests

`signoff` is the project's sign-off tool and must be installed on the machine; the project does not
contain it. It runs every bench of each configuration in `signoff/` at the corners of the locked
limits file, holds each figure to the specification, and ends with one verdict line. Only a last
line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list, `signoff/pending`, which also names every part of the specification that is not built
yet.

The two commands of everyday use are given in section 1.

Further targets are `make mc SEEDS=16 CORNER=tt` (mismatch responses of the bench row for all 25
challenges, printed as a table), `make layout` and `make extract` (section 6), `make layout-plot`
(a PNG of the tile into `build/layout/`), `make crossings` (run X1), `make skew` and
`make wake-offsets`. `make model CORNER=ff` runs the model bench at one process corner, prints its
figures and plots the predicted flip rate of each challenge into `build/model/` (for ff,
`model_flip_ff_hot.png`), against a stats run when one is given (`make model CORNER=tt
STATS=build/mc`). `make logic` runs the Icarus reset test, the Verilator bench against its
reference model and the stock OpenROAD flow of the sequencer (`make logic-reset`, `make
logic-bench`, `make flow`). `make logic-gates` simulates the routed sequencer with SDF at the slow
and fast corners against the RTL, `make flow-plot` draws the routed sequencer into
`build/flow/sequencer_layout.png`, and `make logic-compare` runs the sequencer of commit c07cbcb
against the present one with SCRAMBLE at 0 (it needs the git history, so CI does not run it). That
comparison now reports differences by design: the present sequencer refuses a READ of a row not
evaluated since the last wake, so the two part at the first such READ (558,543 of 1,599,996
samples differ). With every READ of the comparison turned into a START they agree in every sample
(run LG3).

Four planted faults check the checks. `tests/faults/header_standard_vt.patch` draws the header as a
standard-Vt device, which the leakage row catches (591 nA at ff_hot against 3.6 nA), and
`tests/faults/tile_lvs_open.patch` drops the contact of each access drain to its bitline, which the
tile's LVS catches. `tests/faults/pulldown_wide_device.patch` draws one pull-down inverter device
of the cell at twice its width, which the model's offset row catches (85 % of the mismatch spread
against 10 %) and which moves the model's flip rates (run MP). `tests/faults/unstable_last_repeat.patch`
lets UNSTABLE keep only the last repeat's XOR, which the logic bench catches with 257,253 failed
comparisons (run LG3).

The unit tests in `tests/` cover every measurement that the project writes itself: the legal
challenge count, response distances and flip rates, the ngspice raw file reader, the scoring of the
macro and stats benches (with the class correction, the strobe check and the step through the
decisions), the disturb bench's own measures, run in ngspice on a small column, the sequencer's
energy over the window, the response table and plots, and the response model with its kit and
netlist readers. Each has a case with a known answer, picks a worst
in both orders where it picks one, and fails on a missing or garbled input.

## 10. Run record

Runs S3 and S4 are the whole `signoff run` of both configurations by `.ci/run` on clean clones of
commits 27a0c51 and a5e816b, 2026-12-23. Run F3 is the same on the design described here. The
other runs were made once outside CI with `signoff sim`, at the corners and seed counts given in
the table, most of them while the design was worked out, and their designs differ as the table
says. Runs from B0 on were made on 2026-12-24.

| Run | Bench and design | Corner, seeds |
|---|---|---|
| D1 | stats, clamped evaluation, honest bitline loads | tt, 16 |
| D2 | stats, row rail, release with the wordline high | tt, 16 |
| D3 | stats, row rail, release with the wordline low | tt, 16 |
| D4 | stats, as D3 with a 0.84 um rail PMOS | tt, 8 |
| D5 | macro, clamped evaluation with RAIL held low, repaired measurement | tt, 2 |
| D6 | macro, row rail, release with the wordline low | tt, 2 |
| D7 | bitline load bench | tt |
| D8 | reset bench, row rail, states held 2 us | tt, ss_cold, ff_hot, and tt at -40 C, 2 each |
| D9 | resolve bench, row rail, unequal column loads | tt at 1.98 V and 85 C |
| M1 | stats, as D3 | tt, 32 |
| X1 | block benches and disturb at the crossings (`make crossings`) | six crossings and tt |
| L1 | `signoff run signoff/mobilekey_tile.toml`, side B turned by 180 degrees | tt, ss_cold, ff_hot |
| L2 | `signoff run signoff/mobilekey_tile.toml --only lock,pex,lvs,drc` and `make extract` on the mirrored cell, couplings by `layout/couplings.py` | none |
| L3 | as L2 with the crossing between two VSS tracks, and the planted LVS fault by `--only faults` | none |
| L4 | as L3 with VSS tracks between the challenge lines and VPU, WL and the VVDD band, and the planted faults by `--only faults` | none |
| T1 | tile bench on the drawing of run L1, `signoff sim signoff/mobilekey_tile.toml tile --corner CORNER` | tt, ss_cold, ff_hot |
| T2 | as T1 on the schematic tile (`--schematic`) | tt, ss_cold, ff_hot |
| T3 | as T1 with the step halved to 10 ps, in a copy of the deck under build/ that bisects 0101_0101 alone within 0.32 mV of T1's balance points | tt |
| T4 | as T1 on the drawing of run L3, with the wiring of the lumped parts from run L3 | tt, ss_cold, ff_hot |
| TX1 | copies of T4's deck that bisect one challenge to 0.2 mV: the tile turned in the bench, its wiring removed, the schematic tile, the column wiring removed, the challenge lines' lumps made equal, the discharge lump on VSS and the lumped bitlines; VVDD and the challenge lines saved at a start of -4.6 mV, and VVDD's lowest value with the lumped bitlines | tt |
| TQ1 | charge that BL0 and BLB0 take from their precharge stage from 31.5 to 41.9 ns, in a copy of T4's deck with the discharge lump on VSS | tt |
| T5 | tile bench with the lumped bitlines, `signoff sim signoff/mobilekey_tile.toml tile -j 2` | tt, ss_cold, ff_hot |
| TF1 | as T5 on a copy of the project with the planted QB spur applied and the tile redrawn | tt |
| D10 | macro, DIS held through the first half of release | sf_cold and tt, 2 |
| D11 | stats, as D10, both rows on one set of drivers | tt, 16 |
| D12 | stats, macro and leakage, as D11 with the precharge interlocked with DIS | tt (leakage ff_hot), 16 and 2 |
| X2 | drivers bench with the precharge driver | tt and four crossings |
| N1 | macro, as S4 with a relative tolerance of 1e-4 | ss_cold, sf_cold, 2 |
| M2 | stats, as S4 | tt, 32 |
| LG2 | logic bench and Icarus reset test on the final sequencer, `signoff sim signoff/mobilekey.toml logic` (32,254,099 checks in run F1) | none |
| FL1 | sequencer through the stock OpenROAD flow, `signoff sim signoff/mobilekey.toml flow` | slow and fast Liberty |
| G1 | FL1's routed sequencer simulated with SDF in Icarus against the RTL (`make logic-gates`) | slow and fast Liberty |
| FL2 | as FL1 with G1's check inside, on the final sequencer with LINE formed glitch-free | slow and fast Liberty |
| C2 | the whole of `.ci/run` on a clean clone of commit c07cbcb, pinned to 2 cores | as S4 |
| F1 | the whole of `.ci/run` on a clean clone of commit 35c8c93, on 8 cores | as S4, and tt for the model |
| MD1 | model bench, `make model CORNER=tt STATS=build/mc` | tt |
| MD2 | model bench, `make model CORNER=ff` | ff_hot process |
| MD3 | model bench, `make model CORNER=ss` | ss_cold process |
| MF | stats, as S4, `signoff sim signoff/mobilekey.toml stats --corner ff_hot --samples 16` | ff_hot process, 16 |
| MS | stats, as MF at ss_cold | ss_cold process, 16 |
| MP | model bench on a copy with the planted cell fault, before the enrolment figures were added | tt |
| B0 | macro of commit 75ea603 (run S4's design) on this machine, timed, scored afterwards with that commit's score | tt, 2 |
| MT1 | 400 ns of the macro deck in variants: maximum step, device bypass, clock source, step marks, trtol (failure note 28) | tt, seed 1 |
| MV2 | macro with the clock in the co-simulation, 2 ns maximum step with marks through each release, device bypass, the guard reads of row 1 dropped for the strobe check | tt, 2 |
| MV3 | as MV2 with the second wake on 0101_0101 and a refused read of row 1 | tt and ss_cold, 2 |
| MV4 | the macro bench as committed, marks from DIS until the strobe of the resolve cycle | ss_cold, sf_cold, ff_hot, fs_hot, 2 |
| MV5 | as MV4 | tt, 2 |
| LG3 | logic bench and Icarus reset test with the READ rule, `signoff sim signoff/mobilekey.toml logic` | none |
| FL3 | flow with the gate-level energy run, `signoff sim signoff/mobilekey.toml flow` | slow, fast and typical Liberty |
| DB1 | disturb bench through the real drivers, `signoff sim signoff/mobilekey.toml disturb --corner fs_hot --samples 100` | fs_hot at -40 and 85 C, 100 |
| DB2 | a column held through another row's reset and release, a bench made for the run and not kept | ff_hot, 2 |
| DB3 | disturb bench at its own step, at half of it and at 0.01 ns throughout | fs_hot at -40 and 85 C, seed 1 |
| DB4 | disturb bench with the precharge held on through every read, made for the run and not kept | fs_hot, 2 |
| DB5 | the disturb column with its edges and bitlines saved, made for the run and not kept | ss_cold, none |
| S5 | stats, one row a run with fine points at the wordline fall and the release, `signoff sim signoff/mobilekey.toml stats --corner tt --samples 16` | tt, 16 |
| MD4 | model bench on the rows of run S5, `signoff sim signoff/mobilekey.toml model --corner tt` | tt |
| F4 | the whole of `.ci/run` on a clean clone of commit 09fb3b4 with an empty HOME, 8 cores shared with other benches, timed: 44.4 min wall, 192.3 CPU min, SIGNOFF OPEN on both configurations | as the configurations set |
| C3 | the whole of `.ci/run` on a clean clone of commit 8d7e9c7 with an empty HOME, pinned to 2 cores, timed: 82.2 min wall, 159.4 CPU min, SIGNOFF PASS on both configurations | as F3 |
| E1 | macro with zero-volt supply branches in the core, before the wiring of the lumped rows, on the drawing of run L1 | tt, 2 |
| E2 to E5 | macro with the wiring of the lumped rows on the drawing of run L3: runs that the co-simulation stopped with a time reversal (failure note 35) | tt, 2 |
| E6 | as E2 with the sequencer's outputs delayed 2.5 ns | tt, 2 |
| MV6 | macro of commit 7414c6d: wired lumped rows, drawing of run L3, row 1 on 0110_1111, supply branches in the core | all five, 2 (ff_hot cut by its time-out) |
| MV7 | as MV6 at ff_hot alone | ff_hot, 2 (cut by the time-out) |
| MV8 | macro without the supply branches (commit ebfdfbc) | ff_hot, 2 |
| MD5 | model bench on mobilekey_bitcell_wired, `signoff sim signoff/mobilekey.toml model --corner tt` | tt |
| S6 | stats on mobilekey_bitcell_wired with the column and row wiring, `signoff sim signoff/mobilekey.toml stats --corner tt --samples 16` | tt, 16 |
| DB6 | disturb bench with the other bitlines lumped as one precharged node | fs_hot at -40 and 85 C, 4 |
| T7 | tile bench on the drawing of run L4 with the lumped wiring of run L4, `signoff sim signoff/mobilekey_tile.toml tile` | tt, ss_cold, ff_hot |
| MD6 | model bench with the row and column wiring of run L3 in its rows | tt |
| MD7 | as MD6 with the wiring of run L4 | tt |
| MV9 | macro on the drawing and wiring of run L4 | tt, 2 |
| F5 | the whole of `.ci/run` on a clean clone of commit 199521a (the design of F4) with an empty HOME, 8 cores of an otherwise idle machine, timed: 38.6 min wall, 193.0 CPU min (190.5 user, 2.5 system), SIGNOFF OPEN on both configurations | as the configurations set |
| F6 | the whole of `.ci/run` on a clean clone of commit b82e0ae (the design of F4, with the time-outs of run F5) with an empty HOME, 8 cores of an otherwise idle machine, timed: 37.5 min wall, 187.9 CPU min (185.5 user, 2.5 system), SIGNOFF OPEN on both configurations | as the configurations set |
| F7 | the whole of `.ci/run` on a clean clone of commit ab5d0ed (the design of F4, with the time-outs of the disturb, reset and logic benches at three times their run) with an empty HOME, 8 cores of an otherwise idle machine, timed: 36.8 min wall, 188.0 CPU min (185.7 user, 2.3 system), SIGNOFF OPEN on both configurations | as the configurations set |
| F3 | the whole of `.ci/run` on a clean clone of commit 5b31979 with an empty HOME, 8 cores, timed: 25.8 min wall, 145.4 CPU min, SIGNOFF PASS on both configurations | as the configurations set |

The energy of one evaluation of each challenge class and of one
read, from the start of its reset cycle to the end of its capture cycle, is given in the next
table for the first macro's evaluation (run D5) and the row rail (runs D6 and S3, tt). Each figure
is VDD's alone. The sequencer's own energy is not in it.

| Challenge class (pull-up, pull-down branches per side) | Clamped evaluation, D5 (pJ) | Row rail, D6 (pJ) |
|---|---|---|
| 1, 1 | 14.81 to 15.00 | 9.55 to 9.60 |
| 1, 2 | 14.97 to 15.10 | 9.69 to 9.75 |
| 2, 1 | 16.37 to 16.65 | 9.87 to 9.88 |
| 2, 2 (1111_1111) | 16.11 to 16.23 | 9.51 to 9.56 |
| one read | 4.15 to 4.25 | 4.15 to 4.23 |
| energy per bit, wake, 1111_1111 and one read | 1.645 to 1.658 | 1.240 to 1.244 |

The first macro's README gave 1.984 pJ per bit, but that figure left out the costliest challenge
class, the capture cycle of the read and the gate charge of the control nets. The repaired
measurement evaluates 1111_1111 first and counts all three. Run D5 applies it to the clamped
evaluation on the loads at the access length, with RAIL held low. Note that every pull-up of the
row then passes the 4 um PMOS of its rail driver, which limits the clamp current, so D5 is not the
first macro's circuit. On that circuit the design review integrated 24.7 pJ for a one-branch and
40.2 pJ for a two-branch evaluation from run S1's raw file, about 2.95 pJ per bit, and the first
macro's 1.984 pJ per bit is therefore an undercount. The row rail removes the clamp current, so one
evaluation costs about 9.6 pJ for every class.

## 11. Tools

The project uses ngspice 45 with d_cosim and Icarus Verilog, Verilator, Yosys and OpenROAD with
the stock OpenROAD-flow-scripts under `$FLOW_HOME`, OpenSTA, Magic, Netgen and KLayout, the SKY130
PDK under `$PDK_ROOT`, Python 3 with NumPy, pytest and matplotlib, and `signoff`. The sequencer's energy is taken from `sta`, the OpenSTA of the OpenROAD installation, with the typical sky130_fd_sc_hd Liberty. `.ci/run` checks
that the tools are present, installs the Python packages and calls `make test`.
