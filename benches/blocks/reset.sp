End of reset node difference of one cell from both previous states

* ==============================================================================
* reset.sp -- end-of-reset node difference of the PUF cell
* ==============================================================================

* Cell 0 of a column is written to 1 and to 0, then reset and released on
* the same challenge. The node difference is taken at the end of the reset
* half-cycle and just before DIS falls. With mismatch the second value holds
* the cell's own offset on the challenge, so the part that depends on the
* previous state is the difference between the two runs of a challenge.

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

VVVDD    VVDD       0  {vdd}
VBENCH   VDD_BENCH  0  {vdd}

* ------------------------------------------------------------------------------
* Column
* ------------------------------------------------------------------------------

XTILE    BL BLB BL1 BLB1 WL0 0 VVDD VVDD CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1 VVDD 0  mobilekey_tile
XLOAD    BL BLB CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1 VVDD 0               mobilekey_column_load
XPRE     BL  BLB  PRE_B DIS 0 VVDD 0                                           mobilekey_precharge
XPRE1    BL1 BLB1 PRE_B DIS 0 VVDD 0                                           mobilekey_precharge
XSENSE   BL  BLB  SAE 0 SENSE_Q VVDD VDD_BENCH 0                             mobilekey_sense_amp
CSENSEQ  SENSE_Q  0  5f

* wire estimate, 5 fF a bitline
CWIREBL   BL    0  5f
CWIREBLB  BLB   0  5f
CWIREBL1  BL1   0  5f
CWIREBLB1 BLB1  0  5f


* bench write path
* A write device pulls one bitline low while the wordline is high and the
* precharge is off.
XWRITE0  BL  WRITE0 0 0  sky130_fd_pr__nfet_01v8  w=1 l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
XWRITE1  BLB WRITE1 0 0  sky130_fd_pr__nfet_01v8  w=1 l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Controls
* ------------------------------------------------------------------------------

* PWL sources behind kit buffers on the bench supply
VWL0     WL0_S 0 pwl(0.00n 0 2.50n 0 2.60n {1*vdd} 8.00n {1*vdd} 8.10n 0 12.00n 0 12.10n {1*vdd} 52.00n {1*vdd} 52.10n 0 54.50n 0 54.60n {1*vdd} 60.00n {1*vdd} 60.10n 0 64.00n 0 64.10n {1*vdd} 104.00n {1*vdd} 104.10n 0 106.50n 0 106.60n {1*vdd} 112.00n {1*vdd} 112.10n 0 116.00n 0 116.10n {1*vdd} 156.00n {1*vdd} 156.10n 0 158.50n 0 158.60n {1*vdd} 164.00n {1*vdd} 164.10n 0 168.00n 0 168.10n {1*vdd} 208.00n {1*vdd} 208.10n 0 210.00n 0)
XBWL0     WL0_S 0 0 VDD_BENCH VDD_BENCH WL0 sky130_fd_sc_hd__buf_4

VPRE_B   PRE_B_S 0 pwl(0.00n 0 2.00n 0 2.10n {1*vdd} 52.00n {1*vdd} 52.10n 0 54.00n 0 54.10n {1*vdd} 104.00n {1*vdd} 104.10n 0 106.00n 0 106.10n {1*vdd} 156.00n {1*vdd} 156.10n 0 158.00n 0 158.10n {1*vdd} 208.00n {1*vdd} 208.10n 0 210.00n 0)
XBPRE_B   PRE_B_S 0 0 VDD_BENCH VDD_BENCH PRE_B sky130_fd_sc_hd__buf_2

VDIS     DIS_S 0 pwl(0.00n 0 12.00n 0 12.10n {1*vdd} 32.00n {1*vdd} 32.10n 0 64.00n 0 64.10n {1*vdd} 84.00n {1*vdd} 84.10n 0 116.00n 0 116.10n {1*vdd} 136.00n {1*vdd} 136.10n 0 168.00n 0 168.10n {1*vdd} 188.00n {1*vdd} 188.10n 0 210.00n 0)
XBDIS     DIS_S 0 0 VDD_BENCH VDD_BENCH DIS sky130_fd_sc_hd__buf_2

VSAE     SAE_S 0 pwl(0.00n 0 42.00n 0 42.10n {1*vdd} 52.00n {1*vdd} 52.10n 0 94.00n 0 94.10n {1*vdd} 104.00n {1*vdd} 104.10n 0 146.00n 0 146.10n {1*vdd} 156.00n {1*vdd} 156.10n 0 198.00n 0 198.10n {1*vdd} 208.00n {1*vdd} 208.10n 0 210.00n 0)
XBSAE     SAE_S 0 0 VDD_BENCH VDD_BENCH SAE sky130_fd_sc_hd__buf_2

VWRITE0  WRITE0_S 0 pwl(0.00n 0 54.50n 0 54.60n {1*vdd} 61.00n {1*vdd} 61.10n 0 158.50n 0 158.60n {1*vdd} 165.00n {1*vdd} 165.10n 0 210.00n 0)
XBWRITE0  WRITE0_S 0 0 VDD_BENCH VDD_BENCH WRITE0 sky130_fd_sc_hd__buf_2

