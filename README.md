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
challenges give each cell up to 25 different mismatch decisions.

## 1. Design

The array, the precharge stage and the StrongARM sense amplifiers sit on a gated supply VVDD behind
a thin-oxide high-Vt PMOS header. The header gate driver, the wordline, challenge, row rail and
control drivers and the output isolation run on the always-on VDD. A SystemVerilog sequencer runs
power-down, wake, settle, reset, release and readout. The macro takes no bias current, and the
50 MHz clock comes from the system.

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

Unselected rows keep their rail at VVDD and hold their data, because every legal challenge leaves
at least one branch on in each network. A READ of any row therefore returns its last evaluation.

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

## 2. Sequencer interface

The sequencer ports are given in the table below.

| Port | Direction | Function |
|---|---|---|
| CLK, RST_N | in | 50 MHz clock, asynchronous reset |
| PD | in | power-down request; SLEEP follows its release at once |
| START, ROW[2:0], CHALLENGE[7:0] | in | start one evaluation of a row |
| READ | in | ordinary read of ROW, with no evaluation |
| REPEATS[3:0] | in | extra evaluations for screening, 0 for none |
| SCRAMBLE[7:0] | in | scrambler steps applied to the response, 0 for the raw response |
| RESPONSE[31:0], VALID, ERROR, BUSY | out | result; ERROR for an illegal challenge, which is not evaluated |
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
repeat's decision, so it equals the raw RESPONSE only where UNSTABLE is 0 and the macro has not
been powered down since the evaluation.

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

## 3. Results

Every figure below comes from transistor-level simulation, except those of the response model
(Python, from the model bench's transistor runs), the logic bench (RTL) and the flow (OpenROAD and
the routed netlist). The datasheet, `doc/datasheet.md`, gathers them by function. The 2 x 2 tile is simulated from its
extracted layout in every bench that contains it (rows 0 and 1 of the macro, the disturb, reset and
resolve benches). The other blocks are schematics with estimated wire loads and junction areas.
The stats bench is built from schematic bitcells, as the specification sets its rows. Run S4 is
the whole `signoff run` of both configurations by `.ci/run` on a clean clone of commit a5e816b,
2026-12-23, with fixed seeds 1 and up. Run S3 is the same on commit 27a0c51, before the release
timing was changed (failure notes 21 to 23). The other runs named here were made once outside CI on
the same day with `signoff sim`, and are listed in the next table.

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
| L1 | `signoff run signoff/mobilekey_tile.toml` | tt, ss_cold, ff_hot |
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

The table below gives each row with its limit and the worst value over its corners and seeds.

| Row | Figure | Limit | Corners, seeds | Value | Source | Status |
|---|---|---|---|---|---|---|
| function_tt | reads agreeing with the settled cells and the last evaluation | at least 256 bits | tt, 2 | 256 | extracted tile, S4 | met |
| function | reads agreeing with the settled cells and the last evaluation | at least 256 bits | all five, 2 | 256 at every corner | extracted tile, S4 | met |
| read_disturb | cells flipped by a read | 0 | fs_hot at -40 and 85 C, 100 | 0 (read margin at least 1401 mV) | extracted tile, S4 | met |
| flip_cold | flip rate, 1.62 V/-40 C against 1.8 V/27 C | at most 15 % | tt, 16 | 7.72 % | schematic, S4 | met |
| flip_hot | flip rate, 1.98 V/85 C against 1.8 V/27 C | at most 15 % | tt, 16 | 8.57 % | schematic, S4 | met |
| hd_inter | inter-instance Hamming distance | 45 to 55 % | tt, 16 | 50.25 % | schematic, S4 | met |
| hd_challenge (stretch) | distance between one cell's responses to different challenges | at least 30 % | tt, 16 | 31.69 % | schematic, S4 | met, gates nothing |
| wake | power-down release to the first correct response | at most 200 ns | ss_cold, 2 | 179.9 ns | extracted tile, S4 | met |
| leakage | power-down current of VDD, VVDD from 0 V | at most 200 nA | ff_hot | 3.61 nA | schematic, S4 | met |
| energy | energy per response bit over wake, evaluation of 1111_1111 and one read with its capture cycle | at most 2 pJ | tt, 2 | 1.668 pJ | extracted tile, S4 | met |
| model_flip_cold (stretch) | model flip rate, 1.62 V/-40 C against 1.8 V/27 C | printed | tt | 5.42 % | model, MD1 | printed |
| model_flip_hot (stretch) | model flip rate, 1.98 V/85 C against 1.8 V/27 C | printed | tt | 7.56 % | model, MD1 | printed |
| goal model_error_cold_pp | model against stats bench, cold flip rate | at most 3 points | tt | 2.30 points (5.42 against 7.72 %) | model MD1, schematic S4 | met |
| goal model_error_hot_pp | model against stats bench, hot flip rate | at most 3 points | tt | 1.01 points (7.56 against 8.57 %) | model MD1, schematic S4 | met |
| residual_flip (stretch) | flip rate of kept cells at any condition, noise included, after enrolment at three conditions with REPEATS = 15 | at most 1 % | tt | 0.19 % (3.23 % when screened at 1.8 V and 27 C alone) | model, MD1 | met, gates nothing |
| discarded (stretch) | cells discarded by that enrolment | at most 50 % | tt | 30.0 % (18.2 % at 1.8 V and 27 C alone) | model, MD1 | met, gates nothing |
| logic_checks | comparisons of the Verilator bench against its reference model | at least 1000 | | 32,254,099 | RTL, LG2 | met |
| logic_failures | comparisons that failed | 0 | | 0 | RTL, LG2 | met |
| logic_reset | outputs unknown after reset in Icarus | 0 | | 0 | RTL, LG2 | met |
| flow_violations | detailed-route DRC and antenna violations of the sequencer | 0 | | 0 | OpenROAD, FL2 | met |
| flow_slack_slow | worst setup or hold slack, ss 1.60 V -40 C Liberty, 5 % derate | at least 0 ns | | 0.126 ns (hold) | OpenROAD, FL2 | met |
| flow_slack_fast | worst setup or hold slack, ff 1.95 V -40 C Liberty, 5 % derate | at least 0 ns | | 0.219 ns (hold) | OpenROAD, FL2 | met |
| control_glitches (own) | pulses under 2 ns on the analog controls of the routed sequencer with SDF | 0 | slow and fast Liberty | 0 (83 and 125 on LINE in run G1) | gate level, FL2 | met |
| gate_agreement, gate_outputs (own) | samples of the routed sequencer that differ from the RTL | 0 | slow and fast Liberty | 0 | gate level, FL2 | met |

