<!--
==============================================================================
failures.md -- design failures met and their fixes
==============================================================================
-->

# mobilekey design failures

Each note gives the failure as it was seen, its cause and the fix that is now in the design or bench.
The figures in these notes come from `signoff sim` runs made on 2026-12-23 while
the design was worked out, outside CI, at the corner and seed count that each note gives, and the
later notes name their runs from the README's run table. The figures of the design as it stands
are those of run S3 in the README.

## 1. Sequencer clocked twice per cycle in d_cosim

The macro bench read back every 20 ns although the clock period is 20 ns per phase pair, and the
sequencer stepped through its phases at twice the clock rate. The adc_bridge of the clock had
different low and high thresholds, so each edge passed through the unknown state, and Verilog counts
both 0 to X and X to 1 as rising edges. The bridges now use one threshold at half the supply.

## 2. Macro run far over its time budget

The first macro run was on course for more than 25 minutes. ngspice limits the step to the print step when no
maximum step is given, and a 50 ps print step forced about 57,000 time points. The run now uses a
0.5 ns step and maximum step with the KLU solver, and the sequencer takes the next command in the
capture cycle, which cut the sequence from 2.8 to 2.2 us.

## 3. VVDD not collapsed at the start of the wake

The first macro runs woke from VVDD near 0.55 V instead of 0 V. d_cosim gives every output the
value 0 until it first changes, so SLEEP was low at the operating point and during the supply ramp.
Controls that are high in power-down (SLEEP, ISO, PRE_B, DIS) now leave the bench host inverted
and pass a kit inverter, the supply is steady from time zero, and VVDD starts from 0 V.

## 4. Slow cells sensed too early at ss_cold

At ss_cold the macro bench read 250 and 254 of 256 bits, and some evaluation responses disagreed
with the cells. A cell with little mismatch was still resolving when the strobe fired 10 ns after
DIS fell, so the StrongARM saw a small or opposite difference. Release now lasts two cycles, and the
strobe fires 30 ns after DIS falls.

## 5. Header width against droop and wake energy

A 27 um header with MIM decoupling gave 77 to 334 mV of VVDD droop at ss_cold, or up to 59 pJ per
wake once the decoupling was large enough, because the droop is the header's on-resistance times
the load current and every picofarad on VVDD is charged at each wake. The hvt header is 320 um wide
with only 0.2 pF of MIM, which holds the droop under 50 mV. The kit models give 0.007 to 0.09 nA/um
of hvt leakage at ff_hot, far below the 3 nA/um assumed at first, so the wide header still leaks
about 2 nA.

## 6. Control-section expressions in block benches

Expressions in braces inside `.control` were taken as vector expressions and failed. Times and
thresholds are now passed with `.csparam` or taken from measured vectors.

## 7. Wordline rise with the final access devices

With the final access devices the wordline load rose to about 80 fF, and a 2 um PMOS gave a 1.0 ns
rise at ss_cold. The output PMOS of the wordline driver is 3 um wide, which gives 0.66 ns.

## 8. Clamp current and a clamp timed by a delay chain

With the challenge applied at mid-cycle of the reset cycle, the enabled pull-up branches of the
selected row drive current through the access devices into the clamped bitlines for 10 ns. With
0.45 um access devices the clamp cost 14.9 pJ per evaluation at tt, and at ff_hot the two-branch
pull-ups overcame the clamp and the cell began to regenerate under it (617 mV between the nodes
before DIS fell, 8 seeds). The access devices are now minimum length, which holds the nodes within
63 mV at ff_hot.

A discharge driver that released the bitlines a fixed delay after a request on the same edge as the
challenge was tried to shorten the clamp. It cut the energy to 1.39 pJ per bit, but the flip rate at
1.98 V and 85 C rose to 16.8 % over 16 seeds, and to about 19 % with twice the delay, because the
delay and so the clamp length moved with supply and temperature. The clamp is timed by the clock
again, and the driver was removed.

