Read disturb of one column, single-branch pull-down challenges

* ==============================================================================
* disturb.sp -- read disturb of the PUF cells of one column
* ==============================================================================

* Each full cell of the column is written to a state, then read with the four
* single-branch pull-down challenges (pull-up bits 0 and 2), and the same again
* in the other state. The read margin of a read is the closest approach of the
* cell's high and low node, min(V(high) - V(low)), from wordline rise to 3 ns
* after wordline fall. It is positive while the cell keeps its state and falls
* through zero where the read flips it. A flip is counted only when the cell had
* settled to 80 % of VVDD across its nodes before the read.

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

VVVDD    VVDD       0  {vdd}
VBENCH   VDD_BENCH  0  {vdd}

* ------------------------------------------------------------------------------
* Column
* ------------------------------------------------------------------------------

XTILE    BL BLB BL1 BLB1 WL0 WL1 VVDD VVDD CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1 VVDD 0  mobilekey_tile
XLOAD    BL BLB CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1 VVDD 0                    mobilekey_column_load
XPRE     BL  BLB  PRE_B DIS 0 VVDD 0                                                mobilekey_precharge
XPRE1    BL1 BLB1 PRE_B DIS 0 VVDD 0                                                mobilekey_precharge
XSENSE   BL  BLB  SAE 0 SENSE_Q VVDD VDD_BENCH 0                                  mobilekey_sense_amp

* wire estimate, 5 fF a bitline
CWIREBL   BL    0  5f
CWIREBLB  BLB   0  5f
CWIREBL1  BL1   0  5f
CWIREBLB1 BLB1  0  5f

* bench write path
* Only the write device pulls a bitline low, with the precharge off and both
* wordlines high, so both full cells take the same state.
XWRITE0  BL  WRITE0 0 0  sky130_fd_pr__nfet_01v8  w=1 l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
XWRITE1  BLB WRITE1 0 0  sky130_fd_pr__nfet_01v8  w=1 l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Controls
* ------------------------------------------------------------------------------

VWL0     WL0_S 0 pwl(0.00n 0 2.50n 0 2.65n {1*vdd} 8.00n {1*vdd} 8.15n 0 14.50n 0 14.65n {1*vdd} 24.50n {1*vdd} 24.65n 0 44.50n 0 44.65n {1*vdd} 54.50n {1*vdd} 54.65n 0 74.50n 0 74.65n {1*vdd} 84.50n {1*vdd} 84.65n 0 104.50n 0 104.65n {1*vdd} 114.50n {1*vdd} 114.65n 0 134.50n 0 134.65n {1*vdd} 140.00n {1*vdd} 140.15n 0 146.50n 0 146.65n {1*vdd} 156.50n {1*vdd} 156.65n 0 176.50n 0 176.65n {1*vdd} 186.50n {1*vdd} 186.65n 0 206.50n 0 206.65n {1*vdd} 216.50n {1*vdd} 216.65n 0 236.50n 0 236.65n {1*vdd} 246.50n {1*vdd} 246.65n 0 266.00n 0)
RWL0     WL0_S WL0 200

VWL1     WL1_S 0 pwl(0.00n 0 2.50n 0 2.65n {1*vdd} 8.00n {1*vdd} 8.15n 0 29.50n 0 29.65n {1*vdd} 39.50n {1*vdd} 39.65n 0 59.50n 0 59.65n {1*vdd} 69.50n {1*vdd} 69.65n 0 89.50n 0 89.65n {1*vdd} 99.50n {1*vdd} 99.65n 0 119.50n 0 119.65n {1*vdd} 129.50n {1*vdd} 129.65n 0 134.50n 0 134.65n {1*vdd} 140.00n {1*vdd} 140.15n 0 161.50n 0 161.65n {1*vdd} 171.50n {1*vdd} 171.65n 0 191.50n 0 191.65n {1*vdd} 201.50n {1*vdd} 201.65n 0 221.50n 0 221.65n {1*vdd} 231.50n {1*vdd} 231.65n 0 251.50n 0 251.65n {1*vdd} 261.50n {1*vdd} 261.65n 0 266.00n 0)
RWL1     WL1_S WL1 200