The project adds rows of its own to the macro configuration and one to the tile's, given in the
next table and, for the sequencer's gate-level rows, in the table above.

| Row | Figure | Limit | Corners, seeds | Value | Source | Status |
|---|---|---|---|---|---|---|
| reset_clean | node difference after reset that depends on the previous state, states held 2 us | at most 1 mV | tt, ss_cold, ff_hot, 2 | 0.0076 mV | extracted tile, S4 | met |
| reevaluation | bits that differ when the first challenge is evaluated again after a power-down from a powered state | 0 | all five, 2 | 1 bit at ss_cold and at sf_cold, seed 1, 0 elsewhere | extracted tile, S4 | missed after three attempts, pending |
| release_supply | lowest VVDD over settle, reset and release | at least 1.55 V | all five, 2 | 1.596 V (ss_cold) | extracted tile, S4 | met |
| model_offset | largest offset of the nominal cell over challenge classes and conditions, share of the mismatch spread of D | at most 10 % | tt | 0.00002 % | model, MD1 | met |
| row_hold | bits of row 1 read after the row 0 evaluations that differ from its own evaluation | 0 | all five, 2 | 0 at every corner | extracted tile, S4 | met |
| tile_resolve | extracted tile, time from DIS falling to 80 % of the supply across the nodes | at most 30 ns | tt, ss_cold, ff_hot | 5.44 ns (ss_cold) | extracted tile, S4 | met |

The per-corner figures of the macro bench are listed below (two seeds each, run S4).

| Corner | Reads agreeing | Evaluation bits agreeing | Row 1 bits differing | Re-evaluation bits differing | Wake (ns) | Energy (pJ/bit) | Lowest VVDD in release (V) |
|---|---|---|---|---|---|---|---|
| tt | 256 | 160 | 0 | 0 | 179.9 | 1.662 to 1.668 | 1.763 |
| ss_cold | 256 | 160 | 0 | 1 and 0 | 179.9 | 1.293 to 1.294 | 1.596 |
| ff_hot | 256 | 160 | 0 | 0 | 179.9 | 2.148 to 2.149 | 1.908 |
| sf_cold | 256 | 160 | 0 | 1 and 0 | 179.9 | 1.251 | 1.596 |
| fs_hot | 256 | 160 | 0 | 0 | 179.9 | 2.180 to 2.181 | 1.932 |