## 9. Longer pull-up challenge devices raised the flip rate

Making the pull-up challenge devices 0.30 um long cut the clamp current by half, but the flip rate
at 1.98 V and 85 C rose to 15.9 % over 16 seeds, above the 15 % limit. The smaller mismatch of the
longer devices left more cells decided by the supply and temperature shift. The challenge devices
are back at minimum length.

## 10. Release by the wordline

Releasing the cells by lowering the wordline, so that each cell decides on its own node
capacitance, raised the flip rate to 38 to 39 % over 8 seeds. Release stays with the discharge
edge and the wordline high, so that the cell decides while it charges its bitlines.

## 11. Reset in the control section dropped the solver and saves

The stats bench runs three conditions in one deck with `alterparam` and `reset`. The reset also
dropped the KLU option and the save list, so the last two conditions ran with the slower solver and
wrote every node, 327 MB a run. Both are now given again after each reset.

## 12. Sense amplifier common-mode range and offset

The first StrongARM had a dead zone near 0.66 V common mode at ss_cold, where both standard-Vt
input pairs were nearly off, and gave wrong answers at 100 mV in 3 of 4 seeds. An lvt PMOS pair
fixed it, but then out-drove the long-channel sinks at ff_hot, so the sinks are 1 um long. The SR
latch loaded its inputs unequally with the held state, which biased mid-range decisions, and now
sits behind an inverter on each side. The PMOS tail carries series devices gated by the outputs, so
no current flows once the latch has decided. The input offset is 15 to 18 mV sigma at a common
mode near VVDD.

## 13. Pull-down bits barely move the response

The decision is made while both nodes are still below the nfet threshold, so the pull-down
challenge bits move few responses, and one cell gives far fewer than 25 distinct answers. The
distance between one cell's responses to different challenges is therefore near the 30 % stretch
row. No fix is in place.

## 14. The clamped evaluation missed flip_hot on honest bitline loads

Once the stats bitlines carried the sense amplifier input devices, precharge and column load of a
macro bitline (24 fF at 0 V instead of 12 fF), the clamped evaluation gave a flip rate of 16.4 % at
1.98 V and 85 C over 16 seeds (run D1), above the 15 % limit. Each evaluation also cost 40 pJ with
one pull-up branch per side and 70 pJ with two, for the two rows of the bench. The heavier bitlines
lengthen the time in which the pull-up current alone charges the nodes, so supply and temperature
move more decisions. The evaluation now runs on the switched row rail with the wordline low (note 17).

## 15. Release with the wordline high on the row rail

With the row rail and the wordline held high, DIS falling and the rail rising half a cycle later,
the flip rates fell to 3.6 % and 6.0 % and the evaluation to 6.1 to 6.7 pJ (run D2), but the cell
still charged about 30 fF of bitline through its pull-ups before any pull-down conducted. The
pull-down bits changed a response in only 3.8 % of the pairs, hd_challenge stayed at 29.8 % and a
row gave 10.8 distinct responses over the 25 challenges. This release was not kept.

## 16. Slow rail rise

A rail driver with a 0.84 um PMOS, which lets the rail rise in about 3 ns so that the pull-downs act
near the trip point, gained only 2 points of pull-down influence and raised flip_hot to 11.9 %
(17.5 % in the worst seed) over 8 seeds (run D4). The rail PMOS is back at 4 um.

## 17. Release by the wordline, second time

Failure note 10 (a wordline release at 38 % flip rate) did not recur on the row rail. The wordline
now falls while DIS still holds the bitlines and nothing conducts from the rail, and the decision
starts at the rail edge, one net for both sides of every cell of the row. The cell decides on
about 5 fF of its own nodes. Over 16 seeds the flip rates are 9.1 % and 10.0 % and hd_challenge is
31.6 % (run D3), at 9.0 to 9.7 pJ per evaluation of the two bench rows. This is the evaluation
that is kept. Its kT/C noise (about 0.9 mV) is larger than with the bitlines attached.