VPRE_B   PRE_B_S 0 pwl(0.00n 0 2.00n 0 2.15n {1*vdd} 9.50n {1*vdd} 9.65n 0 14.00n 0 14.15n {1*vdd} 25.00n {1*vdd} 25.15n 0 29.00n 0 29.15n {1*vdd} 40.00n {1*vdd} 40.15n 0 44.00n 0 44.15n {1*vdd} 55.00n {1*vdd} 55.15n 0 59.00n 0 59.15n {1*vdd} 70.00n {1*vdd} 70.15n 0 74.00n 0 74.15n {1*vdd} 85.00n {1*vdd} 85.15n 0 89.00n 0 89.15n {1*vdd} 100.00n {1*vdd} 100.15n 0 104.00n 0 104.15n {1*vdd} 115.00n {1*vdd} 115.15n 0 119.00n 0 119.15n {1*vdd} 130.00n {1*vdd} 130.15n 0 134.00n 0 134.15n {1*vdd} 141.50n {1*vdd} 141.65n 0 146.00n 0 146.15n {1*vdd} 157.00n {1*vdd} 157.15n 0 161.00n 0 161.15n {1*vdd} 172.00n {1*vdd} 172.15n 0 176.00n 0 176.15n {1*vdd} 187.00n {1*vdd} 187.15n 0 191.00n 0 191.15n {1*vdd} 202.00n {1*vdd} 202.15n 0 206.00n 0 206.15n {1*vdd} 217.00n {1*vdd} 217.15n 0 221.00n 0 221.15n {1*vdd} 232.00n {1*vdd} 232.15n 0 236.00n 0 236.15n {1*vdd} 247.00n {1*vdd} 247.15n 0 251.00n 0 251.15n {1*vdd} 262.00n {1*vdd} 262.15n 0 266.00n 0)
RPRE_B   PRE_B_S PRE_B 200

VDIS     DIS_S 0 pwl(0.00n 0 266.00n 0)
RDIS     DIS_S DIS 200

VSAE     SAE_S 0 pwl(0.00n 0 19.50n 0 19.65n {1*vdd} 24.50n {1*vdd} 24.65n 0 34.50n 0 34.65n {1*vdd} 39.50n {1*vdd} 39.65n 0 49.50n 0 49.65n {1*vdd} 54.50n {1*vdd} 54.65n 0 64.50n 0 64.65n {1*vdd} 69.50n {1*vdd} 69.65n 0 79.50n 0 79.65n {1*vdd} 84.50n {1*vdd} 84.65n 0 94.50n 0 94.65n {1*vdd} 99.50n {1*vdd} 99.65n 0 109.50n 0 109.65n {1*vdd} 114.50n {1*vdd} 114.65n 0 124.50n 0 124.65n {1*vdd} 129.50n {1*vdd} 129.65n 0 151.50n 0 151.65n {1*vdd} 156.50n {1*vdd} 156.65n 0 166.50n 0 166.65n {1*vdd} 171.50n {1*vdd} 171.65n 0 181.50n 0 181.65n {1*vdd} 186.50n {1*vdd} 186.65n 0 196.50n 0 196.65n {1*vdd} 201.50n {1*vdd} 201.65n 0 211.50n 0 211.65n {1*vdd} 216.50n {1*vdd} 216.65n 0 226.50n 0 226.65n {1*vdd} 231.50n {1*vdd} 231.65n 0 241.50n 0 241.65n {1*vdd} 246.50n {1*vdd} 246.65n 0 256.50n 0 256.65n {1*vdd} 261.50n {1*vdd} 261.65n 0 266.00n 0)
RSAE     SAE_S SAE 200

VWRITE0  WRITE0_S 0 pwl(0.00n 0 134.50n 0 134.65n {1*vdd} 141.00n {1*vdd} 141.15n 0 266.00n 0)
RWRITE0  WRITE0_S WRITE0 200

VWRITE1  WRITE1_S 0 pwl(0.00n 0 2.50n 0 2.65n {1*vdd} 9.00n {1*vdd} 9.15n 0 266.00n 0)
RWRITE1  WRITE1_S WRITE1 200

VCPA0    CPA0_S 0 pwl(0.00n 0 266.00n 0)
RCPA0    CPA0_S CPA0 200

VCPA1    CPA1_S 0 pwl(0.00n {1*vdd} 266.00n {1*vdd})
RCPA1    CPA1_S CPA1 200

