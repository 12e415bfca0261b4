Release of the drawn tile from a small node difference

* ==============================================================================
* tile.sp -- resolve time of the extracted tile
* ==============================================================================

* Row 0 is reset and released on challenge 0101_0101. The clamp of BLB0
* returns to 5 mV instead of VSS, so cell 00 starts with QB about 6 mV above
* Q (release_start_mv), less than most cell offsets under mismatch. The
* resolve time runs from the middle of the DIS edge until the nodes are 80 %
* of the supply apart.

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

VVVDD    VVDD   0  {vdd}
VSTART   START  0  5m

* ------------------------------------------------------------------------------
* Tile and bitlines
* ------------------------------------------------------------------------------

XTILE  BL0 BLB0 BL1 BLB1 WL0 WL1 VVDD VVDD CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1 VVDD 0  mobilekey_tile

* column of 16 cells, 22 fF a bitline
CBL0     BL0   0  22f
CBLB0    BLB0  0  22f
CBL1     BL1   0  22f
CBLB1    BLB1  0  22f

* bitline clamps
XDIS0    BL0   DIS  0      0  sky130_fd_pr__nfet_01v8  w=1 l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
XDISB0   BLB0  DIS  START  0  sky130_fd_pr__nfet_01v8  w=1 l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
XDIS1    BL1   DIS  0      0  sky130_fd_pr__nfet_01v8  w=1 l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
XDISB1   BLB1  DIS  0      0  sky130_fd_pr__nfet_01v8  w=1 l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Controls
* ------------------------------------------------------------------------------

* Reset is 1111_0000, and challenge 0101_0101 arrives at mid-reset while the
* clamps still hold the bitlines.
VWL0     WL0   0  {vdd}
VWL1     WL1   0  0
VDIS     DIS   0  pwl(0n {vdd} 20n {vdd} 20.1n 0)
VCPA0    CPA0  0  pwl(0n {vdd} 10n {vdd} 10.1n 0)
VCPB0    CPB0  0  pwl(0n {vdd} 10n {vdd} 10.1n 0)
VCPA1    CPA1  0  {vdd}
VCPB1    CPB1  0  {vdd}
VCNA0    CNA0  0  {vdd}
VCNB0    CNB0  0  {vdd}
VCNA1    CNA1  0  pwl(0n {vdd} 10n {vdd} 10.1n 0)
VCNB1    CNB1  0  pwl(0n {vdd} 10n {vdd} 10.1n 0)

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.tran 0.02n 60n

.control
set noaskquit
save v(xtile.xcell00.q) v(xtile.xcell00.qb) v(vvdd)
run
let diff = v(xtile.xcell00.qb) - v(xtile.xcell00.q)
let apart = diff / v(vvdd)
meas tran start find diff at=19.95n
meas tran resolved when apart=0.8 rise=1 from=20.05n
let resolve = 1e9*(resolved - 20.05e-9)
let start_mv = 1000*start
echo "tile_resolve_ns = $&resolve"
echo "release_start_mv = $&start_mv"
.endc

.end