## 18. Release scheme taken from a deck comment

The stats scoring first read the release scheme from a comment that the stimulus wrote into the
deck, but signoff strips comments from decks, so every run's scoring failed. The stimulus now
writes a `.param` that the scoring reads from the run's deck.

## 19. Mid-reset node difference below the solver's resolution

With 2 us holds, the reset bench runs with a 5 ns maximum step. The node difference at mid-reset
then read 4 to 10 mV and changed sign between a 5 ns and a 0.5 ns step, while a 0.05 ns step gave
0.017 mV, so the figure was solver tolerance on nodes near 0 V. The bench now prints only the part
that depends on the previous state where the nodes cross 0.3 V after the rail rises, which is
stable to a few microvolts across step sizes.

## 20. Tile matching at the edges and the column seam

The first drawn tile had dummy devices only at the ends of each device row, and BLB carried 0.9 fF
more than BL, because BLB0 and BLB1 ran side by side at the seam between the two columns while BL0
and BL1 lay at the outer edges. A cell that decides while it charges its bitlines is biased by such
a difference in every cell of a column. The tile now has a row of dummy devices along its top and
bottom edges and a VSS shield between the columns and outside each BL, which leaves 0.03 fF between
BL and BLB and 0.01 fF between Q and QB in the extraction. The tile grew from 383 to 505 um2.

## 21. Release edges in a race

In run S3 the first challenge, evaluated again after a power-down from a powered state, differed in
one bit at sf_cold, seed 1. The sequencer dropped the wordline and DIS on the same rising edge, and
DIS_D fell about 0.15 ns ahead of the wordline. While the wordline was still high, the DIS edge
pulled the bitlines and both cell nodes down together, so the level from which the nodes floated
followed the overlap of the two edges. Between the two evaluations the overlap changed by about
4 ps of event timing in the bench, and the common level of the nodes by 4.8 mV, which turned a cell
whose pull-up and pull-down mismatch nearly cancel. DIS now stays high through the first half of
release, so the wordline falls on clamped bitlines, and DIS falls at mid-release with the rail and
the precharge. The floating levels of the two evaluations then agree within 0.2 mV, and so does
the bit (run D10, macro on the extracted tile).

## 22. Precharge into the discharge clamp

Once DIS and PRE_B fell on one edge, the lighter PRE_B net switched first, and the precharge
devices drove into discharge devices that were still on. The stats bench drew 1.1 pJ more per
evaluation at tt (10.07 and 10.75 pJ against 8.98 and 9.66 pJ in run D3, run D11, schematic). PRE_B is now
buffered by a precharge driver whose input stage is NOR(PRE_B, DIS_D), so the precharge starts only
after the discharge gates have fallen. The drivers bench puts 0.09 to 0.17 ns between DIS_D below
25 % and PRE_B_D below 75 % at tt and at four crossings (run X2, schematic), and the stats energy
is back to 8.92 and 9.60 pJ (run D12, schematic).

## 23. Re-evaluation of a cell that cancels itself

With the wordline falling on clamped bitlines and the precharge interlocked, run S4 still found one
bit of 16 that differed on re-evaluation at ss_cold and at sf_cold, seed 1, on the extracted tile (the mismatch draw
changed with the netlist, so these are not the dies of run S3). At sf_cold the two evaluations
float from node levels within 0.1 mV and follow each other within a few mV for 5 ns after the rail
rises. Q leads by about 150 mV in both, and then in one of them the pull-down mismatch turns the
cell over. A cell whose pull-up and pull-down mismatch cancel this closely turns on a fraction of
the 0.8 mV kT/C noise of its 5 fF nodes, so in silicon its raw response is random and no reset can
make it repeat. As a third attempt the macro bench was run at both corners with a relative
tolerance of 1e-4 (run N1), to see whether the turn is numerical, but no run finished within the
bench's 20 minutes. The reevaluation row stays on the pending list with its best figure. The
sequencer's screening, which repeats an evaluation and flags every cell that changes, is the part
that removes such cells.