VCPB0    CPB0_S 0 pwl(0.00n 0 266.00n 0)
RCPB0    CPB0_S CPB0 200

VCPB1    CPB1_S 0 pwl(0.00n {1*vdd} 266.00n {1*vdd})
RCPB1    CPB1_S CPB1 200

VCNA0    CNA0_S 0 pwl(0.00n {1*vdd} 70.00n {1*vdd} 70.15n 0 142.00n 0 142.15n {1*vdd} 202.00n {1*vdd} 202.15n 0 266.00n 0)
RCNA0    CNA0_S CNA0 200

VCNA1    CNA1_S 0 pwl(0.00n 0 70.00n 0 70.15n {1*vdd} 142.00n {1*vdd} 142.15n 0 202.00n 0 202.15n {1*vdd} 266.00n {1*vdd})
RCNA1    CNA1_S CNA1 200

VCNB0    CNB0_S 0 pwl(0.00n {1*vdd} 40.00n {1*vdd} 40.15n 0 70.00n 0 70.15n {1*vdd} 100.00n {1*vdd} 100.15n 0 142.00n 0 142.15n {1*vdd} 172.00n {1*vdd} 172.15n 0 202.00n 0 202.15n {1*vdd} 232.00n {1*vdd} 232.15n 0 266.00n 0)
RCNB0    CNB0_S CNB0 200

VCNB1    CNB1_S 0 pwl(0.00n 0 40.00n 0 40.15n {1*vdd} 70.00n {1*vdd} 70.15n 0 100.00n 0 100.15n {1*vdd} 142.00n {1*vdd} 142.15n 0 172.00n 0 172.15n {1*vdd} 202.00n {1*vdd} 202.15n 0 232.00n 0 232.15n {1*vdd} 266.00n {1*vdd})
RCNB1    CNB1_S CNB1 200

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.tran 0.05n 266.0n

.control
set noaskquit
save v(xtile.xcell00.q) v(xtile.xcell00.qb) v(xtile.xcell10.q) v(xtile.xcell10.qb) v(vvdd)
run
let d0 = v(xtile.xcell00.q) - v(xtile.xcell00.qb)
let d1 = v(xtile.xcell10.q) - v(xtile.xcell10.qb)
let n0 = -d0
let n1 = -d1
meas tran supply find v(vvdd) at=1n
let settle_level = 0.8*supply
let flipped = 0
let settled = 0
let worst = 10

* cell 0, state 1, pull-down bits 4 6
meas tran before0 find d0 at=14.50n
meas tran after0 find d0 at=27.50n
meas tran closest0 min d0 from=14.50n to=27.50n
let ok = before0 gt settle_level
let settled = settled + ok
let flipped = flipped + (ok and (after0 lt 0))
if closest0 < worst
  let worst = closest0
end

* cell 1, state 1, pull-down bits 4 6
meas tran before1 find d1 at=29.50n
meas tran after1 find d1 at=42.50n
meas tran closest1 min d1 from=29.50n to=42.50n
let ok = before1 gt settle_level
let settled = settled + ok
let flipped = flipped + (ok and (after1 lt 0))
if closest1 < worst
  let worst = closest1
end

* cell 0, state 1, pull-down bits 4 7
meas tran before2 find d0 at=44.50n
meas tran after2 find d0 at=57.50n
meas tran closest2 min d0 from=44.50n to=57.50n
let ok = before2 gt settle_level
let settled = settled + ok
let flipped = flipped + (ok and (after2 lt 0))
if closest2 < worst
  let worst = closest2
end

* cell 1, state 1, pull-down bits 4 7
meas tran before3 find d1 at=59.50n
meas tran after3 find d1 at=72.50n
meas tran closest3 min d1 from=59.50n to=72.50n
let ok = before3 gt settle_level
let settled = settled + ok
let flipped = flipped + (ok and (after3 lt 0))
if closest3 < worst
  let worst = closest3
end

* cell 0, state 1, pull-down bits 5 6
meas tran before4 find d0 at=74.50n
meas tran after4 find d0 at=87.50n
meas tran closest4 min d0 from=74.50n to=87.50n
let ok = before4 gt settle_level
let settled = settled + ok
let flipped = flipped + (ok and (after4 lt 0))
if closest4 < worst
  let worst = closest4
end