VWRITE1  WRITE1_S 0 pwl(0.00n 0 2.50n 0 2.60n {1*vdd} 9.00n {1*vdd} 9.10n 0 106.50n 0 106.60n {1*vdd} 113.00n {1*vdd} 113.10n 0 210.00n 0)
XBWRITE1  WRITE1_S 0 0 VDD_BENCH VDD_BENCH WRITE1 sky130_fd_sc_hd__buf_2

VCPA0    CPA0_S 0 pwl(0.00n 0 12.00n 0 12.10n {1*vdd} 22.00n {1*vdd} 22.10n 0 64.00n 0 64.10n {1*vdd} 74.00n {1*vdd} 74.10n 0 116.00n 0 116.10n {1*vdd} 126.00n {1*vdd} 126.10n 0 168.00n 0 168.10n {1*vdd} 178.00n {1*vdd} 178.10n 0 210.00n 0)
XBCPA0    CPA0_S 0 0 VDD_BENCH VDD_BENCH CPA0 sky130_fd_sc_hd__buf_2

VCPA1    CPA1_S 0 pwl(0.00n {1*vdd} 106.00n {1*vdd} 106.10n 0 116.00n 0 116.10n {1*vdd} 126.00n {1*vdd} 126.10n 0 168.00n 0 168.10n {1*vdd} 178.00n {1*vdd} 178.10n 0 210.00n 0)
XBCPA1    CPA1_S 0 0 VDD_BENCH VDD_BENCH CPA1 sky130_fd_sc_hd__buf_2

VCPB0    CPB0_S 0 pwl(0.00n 0 12.00n 0 12.10n {1*vdd} 22.00n {1*vdd} 22.10n 0 64.00n 0 64.10n {1*vdd} 74.00n {1*vdd} 74.10n 0 116.00n 0 116.10n {1*vdd} 126.00n {1*vdd} 126.10n 0 168.00n 0 168.10n {1*vdd} 178.00n {1*vdd} 178.10n 0 210.00n 0)
XBCPB0    CPB0_S 0 0 VDD_BENCH VDD_BENCH CPB0 sky130_fd_sc_hd__buf_2

VCPB1    CPB1_S 0 pwl(0.00n {1*vdd} 106.00n {1*vdd} 106.10n 0 116.00n 0 116.10n {1*vdd} 126.00n {1*vdd} 126.10n 0 168.00n 0 168.10n {1*vdd} 178.00n {1*vdd} 178.10n 0 210.00n 0)
XBCPB1    CPB1_S 0 0 VDD_BENCH VDD_BENCH CPB1 sky130_fd_sc_hd__buf_2

VCNA0    CNA0_S 0 pwl(0.00n {1*vdd} 210.00n {1*vdd})
XBCNA0    CNA0_S 0 0 VDD_BENCH VDD_BENCH CNA0 sky130_fd_sc_hd__buf_2

VCNA1    CNA1_S 0 pwl(0.00n 0 12.00n 0 12.10n {1*vdd} 22.00n {1*vdd} 22.10n 0 64.00n 0 64.10n {1*vdd} 74.00n {1*vdd} 74.10n 0 106.00n 0 106.10n {1*vdd} 210.00n {1*vdd})
XBCNA1    CNA1_S 0 0 VDD_BENCH VDD_BENCH CNA1 sky130_fd_sc_hd__buf_2

VCNB0    CNB0_S 0 pwl(0.00n {1*vdd} 210.00n {1*vdd})
XBCNB0    CNB0_S 0 0 VDD_BENCH VDD_BENCH CNB0 sky130_fd_sc_hd__buf_2

VCNB1    CNB1_S 0 pwl(0.00n 0 12.00n 0 12.10n {1*vdd} 22.00n {1*vdd} 22.10n 0 64.00n 0 64.10n {1*vdd} 74.00n {1*vdd} 74.10n 0 106.00n 0 106.10n {1*vdd} 210.00n {1*vdd})
XBCNB1    CNB1_S 0 0 VDD_BENCH VDD_BENCH CNB1 sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.tran 0.05n 210.0n

.control
set noaskquit
save v(xtile.xcell00.q) v(xtile.xcell00.qb)
run
let diff = v(xtile.xcell00.q) - v(xtile.xcell00.qb)
let worst_half = 0
let worst_history = 0
let worst_offset = 0

* challenge 01010101, previous state 1
meas tran half0 find diff at=21.95n
meas tran release0 find diff at=31.95n
let worst_half = max(worst_half, abs(half0))
let worst_offset = max(worst_offset, abs(release0))

* challenge 01010101, previous state 0
meas tran half1 find diff at=73.95n
meas tran release1 find diff at=83.95n
let worst_half = max(worst_half, abs(half1))
let worst_offset = max(worst_offset, abs(release1))
let worst_history = max(worst_history, abs(release1 - release0))

* challenge 11111111, previous state 1
meas tran half2 find diff at=125.95n
meas tran release2 find diff at=135.95n
let worst_half = max(worst_half, abs(half2))
let worst_offset = max(worst_offset, abs(release2))

* challenge 11111111, previous state 0
meas tran half3 find diff at=177.95n
meas tran release3 find diff at=187.95n
let worst_half = max(worst_half, abs(half3))
let worst_offset = max(worst_offset, abs(release3))
let worst_history = max(worst_history, abs(release3 - release2))

let reset_diff = 1000*max(worst_half, worst_history)
let offset = 1000*worst_offset
echo "reset_diff_mv = $&reset_diff"
echo "release_offset_mv = $&offset"
.endc

.end