## 24. Reset mask and challenge in one multiplexer

The routed sequencer, simulated with SDF against the RTL (run G1), gave pulses of 0.50 ns at the
slow corner and 0.15 to 0.17 ns at the fast corner on LINE[3:0], about 2 ns after the edge that
starts a reset. LINE was a multiplexer between the reset mask and the challenge register, and both
its select and the register changed on that edge. The select passed one more gate, so a pull-up
bit that rose with the new challenge reached the driver before the mask pulled it down, and turned
a pull-up challenge device on while the clamp was coming up. The RTL comment's claim of one input
per edge was wrong for LINE. Each LINE bit is now the XOR of one flop on each clock edge, so only
one input of one gate moves at an edge, and the flow bench repeats the gate-level check on every
landing (run FL2, no pulse and no difference from the RTL at either corner).

## 25. Model sensitivities turned over by the time step

The first model bench measured each perturbed cell with the stats bench's 0.5 ns step and a 2 mV
threshold step, and predicted flip rates of 3.11 and 4.53 %, 4.6 and 4.0 points below the stats
bench. With 0.5 ns steps the trapezoidal rule turned the sign of millivolt differences between
cells during regeneration, because ngspice's step control watches node voltages and not those
differences. A scratch run that drew known threshold shifts for 320 cells gave 7.81 and 8.75 %,
so the cell's own mismatch explains the stats flips. The bench now places breakpoints every 20 ps
from 0.4 to 5 ns after DIS falls and steps each device by 0.2 mV, which gives 5.42 and 7.56 % at tt
(run MD1). A voltage source in series with a gate, tried before, made ngspice crawl, so the step is
added to the kit's own threshold shift in a copy of the device's subcircuit. The same scratch run
found 3 of 80 cells answering differently at cold with 20 ps steps than with the stats bench's
0.5 ns step, which is listed. The fine steps first ended 2.6 ns after DIS falls, and at ss, 1.62 V,
-40 C the cells left the linear range at 2.68 ns, so `make model CORNER=ss` stopped with that
error. The span now runs to 5 ns (run MD3).

## 26. Sequencer energy above the macro's

The routed sequencer draws 865 uW at 50 MHz with its inputs held (run FL2), about 17 pJ a cycle,
because its 1,148 cells include 215 flops clocked every cycle. A wake, evaluation and read
therefore costs about 12 pJ per bit in the sequencer against 1.668 pJ in the macro. The design has
no clock gating, and the datasheet asks the SoC to stop CLK while the macro is idle or powered
down.

## 27. Scrambler output that lost responses

The first plan of the scrambler loaded {R, ~R} into the 32-bit LFSR and returned its low 16 bits.
A review that worked the map over GF(2) found it singular at 130 of the 255 step counts, so two
raw responses gave one word (at 255 steps, 0x18F3 and 0x8000 both gave 0xD141). No 16-bit window
of a 32-bit LFSR seeded from 16 bits avoids this. RESPONSE is now 32 bits wide and carries the
whole state, which every step maps one to one, and the logic bench checks rank 16 at every step
count (run LG2, RTL).

## 28. Macro runs cut by their time-out

A clean clone of the design of run S4 ran `.ci/run` for 92 minutes on an 8-core machine and ended
SIGNOFF FAIL, because every macro run hit its 20-minute time-out. A macro run there took about 20
minutes with all cores busy, against 12.9 minutes on the machine that had set the time-out. On
this machine the same deck took 12.3 minutes a run with 14,242 time points at tt (run B0), about
50 us per transistor and time point. The points, not the devices, were the cost. A study of
400 ns of the deck (runs MT1) showed where they came from.