* cell 1, state 1, pull-down bits 5 6
meas tran before5 find d1 at=89.50n
meas tran after5 find d1 at=102.50n
meas tran closest5 min d1 from=89.50n to=102.50n
let ok = before5 gt settle_level
let settled = settled + ok
let flipped = flipped + (ok and (after5 lt 0))
if closest5 < worst
  let worst = closest5
end

* cell 0, state 1, pull-down bits 5 7
meas tran before6 find d0 at=104.50n
meas tran after6 find d0 at=117.50n
meas tran closest6 min d0 from=104.50n to=117.50n
let ok = before6 gt settle_level
let settled = settled + ok
let flipped = flipped + (ok and (after6 lt 0))
if closest6 < worst
  let worst = closest6
end

* cell 1, state 1, pull-down bits 5 7
meas tran before7 find d1 at=119.50n
meas tran after7 find d1 at=132.50n
meas tran closest7 min d1 from=119.50n to=132.50n
let ok = before7 gt settle_level
let settled = settled + ok
let flipped = flipped + (ok and (after7 lt 0))
if closest7 < worst
  let worst = closest7
end

* cell 0, state 0, pull-down bits 4 6
meas tran before8 find n0 at=146.50n
meas tran after8 find n0 at=159.50n
meas tran closest8 min n0 from=146.50n to=159.50n
let ok = before8 gt settle_level
let settled = settled + ok
let flipped = flipped + (ok and (after8 lt 0))
if closest8 < worst
  let worst = closest8
end

* cell 1, state 0, pull-down bits 4 6
meas tran before9 find n1 at=161.50n
meas tran after9 find n1 at=174.50n
meas tran closest9 min n1 from=161.50n to=174.50n
let ok = before9 gt settle_level
let settled = settled + ok
let flipped = flipped + (ok and (after9 lt 0))
if closest9 < worst
  let worst = closest9
end

* cell 0, state 0, pull-down bits 4 7
meas tran before10 find n0 at=176.50n
meas tran after10 find n0 at=189.50n
meas tran closest10 min n0 from=176.50n to=189.50n
let ok = before10 gt settle_level
let settled = settled + ok
let flipped = flipped + (ok and (after10 lt 0))
if closest10 < worst
  let worst = closest10
end

* cell 1, state 0, pull-down bits 4 7
meas tran before11 find n1 at=191.50n
meas tran after11 find n1 at=204.50n
meas tran closest11 min n1 from=191.50n to=204.50n
let ok = before11 gt settle_level
let settled = settled + ok
let flipped = flipped + (ok and (after11 lt 0))
if closest11 < worst
  let worst = closest11
end

* cell 0, state 0, pull-down bits 5 6
meas tran before12 find n0 at=206.50n
meas tran after12 find n0 at=219.50n
meas tran closest12 min n0 from=206.50n to=219.50n
let ok = before12 gt settle_level
let settled = settled + ok
let flipped = flipped + (ok and (after12 lt 0))
if closest12 < worst
  let worst = closest12
end

* cell 1, state 0, pull-down bits 5 6
meas tran before13 find n1 at=221.50n
meas tran after13 find n1 at=234.50n
meas tran closest13 min n1 from=221.50n to=234.50n
let ok = before13 gt settle_level
let settled = settled + ok
let flipped = flipped + (ok and (after13 lt 0))
if closest13 < worst
  let worst = closest13
end

* cell 0, state 0, pull-down bits 5 7
meas tran before14 find n0 at=236.50n
meas tran after14 find n0 at=249.50n
meas tran closest14 min n0 from=236.50n to=249.50n
let ok = before14 gt settle_level
let settled = settled + ok
let flipped = flipped + (ok and (after14 lt 0))
if closest14 < worst
  let worst = closest14
end

* cell 1, state 0, pull-down bits 5 7
meas tran before15 find n1 at=251.50n
meas tran after15 find n1 at=264.50n
meas tran closest15 min n1 from=251.50n to=264.50n
let ok = before15 gt settle_level
let settled = settled + ok
let flipped = flipped + (ok and (after15 lt 0))
if closest15 < worst
  let worst = closest15
end

let margin = 1000*worst
echo "flipped_cells = $&flipped"
echo "read_margin_mv = $&margin"
echo "settled_reads = $&settled"
.endc

.end