The energy on the extracted tile is higher than on the schematic cells of run D6 (1.24 pJ per
bit at tt), because the drawn tile adds about 200 fF of wiring, much of it on VVDD, VPU and the
bitlines. At the fast corners it exceeds 2 pJ per bit, where the specification does not set the
row. The first challenge is evaluated again after a 60 ns power-down from a powered state, in
which VVDD does not collapse. In run S3 one bit differed at sf_cold, seed 1, because the wordline
and DIS fell on one edge and the overlap of the two edges set the level from which the nodes
floated. DIS now holds the bitlines until mid-release (failure note 21), and the precharge is
interlocked with DIS (note 22). In run S4 one bit still differs at ss_cold and at sf_cold, seed 1.
The two evaluations float from levels within 0.1 mV, and the differing cell is one whose pull-up
and pull-down mismatch cancel, which turns on far less than the kT/C noise of its nodes (note 23).
After three recorded attempts the row stands on the pending list with this figure, and the
sequencer's screening is the part that is to remove such cells.

The sequencer is not part of the energy row. Routed by the stock OpenROAD flow on sky130_fd_sc_hd
(run FL2), it has 1,148 cells, 215 of them flops, in a core of 24,605 um2 at 40 % utilization, and
draws 865 uW at 50 MHz with its inputs held (1,880 uW at the tool's default activity), about 17 pJ a
cycle. A wake, evaluation and read of about 11 cycles therefore costs about 12 pJ per bit in the
sequencer, beside the macro's 1.668 pJ, so the SoC should stop CLK while the macro is idle or
powered down (failure note 26).

The energy row is set at tt only. The energy of one evaluation of each challenge class and of one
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
| S4 | as D12, each row on a macro's own header and drivers (final) | 7.72 % | 8.57 % | 50.25 % | 31.69 % | 15.2 | 93.0 % | 9.32 / 10.01 |
| M2 | as S4, 32 seeds (`make mc SEEDS=32`) | 7.55 % | 8.16 % | 49.73 % | 31.16 % | 15.2 | 93.0 % | 9.32 / 10.00 |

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

The read margin of the disturb bench is the closest approach of the high and low cell nodes during
a read. The disturb bench counts flipped cells only on cells that had settled before the read. The
flip rates keep every cell in the denominator, and a cell that has not settled to 80 % of VVDD in
either condition counts as flipped.

The macro needs no bias current and contains no feedback amplifier or self-biased block, so no
stability or start-up bench applies.

## 4. Layout

The drawn core is the 2 x 2 tile, written by `layout/mobilekey_tile.tcl`, one Magic script that
places the kit's device generators and draws the wiring by hand. One cell is drawn with side B as
side A turned by 180 degrees, so both halves carry identical wiring, and the tile places it four
times mirrored in x and y. A row of dummy devices runs along the top and bottom edges and dummies
close every device row. A VSS shield runs between the two columns and outside each BL, so BL and
BLB see the same neighbours. `make layout` draws the tile into `build/layout/` and runs Magic's
full rules and the kit's KLayout deck through signoff. `make extract` extracts capacitance, matches
the schematic with Netgen and runs the KLayout deck on the GDS once more. The figures of the
extraction (run L1, `signoff run signoff/mobilekey_tile.toml`) are given below.

| Figure | Value |
|---|---|
| tile | 18.64 x 27.08 um, 504.8 um2 |
| one cell | 5.57 x 10.73 um, 59.8 um2 |
| wiring capacitance of the tile | 202.9 fF |
| BL, BLB of each column | 5.462, 5.493 fF |
| Q, QB of each cell | 3.529, 3.538 fF |
| DRC (Magic and KLayout), LVS | clean, match |

![Drawn 2 x 2 tile, from the layout script, run L1](doc/tile_layout.png)

## 5. Review runs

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
| 2-core CI | C2, the whole of `.ci/run` pinned to 2 cores, commit c07cbcb | SIGNOFF OPEN as S5, in 125.8 min against the plan's 120 min; listed |
| precharge driving into the discharge clamp (third review) | X2, drivers bench, DIS and PRE_B on one edge into 16 precharge stages, tt and four crossings | the precharge starts 0.09 to 0.17 ns after DIS is below 25 % |
| gate-level controls (third review) | G1 and FL2, routed sequencer with SDF against the RTL, slow and fast Liberty | G1 found 0.5 ns pulses on LINE at the start of reset (failure note 24); after the fix no pulse on any control (FL2) |
| release edges moved against RAIL (third review) | not run | on the pending list |
| screening at one condition (review of the scrambler) | MD1, model bench | 3.23 % residual flips with 18.2 % discarded; 0.19 % with 30.0 % when enrolled at three conditions |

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

## 6. Run times

Each bench runs one ngspice thread a run. The table gives the measured wall time of a run in run
S4, with all eight cores busy, beside the budget of the plan.

| Bench | Runs | Budget a run | Measured a run |
|---|---|---|---|
| macro (5 corners x 2 seeds) | 10 | 6 min | 12.9 min (13.7 at most) |
| stats (16 seeds) | 16 | 3 min | 5.8 min (6.4 at most) |
| disturb (100 seeds x 2 temperatures) | 200 | 12 s | 10 s (13 at most) |
| tile sign-off, whole | 1 | | 8 s |
| logic, Verilator bench and Icarus reset test (run LG2) | 1 | | 11 s |
| flow, stock OpenROAD flow, timing and gate-level check (run FL2) | 1 | | 5.6 min |
| model, perturbation and noise runs and the model (run MD1, all eight cores busy) | 1 | | 9.9 min |

The whole of `.ci/run` took 35.9 minutes on 8 cores in run S4 (30.2 in run S3), against an aim of
30 minutes. The macro run is over its budget, because the sequence grew from 2.19 to 2.56 us for
the row 1 evaluation and the second wake, and the extracted tile adds nodes. The stats run grew
when each bench row took its own header and drivers. The whole of `.ci/run` on commit 35c8c93, with the model, logic and flow benches and all four
planted faults, took 45.0 minutes on 8 cores (run F1), in which the benches took 36.5 and the
faults 8.3 minutes. Its figures equal those of run S4 in every row that both hold. The whole of
`.ci/run` on commit c07cbcb, pinned to 2 cores, took 125.8 minutes (run C2), against
the plan's 120. It held the tile, macro, stats, leakage, disturb and reset benches and two planted
faults, but not yet the model, logic and flow benches with their two faults, which add about 30
core-minutes.

## 7. Sign-off and tests

`signoff` is the project's sign-off tool and must be installed on the machine; the project does not
contain it. It runs every bench of each configuration in `signoff/` at the corners of the locked
limits file, holds each figure to the specification, and ends with one verdict line. Only a last
line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list, `signoff/pending`, which also names every part of the specification that is not built
yet.

The two commands of everyday use are given below.

| Command | What it does |
|---|---|
| `make sim CORNER=ss VDD=1.62 TEMP=-40` | powers up, wakes, evaluates and reads the critical row at one corner through the sequencer (two mismatch seeds), prints the figures and writes `build/sim/macro_waveforms.png` |
| `make test` | builds the sequencer for d_cosim, draws the tile, runs the unit tests, runs `signoff run` on `signoff/mobilekey_tile.toml` and `signoff/mobilekey.toml` and prints the pending list; CI runs it through `.ci/run` |

Further targets are `make mc SEEDS=16 CORNER=tt` (mismatch responses of both rows for all 25
challenges, printed as a table), `make layout` and `make extract` (section 4), `make layout-plot`
(a PNG of the tile into `build/layout/`), `make crossings` (run X1), `make skew` and
`make wake-offsets`. `make model CORNER=ff` runs the model bench at one process corner, prints its
figures and plots the predicted flip rate of each challenge into `build/model/` (for ff,
`model_flip_ff_hot.png`), against a stats run when one is given (`make model CORNER=tt
STATS=build/mc`). `make logic` runs the Icarus reset test, the Verilator bench against its
reference model and the stock OpenROAD flow of the sequencer (`make logic-reset`, `make
logic-bench`, `make flow`). `make logic-gates` simulates the routed sequencer with SDF at the slow
and fast corners against the RTL, `make flow-plot` draws the routed sequencer into
`build/flow/sequencer_layout.png`, and `make logic-compare` runs the sequencer of commit c07cbcb
against the present one with SCRAMBLE at 0 (it needs the git history, so CI does not run it).

Four planted faults check the checks. `tests/faults/header_standard_vt.patch` draws the header as a
standard-Vt device, which the leakage row catches (591 nA at ff_hot against 3.6 nA), and
`tests/faults/tile_lvs_open.patch` drops the contact of each access drain to its bitline, which the
tile's LVS catches. `tests/faults/pulldown_wide_device.patch` draws one pull-down inverter device
of the cell at twice its width, which the model's offset row catches (85 % of the mismatch spread
against 10 %) and which moves the model's flip rates (run MP). `tests/faults/unstable_last_repeat.patch`
lets UNSTABLE keep only the last repeat's XOR, which the logic bench catches with 262,372 failed
comparisons.

The unit tests in `tests/` cover every measurement that the project writes itself: the legal
challenge count, response distances and flip rates, the ngspice raw file reader, the scoring of the
macro and stats benches, the response table and plots, and the response model with its kit and
netlist readers. Each has a case with a known answer, picks a worst
in both orders where it picks one, and fails on a missing or garbled input.

## 8. Tools

The project uses ngspice 45 with d_cosim and Icarus Verilog, Verilator, Yosys and OpenROAD with
the stock OpenROAD-flow-scripts under `$FLOW_HOME`, OpenSTA, Magic, Netgen and KLayout, the SKY130
PDK under `$PDK_ROOT`, Python 3 with NumPy, pytest and matplotlib, and `signoff`. `.ci/run` checks
that the tools are present, installs the Python packages and calls `make test`.