| Change, 400 ns at tt, seed 1 | Time points | Effect |
|---|---|---|
| as run S4, 0.5 ns maximum step | 2,224 | |
| maximum step 2 ns | 1,803 | the first evaluation unchanged, 1 of the 16 row 1 cells that the settle cycle resolves changed |
| device bypass on top | 1,805 | 13 to 26 % less time a point, every decision as without it |
| clock made in the co-simulation, 0.5 ns step | 1,689 | 24 % fewer points; 5 of 16 decisions of the first evaluation changed |
| marks every 0.5 ns through each release, 2 ns elsewhere | 1,754 | the solver cuts its step to a tenth after every mark, 143 points a window |
| marks every 1 ns, 2 ns elsewhere | 1,679 | 105 points a window, largest step 0.53 ns after the DIS edge |
| trtol 7 for the XSPICE deck | 805 | one decision of 16 changed, not kept |

The decisions that moved with the clock did so because the control edges moved by 12 ps against
the solver's time grid, not because the step grew. They are cells that the 0.5 ns step does not
converge, the case that the next revision of the benches takes up. The macro now makes its clock
in the co-simulation, runs a 2 ns maximum step with device bypass, and marks every release from
the fall of DIS with breakpoints 0.8 ns apart, which keeps every step there at 0.43 ns or less.
The sequence lost the 16 reads of row 1 that only guarded the reads of row 0, whose strobes are
now checked directly, and it runs for 2,220 ns instead of 2,560. A run takes about 7,800 time
points and 5.5 minutes with the machine loaded (run MV2).

## 29. Flip rates set by the step at the wordline fall

The first stats run of one row a run at the plain 0.5 ns step gave flip_cold 14.47 %, flip_hot
12.05 % and hd_challenge 29.07 %, against 7.72, 8.57 and 31.69 % in run S4. The floating level of
the nodes is set when the wordline falls, 10 ns before DIS, and that edge got three or four time
points. One cell of seed 1 floated at -24.5 mV in one deck and +2.1 mV in the other, where both
give -4.4 mV at a 10 ps step, because the wordline edge moved by 22 ps with the bench buffers' load.
Against a run with 20 ps points through the wordline fall and the release, the 0.5 ns step changed
84, 46 and 35 of 800 decisions at the three conditions. The stimulus now forces points every 40 ps
through the wordline fall and every 0.25 ns through the release, which leaves 6, 1 and 2 of 800
(run S5), and the model bench does the same with 80 ps after DIS (run MD4, within 0.04 points of a
run at 20 ps throughout). The macro bench's wordline fall is not yet stepped this finely, and that
stands on the pending list.

## 30. Sequencer that no longer routed

With the READ rule the sequencer grew to 1,222 cells, and the power grid put a met4 strap on the
right edge of its core whose via stacks reached four met3 pins (DIS, ISO, LINE[4],
CHALLENGE[5]), so detailed routing stopped at 8 spacing violations. The core margin is now 4 um,
which keeps the pins clear of the grid, and the route is clean (run FL3).

## 31. Head start from a cell turned by 180 degrees

The first drawn cell was side A with side B turned by 180 degrees about the cell centre, while the
wordline and the bitlines were not turned with it. The wordline coupled 42.7 aF more to QB than to
Q, BL and BLB together 21.6 aF more to Q, and each challenge line up to 106 aF more to one node
(run L1), so every cell floated with Q about 7 mV above QB when the wordline fell and the macro's
evaluations held about 69 % ones. The cell is now drawn mirror-symmetric about its vertical centre
line, with every m2 line across the whole cell and Q and QB crossing the axis on two shielded m1
tracks of equal length. The wordline, VPU and the sum of the bitlines now couple equally to both
nodes within 0.1 aF, and the node totals agree within 4 aF (run L2).

## 32. Head start from the supply coupling of the crossing

In run L2, Q and QB crossed the axis on two m1 tracks with a VSS track below and a VVDD track
above, so the QB track ran beside VVDD and the Q track beside VSS. VVDD coupled 1224.2 aF to QB and
574.1 aF to Q, and VSS 661.0 aF more to Q than to QB. VVDD is not static while the cells decide,
because it droops through the header when VPU rises at mid-release. On nodes of about 7 fF, a 30 mV
droop then gives Q a head start of about 0.65 / 7 x 30 = 2.8 mV, more than the tile's allowance
for its release offset (5 % of the 39.5 mV spread of the decision variable, about 2 mV). The
crossing now lies between two VSS tracks, the upper one tied to the ground band by vias, and the
gap above it is 0.05 um wider to keep QB clear of the pull-ups' n-well. VVDD now couples 6.5 aF
more to QB and VSS 13.8 aF more to Q, and the cell is 0.7 % larger (run L3).

## 33. Tile decisions that outlast the release half-cycle

The tile bench on the macro's release (run T1) found the drawn tile's regeneration too slow at
ss_cold. From a start 6, 1 and 0.1 mV off the balance point a cell needs 5.1, 7.8 and 12.2 ns from
DIS until its nodes are 80 % of VVDD apart, so at 0.1 mV the wordline rises for the read about 2 ns
before the cell has decided. At tt and ff_hot the slowest start takes 1.8 and 1.1 ns. The cause is
the slow regeneration of the drawn cell at 1.62 V and -40 C, whose time constant is 1.5 to 1.9 ns by
those three starts (4.3 ns more for each factor of ten below 1 mV). The schematic tile in the same
bench needs 6.3 ns (run T2), so the drawn parasitics roughly double the time. No fix is in
the design yet. A later wordline rise (one more cycle of release), less node wiring or a stronger
regeneration would remove it, and until then tile_resolve stands on the pending list with its
figure.

## 34. Release offset from a discharge lump across VVDD

The redrawn mirror-symmetric tile still gave -5.1 to -12.6 mV on 0101_0101 in the tile bench (run
T4), and the schematic tile in the same bench gave -4.65 mV at tt. Turned in the bench, with its
bitlines and its A and B lines exchanged, the schematic tile gave the same -4.65 mV, so the bench
was at fault, and without the wiring of the column loads it gave -0.1 mV (run TX1). The bench lumped the discharge devices of the 14 other columns as one 84 um NMOS
with its drain on VVDD instead of on a bitline. While DIS was high this device shorted VVDD to VSS
through the header, so VVDD sat at about 1.05 V in reset and 0.89 V at the end of the release
half-cycle, and it stepped back to 1.8 V within 0.5 ns when DIS fell, just as the cells began to
decide. The column wiring couples VVDD more to CPA0 (15.4 fF in six cells) than to CPB0 (6.0 fF),
so this step lifted the gate of the enabled pull-up on side A about 14 mV more than on side B, and
the cell leaned to QB. In the macro the discharge devices only clamp bitlines that are already low,
and the lowest VVDD over settle, reset and release is 1.596 V (release_supply, run MV4).

The 28 bitlines of the other columns are now one lumped node with their precharge, equalizer and
discharge devices and 33.3 fF a bitline, so VVDD stays at 1.80 V through reset and droops 51 mV at
tt when the bitlines precharge and the rail rises (run TX1). The schematic tile now gives +0.3 mV
and the drawn tile -0.45 mV on 0101_0101 at tt, and release_offset is 1.6 to 3.2 % at the three
corners (run T5). The disturb bench still lumps its other columns the old way.

## 35. Co-simulation that fell behind the sequencer

Once the lumped rows carried their drawn wiring, every macro run failed with "time reversal in
Icarus Shim VPI" at the wordline's fall, at mid-reset and at single marks (runs E2 to E5). d_cosim
sends an output that falls inside a solver step straight on when it lies less than its output delay
(1 ns by default) before the end of the step, and otherwise cuts the step back to it. Where the
solver then rejected the cut point, it retreated behind the time to which the sequencer had already
run, and the co-simulation cannot step back. Marks before the edges only moved the failure to
other outputs. The output delay is now 2.5 ns, longer than the 2 ns maximum step, so no step is
ever cut, and every sequencer output reaches the macro 2.5 ns after its clock edge (run E6).

## 36. Energy on the wired array

With the drawn wiring of the six lumped rows scaled from the extracted tile (run L3), the energy of a
wake, evaluation and read at tt rose from 1.70 to 3.02 pJ per bit against the 2 pJ limit (run E6,
two seeds), and the class with one pull-up and one pull-down branch per side now measures costliest
(22.4 pJ against 21.0 pJ for the wake's class), which the class correction adds. The window's
energy by part is given in the next table, with run E1 (the same sequence before the wiring) beside
it. The array's share is VVDD's own wiring, about 2.6 pF that every wake charges, and the challenge
lines each carry about 0.6 pF more.

| Part | Run E1 (pJ) | Run E6 (pJ) |
|---|---|---|
| array (VVDD of the cells and its wiring) | 3.65 to 3.73 | 12.83 |
| challenge lines | 4.14 | 9.82 to 9.83 |
| bitlines (precharge) | 5.47 to 5.49 | 7.97 to 8.00 |
| sense amplifiers | 5.99 to 6.10 | 6.13 to 6.18 |
| row rails | 3.42 to 3.44 | 5.55 to 5.60 |
| controls and wordlines | 2.56 to 2.59 | 2.75 to 2.76 |
| header | 1.81 to 1.83 | 1.82 |
| wake, from PD to the first reset | 10.33 to 10.34 | 22.36 to 22.37 |

The next design step aims at the two largest parts: VVDD's wiring (the ground band beside the VVDD
band in every cell row) and the challenge lines, which could switch only where a row needs them.
Until then the energy row stands on the pending list with its figure.

## 37. Supply branches that slowed the hot corners

Zero-volt sources in the core's supply branches split the macro's energy by part (run MV6). At
ff_hot both macro runs then outlasted the 20-minute time-out, alone as well as under load (runs MV6
and MV7), and at fs_hot a run took 9,572 and 11,522 time points against about 8,500 at the other
corners. A run to 200 ns at ff_hot took 595 points with the sources replaced by 1 mOhm resistors,
against 839 with the sources kept and the wiring removed, and steps of about 0.1 ns ran through the
whole of every strobe window. The cause is probably that the solver also checks the sources'
branch currents, which the sense amplifiers' regeneration makes fast at the fast and hot corners;
that was not shown in isolation. The sources were removed, and the split by part stands as
measured in run MV6 at tt.

## 38. Row lines beside one side's challenge line

Once the model's row carried the drawn wiring of its rail and wordline, the nominal cell of the
model bench showed an offset of 48.5 % of the spread of the decision variable (run MD6, drawing of
run L3), against 0.95 % without that wiring (run MD5). In the cell the m2 tracks ran CPA0, CPB0,
CPA1, CPB1, VPU above the pull-up row and CNA0, CNB0, CNA1, CNB1, WL below the pull-down row, so VPU
coupled 3.63 fF a tile to CPB1 and WL 3.65 fF to CNB1 and almost nothing to their A partners, and
CPA0 lay beside the VVDD band (10.3 fF against 4.0 fF for CPB0). VPU rises while the cells decide,
WL falls when they start to float and VVDD droops in both, so each kicked one side's challenge gate.
The tile bench could not see the first two, because its challenges enable neither B1 branch. VSS
shield tracks now run between the VVDD band and CPA0, between CPB1 and VPU and between CNB1 and WL,
and every moving line couples to each A line and its B partner within 0.011 fF a tile (run L4). The
cell grew by 17.7 %.
