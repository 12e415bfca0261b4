Release of one column on every legal challenge

* ==============================================================================
* resolve.sp -- release of the PUF cell on one column
* ==============================================================================

* Cell 0 of a column is reset and released on each of the 25 legal
* challenges. The resolve time runs from DIS falling until the cell nodes
* are half a supply apart, and the bitline difference is taken when SAE
* rises. A response bit is 1 when node Q ends high.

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

* ------------------------------------------------------------------------------
* Controls
* ------------------------------------------------------------------------------

* PWL sources behind kit buffers on the bench supply
VWL0     WL0_S 0 pwl(0.00n 0 2.00n 0 2.10n {1*vdd} 1002.00n {1*vdd})
XBWL0     WL0_S 0 0 VDD_BENCH VDD_BENCH WL0 sky130_fd_sc_hd__buf_4

VPRE_B   PRE_B_S 0 pwl(0.00n {1*vdd} 1002.00n {1*vdd})
XBPRE_B   PRE_B_S 0 0 VDD_BENCH VDD_BENCH PRE_B sky130_fd_sc_hd__buf_2

VDIS     DIS_S 0 pwl(0.00n {1*vdd} 22.00n {1*vdd} 22.10n 0 42.00n 0 42.10n {1*vdd} 62.00n {1*vdd} 62.10n 0 82.00n 0 82.10n {1*vdd} 102.00n {1*vdd} 102.10n 0 122.00n 0 122.10n {1*vdd} 142.00n {1*vdd} 142.10n 0 162.00n 0 162.10n {1*vdd} 182.00n {1*vdd} 182.10n 0 202.00n 0 202.10n {1*vdd} 222.00n {1*vdd} 222.10n 0 242.00n 0 242.10n {1*vdd} 262.00n {1*vdd} 262.10n 0 282.00n 0 282.10n {1*vdd} 302.00n {1*vdd} 302.10n 0 322.00n 0 322.10n {1*vdd} 342.00n {1*vdd} 342.10n 0 362.00n 0 362.10n {1*vdd} 382.00n {1*vdd} 382.10n 0 402.00n 0 402.10n {1*vdd} 422.00n {1*vdd} 422.10n 0 442.00n 0 442.10n {1*vdd} 462.00n {1*vdd} 462.10n 0 482.00n 0 482.10n {1*vdd} 502.00n {1*vdd} 502.10n 0 522.00n 0 522.10n {1*vdd} 542.00n {1*vdd} 542.10n 0 562.00n 0 562.10n {1*vdd} 582.00n {1*vdd} 582.10n 0 602.00n 0 602.10n {1*vdd} 622.00n {1*vdd} 622.10n 0 642.00n 0 642.10n {1*vdd} 662.00n {1*vdd} 662.10n 0 682.00n 0 682.10n {1*vdd} 702.00n {1*vdd} 702.10n 0 722.00n 0 722.10n {1*vdd} 742.00n {1*vdd} 742.10n 0 762.00n 0 762.10n {1*vdd} 782.00n {1*vdd} 782.10n 0 802.00n 0 802.10n {1*vdd} 822.00n {1*vdd} 822.10n 0 842.00n 0 842.10n {1*vdd} 862.00n {1*vdd} 862.10n 0 882.00n 0 882.10n {1*vdd} 902.00n {1*vdd} 902.10n 0 922.00n 0 922.10n {1*vdd} 942.00n {1*vdd} 942.10n 0 962.00n 0 962.10n {1*vdd} 982.00n {1*vdd} 982.10n 0 1002.00n 0)
XBDIS     DIS_S 0 0 VDD_BENCH VDD_BENCH DIS sky130_fd_sc_hd__buf_2

VSAE     SAE_S 0 pwl(0.00n 0 32.00n 0 32.10n {1*vdd} 41.50n {1*vdd} 41.60n 0 72.00n 0 72.10n {1*vdd} 81.50n {1*vdd} 81.60n 0 112.00n 0 112.10n {1*vdd} 121.50n {1*vdd} 121.60n 0 152.00n 0 152.10n {1*vdd} 161.50n {1*vdd} 161.60n 0 192.00n 0 192.10n {1*vdd} 201.50n {1*vdd} 201.60n 0 232.00n 0 232.10n {1*vdd} 241.50n {1*vdd} 241.60n 0 272.00n 0 272.10n {1*vdd} 281.50n {1*vdd} 281.60n 0 312.00n 0 312.10n {1*vdd} 321.50n {1*vdd} 321.60n 0 352.00n 0 352.10n {1*vdd} 361.50n {1*vdd} 361.60n 0 392.00n 0 392.10n {1*vdd} 401.50n {1*vdd} 401.60n 0 432.00n 0 432.10n {1*vdd} 441.50n {1*vdd} 441.60n 0 472.00n 0 472.10n {1*vdd} 481.50n {1*vdd} 481.60n 0 512.00n 0 512.10n {1*vdd} 521.50n {1*vdd} 521.60n 0 552.00n 0 552.10n {1*vdd} 561.50n {1*vdd} 561.60n 0 592.00n 0 592.10n {1*vdd} 601.50n {1*vdd} 601.60n 0 632.00n 0 632.10n {1*vdd} 641.50n {1*vdd} 641.60n 0 672.00n 0 672.10n {1*vdd} 681.50n {1*vdd} 681.60n 0 712.00n 0 712.10n {1*vdd} 721.50n {1*vdd} 721.60n 0 752.00n 0 752.10n {1*vdd} 761.50n {1*vdd} 761.60n 0 792.00n 0 792.10n {1*vdd} 801.50n {1*vdd} 801.60n 0 832.00n 0 832.10n {1*vdd} 841.50n {1*vdd} 841.60n 0 872.00n 0 872.10n {1*vdd} 881.50n {1*vdd} 881.60n 0 912.00n 0 912.10n {1*vdd} 921.50n {1*vdd} 921.60n 0 952.00n 0 952.10n {1*vdd} 961.50n {1*vdd} 961.60n 0 992.00n 0 992.10n {1*vdd} 1001.50n {1*vdd} 1001.60n 0 1002.00n 0)
XBSAE     SAE_S 0 0 VDD_BENCH VDD_BENCH SAE sky130_fd_sc_hd__buf_2

VCPA0    CPA0_S 0 pwl(0.00n {1*vdd} 12.00n {1*vdd} 12.10n 0 42.00n 0 42.10n {1*vdd} 92.00n {1*vdd} 92.10n 0 122.00n 0 122.10n {1*vdd} 172.00n {1*vdd} 172.10n 0 202.00n 0 202.10n {1*vdd} 212.00n {1*vdd} 212.10n 0 242.00n 0 242.10n {1*vdd} 292.00n {1*vdd} 292.10n 0 322.00n 0 322.10n {1*vdd} 372.00n {1*vdd} 372.10n 0 402.00n 0 402.10n {1*vdd} 412.00n {1*vdd} 412.10n 0 442.00n 0 442.10n {1*vdd} 492.00n {1*vdd} 492.10n 0 522.00n 0 522.10n {1*vdd} 572.00n {1*vdd} 572.10n 0 602.00n 0 602.10n {1*vdd} 612.00n {1*vdd} 612.10n 0 642.00n 0 642.10n {1*vdd} 692.00n {1*vdd} 692.10n 0 722.00n 0 722.10n {1*vdd} 772.00n {1*vdd} 772.10n 0 802.00n 0 802.10n {1*vdd} 812.00n {1*vdd} 812.10n 0 842.00n 0 842.10n {1*vdd} 892.00n {1*vdd} 892.10n 0 922.00n 0 922.10n {1*vdd} 972.00n {1*vdd} 972.10n 0 1002.00n 0)
XBCPA0    CPA0_S 0 0 VDD_BENCH VDD_BENCH CPA0 sky130_fd_sc_hd__buf_2

VCPA1    CPA1_S 0 pwl(0.00n {1*vdd} 52.40n {1*vdd} 52.50n 0 82.00n 0 82.10n {1*vdd} 132.40n {1*vdd} 132.50n 0 162.00n 0 162.10n {1*vdd} 172.40n {1*vdd} 172.50n 0 202.00n 0 202.10n {1*vdd} 252.40n {1*vdd} 252.50n 0 282.00n 0 282.10n {1*vdd} 332.40n {1*vdd} 332.50n 0 362.00n 0 362.10n {1*vdd} 372.40n {1*vdd} 372.50n 0 402.00n 0 402.10n {1*vdd} 452.40n {1*vdd} 452.50n 0 482.00n 0 482.10n {1*vdd} 532.40n {1*vdd} 532.50n 0 562.00n 0 562.10n {1*vdd} 572.40n {1*vdd} 572.50n 0 602.00n 0 602.10n {1*vdd} 652.40n {1*vdd} 652.50n 0 682.00n 0 682.10n {1*vdd} 732.40n {1*vdd} 732.50n 0 762.00n 0 762.10n {1*vdd} 772.40n {1*vdd} 772.50n 0 802.00n 0 802.10n {1*vdd} 852.40n {1*vdd} 852.50n 0 882.00n 0 882.10n {1*vdd} 932.40n {1*vdd} 932.50n 0 962.00n 0 962.10n {1*vdd} 972.40n {1*vdd} 972.50n 0 1002.00n 0)
XBCPA1    CPA1_S 0 0 VDD_BENCH VDD_BENCH CPA1 sky130_fd_sc_hd__buf_2

VCPB0    CPB0_S 0 pwl(0.00n {1*vdd} 12.80n {1*vdd} 12.90n 0 42.00n 0 42.10n {1*vdd} 52.80n {1*vdd} 52.90n 0 82.00n 0 82.10n {1*vdd} 172.80n {1*vdd} 172.90n 0 202.00n 0 202.10n {1*vdd} 212.80n {1*vdd} 212.90n 0 242.00n 0 242.10n {1*vdd} 252.80n {1*vdd} 252.90n 0 282.00n 0 282.10n {1*vdd} 372.80n {1*vdd} 372.90n 0 402.00n 0 402.10n {1*vdd} 412.80n {1*vdd} 412.90n 0 442.00n 0 442.10n {1*vdd} 452.80n {1*vdd} 452.90n 0 482.00n 0 482.10n {1*vdd} 572.80n {1*vdd} 572.90n 0 602.00n 0 602.10n {1*vdd} 612.80n {1*vdd} 612.90n 0 642.00n 0 642.10n {1*vdd} 652.80n {1*vdd} 652.90n 0 682.00n 0 682.10n {1*vdd} 772.80n {1*vdd} 772.90n 0 802.00n 0 802.10n {1*vdd} 812.80n {1*vdd} 812.90n 0 842.00n 0 842.10n {1*vdd} 852.80n {1*vdd} 852.90n 0 882.00n 0 882.10n {1*vdd} 972.80n {1*vdd} 972.90n 0 1002.00n 0)
XBCPB0    CPB0_S 0 0 VDD_BENCH VDD_BENCH CPB0 sky130_fd_sc_hd__buf_2

VCPB1    CPB1_S 0 pwl(0.00n {1*vdd} 93.20n {1*vdd} 93.30n 0 122.00n 0 122.10n {1*vdd} 133.20n {1*vdd} 133.30n 0 162.00n 0 162.10n {1*vdd} 173.20n {1*vdd} 173.30n 0 202.00n 0 202.10n {1*vdd} 293.20n {1*vdd} 293.30n 0 322.00n 0 322.10n {1*vdd} 333.20n {1*vdd} 333.30n 0 362.00n 0 362.10n {1*vdd} 373.20n {1*vdd} 373.30n 0 402.00n 0 402.10n {1*vdd} 493.20n {1*vdd} 493.30n 0 522.00n 0 522.10n {1*vdd} 533.20n {1*vdd} 533.30n 0 562.00n 0 562.10n {1*vdd} 573.20n {1*vdd} 573.30n 0 602.00n 0 602.10n {1*vdd} 693.20n {1*vdd} 693.30n 0 722.00n 0 722.10n {1*vdd} 733.20n {1*vdd} 733.30n 0 762.00n 0 762.10n {1*vdd} 773.20n {1*vdd} 773.30n 0 802.00n 0 802.10n {1*vdd} 893.20n {1*vdd} 893.30n 0 922.00n 0 922.10n {1*vdd} 933.20n {1*vdd} 933.30n 0 962.00n 0 962.10n {1*vdd} 973.20n {1*vdd} 973.30n 0 1002.00n 0)
XBCPB1    CPB1_S 0 0 VDD_BENCH VDD_BENCH CPB1 sky130_fd_sc_hd__buf_2

VCNA0    CNA0_S 0 pwl(0.00n {1*vdd} 213.60n {1*vdd} 213.70n 0 242.00n 0 242.10n {1*vdd} 253.60n {1*vdd} 253.70n 0 282.00n 0 282.10n {1*vdd} 293.60n {1*vdd} 293.70n 0 322.00n 0 322.10n {1*vdd} 333.60n {1*vdd} 333.70n 0 362.00n 0 362.10n {1*vdd} 373.60n {1*vdd} 373.70n 0 402.00n 0 402.10n {1*vdd} 613.60n {1*vdd} 613.70n 0 642.00n 0 642.10n {1*vdd} 653.60n {1*vdd} 653.70n 0 682.00n 0 682.10n {1*vdd} 693.60n {1*vdd} 693.70n 0 722.00n 0 722.10n {1*vdd} 733.60n {1*vdd} 733.70n 0 762.00n 0 762.10n {1*vdd} 773.60n {1*vdd} 773.70n 0 802.00n 0 802.10n {1*vdd} 1002.00n {1*vdd})
XBCNA0    CNA0_S 0 0 VDD_BENCH VDD_BENCH CNA0 sky130_fd_sc_hd__buf_2

VCNA1    CNA1_S 0 pwl(0.00n {1*vdd} 14.00n {1*vdd} 14.10n 0 42.00n 0 42.10n {1*vdd} 54.00n {1*vdd} 54.10n 0 82.00n 0 82.10n {1*vdd} 94.00n {1*vdd} 94.10n 0 122.00n 0 122.10n {1*vdd} 134.00n {1*vdd} 134.10n 0 162.00n 0 162.10n {1*vdd} 174.00n {1*vdd} 174.10n 0 202.00n 0 202.10n {1*vdd} 414.00n {1*vdd} 414.10n 0 442.00n 0 442.10n {1*vdd} 454.00n {1*vdd} 454.10n 0 482.00n 0 482.10n {1*vdd} 494.00n {1*vdd} 494.10n 0 522.00n 0 522.10n {1*vdd} 534.00n {1*vdd} 534.10n 0 562.00n 0 562.10n {1*vdd} 574.00n {1*vdd} 574.10n 0 602.00n 0 602.10n {1*vdd} 1002.00n {1*vdd})
XBCNA1    CNA1_S 0 0 VDD_BENCH VDD_BENCH CNA1 sky130_fd_sc_hd__buf_2

VCNB0    CNB0_S 0 pwl(0.00n {1*vdd} 414.40n {1*vdd} 414.50n 0 442.00n 0 442.10n {1*vdd} 454.40n {1*vdd} 454.50n 0 482.00n 0 482.10n {1*vdd} 494.40n {1*vdd} 494.50n 0 522.00n 0 522.10n {1*vdd} 534.40n {1*vdd} 534.50n 0 562.00n 0 562.10n {1*vdd} 574.40n {1*vdd} 574.50n 0 602.00n 0 602.10n {1*vdd} 614.40n {1*vdd} 614.50n 0 642.00n 0 642.10n {1*vdd} 654.40n {1*vdd} 654.50n 0 682.00n 0 682.10n {1*vdd} 694.40n {1*vdd} 694.50n 0 722.00n 0 722.10n {1*vdd} 734.40n {1*vdd} 734.50n 0 762.00n 0 762.10n {1*vdd} 774.40n {1*vdd} 774.50n 0 802.00n 0 802.10n {1*vdd} 1002.00n {1*vdd})
XBCNB0    CNB0_S 0 0 VDD_BENCH VDD_BENCH CNB0 sky130_fd_sc_hd__buf_2

VCNB1    CNB1_S 0 pwl(0.00n {1*vdd} 14.80n {1*vdd} 14.90n 0 42.00n 0 42.10n {1*vdd} 54.80n {1*vdd} 54.90n 0 82.00n 0 82.10n {1*vdd} 94.80n {1*vdd} 94.90n 0 122.00n 0 122.10n {1*vdd} 134.80n {1*vdd} 134.90n 0 162.00n 0 162.10n {1*vdd} 174.80n {1*vdd} 174.90n 0 202.00n 0 202.10n {1*vdd} 214.80n {1*vdd} 214.90n 0 242.00n 0 242.10n {1*vdd} 254.80n {1*vdd} 254.90n 0 282.00n 0 282.10n {1*vdd} 294.80n {1*vdd} 294.90n 0 322.00n 0 322.10n {1*vdd} 334.80n {1*vdd} 334.90n 0 362.00n 0 362.10n {1*vdd} 374.80n {1*vdd} 374.90n 0 402.00n 0 402.10n {1*vdd} 1002.00n {1*vdd})
XBCNB1    CNB1_S 0 0 VDD_BENCH VDD_BENCH CNB1 sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.tran 0.05n 1002.0n

.control
set noaskquit

save v(xtile.xcell00.q) v(xtile.xcell00.qb) v(bl) v(blb) v(sense_q) v(vvdd)
run
let diff = v(xtile.xcell00.q) - v(xtile.xcell00.qb)
let spread = abs(diff)
let split = v(bl) - v(blb)
meas tran supply find v(vvdd) at=1n
let spread_rel = spread/supply
let worst_split = 10
let worst_resolve = 0
let ones = 0
let sense_errors = 0

* challenge 01010101
meas tran cross0 when spread_rel=0.5 rise=1 from=22.00n to=41.50n
meas tran split0 find split at=32.00n
meas tran final0 find diff at=41.50n
meas tran sensed0 find v(sense_q) at=41.50n
let bit0 = final0 gt 0
let ones = ones + bit0
let sense_errors = sense_errors + (bit0 ne (sensed0 gt supply/2))
let worst_split = min(worst_split, abs(split0))
let worst_resolve = max(worst_resolve, cross0 - 22.00e-9)

* challenge 01010110
meas tran cross1 when spread_rel=0.5 rise=1 from=62.00n to=81.50n
meas tran split1 find split at=72.00n
meas tran final1 find diff at=81.50n
meas tran sensed1 find v(sense_q) at=81.50n
let bit1 = final1 gt 0
let ones = ones + bit1
let sense_errors = sense_errors + (bit1 ne (sensed1 gt supply/2))
let worst_split = min(worst_split, abs(split1))
let worst_resolve = max(worst_resolve, cross1 - 62.00e-9)

* challenge 01011001
meas tran cross2 when spread_rel=0.5 rise=1 from=102.00n to=121.50n
meas tran split2 find split at=112.00n
meas tran final2 find diff at=121.50n
meas tran sensed2 find v(sense_q) at=121.50n
let bit2 = final2 gt 0
let ones = ones + bit2
let sense_errors = sense_errors + (bit2 ne (sensed2 gt supply/2))
let worst_split = min(worst_split, abs(split2))
let worst_resolve = max(worst_resolve, cross2 - 102.00e-9)

* challenge 01011010
meas tran cross3 when spread_rel=0.5 rise=1 from=142.00n to=161.50n
meas tran split3 find split at=152.00n
meas tran final3 find diff at=161.50n
meas tran sensed3 find v(sense_q) at=161.50n
let bit3 = final3 gt 0
let ones = ones + bit3
let sense_errors = sense_errors + (bit3 ne (sensed3 gt supply/2))
let worst_split = min(worst_split, abs(split3))
let worst_resolve = max(worst_resolve, cross3 - 142.00e-9)

* challenge 01011111
meas tran cross4 when spread_rel=0.5 rise=1 from=182.00n to=201.50n
meas tran split4 find split at=192.00n
meas tran final4 find diff at=201.50n
meas tran sensed4 find v(sense_q) at=201.50n
let bit4 = final4 gt 0
let ones = ones + bit4
let sense_errors = sense_errors + (bit4 ne (sensed4 gt supply/2))
let worst_split = min(worst_split, abs(split4))
let worst_resolve = max(worst_resolve, cross4 - 182.00e-9)

* challenge 01100101
meas tran cross5 when spread_rel=0.5 rise=1 from=222.00n to=241.50n
meas tran split5 find split at=232.00n
meas tran final5 find diff at=241.50n
meas tran sensed5 find v(sense_q) at=241.50n
let bit5 = final5 gt 0
let ones = ones + bit5
let sense_errors = sense_errors + (bit5 ne (sensed5 gt supply/2))
let worst_split = min(worst_split, abs(split5))
let worst_resolve = max(worst_resolve, cross5 - 222.00e-9)

* challenge 01100110
meas tran cross6 when spread_rel=0.5 rise=1 from=262.00n to=281.50n
meas tran split6 find split at=272.00n
meas tran final6 find diff at=281.50n
meas tran sensed6 find v(sense_q) at=281.50n
let bit6 = final6 gt 0
let ones = ones + bit6
let sense_errors = sense_errors + (bit6 ne (sensed6 gt supply/2))
let worst_split = min(worst_split, abs(split6))
let worst_resolve = max(worst_resolve, cross6 - 262.00e-9)

* challenge 01101001
meas tran cross7 when spread_rel=0.5 rise=1 from=302.00n to=321.50n
meas tran split7 find split at=312.00n
meas tran final7 find diff at=321.50n
meas tran sensed7 find v(sense_q) at=321.50n
let bit7 = final7 gt 0
let ones = ones + bit7
let sense_errors = sense_errors + (bit7 ne (sensed7 gt supply/2))
let worst_split = min(worst_split, abs(split7))
let worst_resolve = max(worst_resolve, cross7 - 302.00e-9)

* challenge 01101010
meas tran cross8 when spread_rel=0.5 rise=1 from=342.00n to=361.50n
meas tran split8 find split at=352.00n
meas tran final8 find diff at=361.50n
meas tran sensed8 find v(sense_q) at=361.50n
let bit8 = final8 gt 0
let ones = ones + bit8
let sense_errors = sense_errors + (bit8 ne (sensed8 gt supply/2))
let worst_split = min(worst_split, abs(split8))
let worst_resolve = max(worst_resolve, cross8 - 342.00e-9)

* challenge 01101111
meas tran cross9 when spread_rel=0.5 rise=1 from=382.00n to=401.50n
meas tran split9 find split at=392.00n
meas tran final9 find diff at=401.50n
meas tran sensed9 find v(sense_q) at=401.50n
let bit9 = final9 gt 0
let ones = ones + bit9
let sense_errors = sense_errors + (bit9 ne (sensed9 gt supply/2))
let worst_split = min(worst_split, abs(split9))
let worst_resolve = max(worst_resolve, cross9 - 382.00e-9)

* challenge 10010101
meas tran cross10 when spread_rel=0.5 rise=1 from=422.00n to=441.50n
meas tran split10 find split at=432.00n
meas tran final10 find diff at=441.50n
meas tran sensed10 find v(sense_q) at=441.50n
let bit10 = final10 gt 0
let ones = ones + bit10
let sense_errors = sense_errors + (bit10 ne (sensed10 gt supply/2))
let worst_split = min(worst_split, abs(split10))
let worst_resolve = max(worst_resolve, cross10 - 422.00e-9)

* challenge 10010110
meas tran cross11 when spread_rel=0.5 rise=1 from=462.00n to=481.50n
meas tran split11 find split at=472.00n
meas tran final11 find diff at=481.50n
meas tran sensed11 find v(sense_q) at=481.50n
let bit11 = final11 gt 0
let ones = ones + bit11
let sense_errors = sense_errors + (bit11 ne (sensed11 gt supply/2))
let worst_split = min(worst_split, abs(split11))
let worst_resolve = max(worst_resolve, cross11 - 462.00e-9)

* challenge 10011001
meas tran cross12 when spread_rel=0.5 rise=1 from=502.00n to=521.50n
meas tran split12 find split at=512.00n
meas tran final12 find diff at=521.50n
meas tran sensed12 find v(sense_q) at=521.50n
let bit12 = final12 gt 0
let ones = ones + bit12
let sense_errors = sense_errors + (bit12 ne (sensed12 gt supply/2))
let worst_split = min(worst_split, abs(split12))
let worst_resolve = max(worst_resolve, cross12 - 502.00e-9)

* challenge 10011010
meas tran cross13 when spread_rel=0.5 rise=1 from=542.00n to=561.50n
meas tran split13 find split at=552.00n
meas tran final13 find diff at=561.50n
meas tran sensed13 find v(sense_q) at=561.50n
let bit13 = final13 gt 0
let ones = ones + bit13
let sense_errors = sense_errors + (bit13 ne (sensed13 gt supply/2))
let worst_split = min(worst_split, abs(split13))
let worst_resolve = max(worst_resolve, cross13 - 542.00e-9)

* challenge 10011111
meas tran cross14 when spread_rel=0.5 rise=1 from=582.00n to=601.50n
meas tran split14 find split at=592.00n
meas tran final14 find diff at=601.50n
meas tran sensed14 find v(sense_q) at=601.50n
let bit14 = final14 gt 0
let ones = ones + bit14
let sense_errors = sense_errors + (bit14 ne (sensed14 gt supply/2))
let worst_split = min(worst_split, abs(split14))
let worst_resolve = max(worst_resolve, cross14 - 582.00e-9)

* challenge 10100101
meas tran cross15 when spread_rel=0.5 rise=1 from=622.00n to=641.50n
meas tran split15 find split at=632.00n
meas tran final15 find diff at=641.50n
meas tran sensed15 find v(sense_q) at=641.50n
let bit15 = final15 gt 0
let ones = ones + bit15
let sense_errors = sense_errors + (bit15 ne (sensed15 gt supply/2))
let worst_split = min(worst_split, abs(split15))
let worst_resolve = max(worst_resolve, cross15 - 622.00e-9)

* challenge 10100110
meas tran cross16 when spread_rel=0.5 rise=1 from=662.00n to=681.50n
meas tran split16 find split at=672.00n
meas tran final16 find diff at=681.50n
meas tran sensed16 find v(sense_q) at=681.50n
let bit16 = final16 gt 0
let ones = ones + bit16
let sense_errors = sense_errors + (bit16 ne (sensed16 gt supply/2))
let worst_split = min(worst_split, abs(split16))
let worst_resolve = max(worst_resolve, cross16 - 662.00e-9)

* challenge 10101001
meas tran cross17 when spread_rel=0.5 rise=1 from=702.00n to=721.50n
meas tran split17 find split at=712.00n
meas tran final17 find diff at=721.50n
meas tran sensed17 find v(sense_q) at=721.50n
let bit17 = final17 gt 0
let ones = ones + bit17
let sense_errors = sense_errors + (bit17 ne (sensed17 gt supply/2))
let worst_split = min(worst_split, abs(split17))
let worst_resolve = max(worst_resolve, cross17 - 702.00e-9)

* challenge 10101010
meas tran cross18 when spread_rel=0.5 rise=1 from=742.00n to=761.50n
meas tran split18 find split at=752.00n
meas tran final18 find diff at=761.50n
meas tran sensed18 find v(sense_q) at=761.50n
let bit18 = final18 gt 0
let ones = ones + bit18
let sense_errors = sense_errors + (bit18 ne (sensed18 gt supply/2))
let worst_split = min(worst_split, abs(split18))
let worst_resolve = max(worst_resolve, cross18 - 742.00e-9)

* challenge 10101111
meas tran cross19 when spread_rel=0.5 rise=1 from=782.00n to=801.50n
meas tran split19 find split at=792.00n
meas tran final19 find diff at=801.50n
meas tran sensed19 find v(sense_q) at=801.50n
let bit19 = final19 gt 0
let ones = ones + bit19
let sense_errors = sense_errors + (bit19 ne (sensed19 gt supply/2))
let worst_split = min(worst_split, abs(split19))
let worst_resolve = max(worst_resolve, cross19 - 782.00e-9)

* challenge 11110101
meas tran cross20 when spread_rel=0.5 rise=1 from=822.00n to=841.50n
meas tran split20 find split at=832.00n
meas tran final20 find diff at=841.50n
meas tran sensed20 find v(sense_q) at=841.50n
let bit20 = final20 gt 0
let ones = ones + bit20
let sense_errors = sense_errors + (bit20 ne (sensed20 gt supply/2))
let worst_split = min(worst_split, abs(split20))
let worst_resolve = max(worst_resolve, cross20 - 822.00e-9)

* challenge 11110110
meas tran cross21 when spread_rel=0.5 rise=1 from=862.00n to=881.50n
meas tran split21 find split at=872.00n
meas tran final21 find diff at=881.50n
meas tran sensed21 find v(sense_q) at=881.50n
let bit21 = final21 gt 0
let ones = ones + bit21
let sense_errors = sense_errors + (bit21 ne (sensed21 gt supply/2))
let worst_split = min(worst_split, abs(split21))
let worst_resolve = max(worst_resolve, cross21 - 862.00e-9)

* challenge 11111001
meas tran cross22 when spread_rel=0.5 rise=1 from=902.00n to=921.50n
meas tran split22 find split at=912.00n
meas tran final22 find diff at=921.50n
meas tran sensed22 find v(sense_q) at=921.50n
let bit22 = final22 gt 0
let ones = ones + bit22
let sense_errors = sense_errors + (bit22 ne (sensed22 gt supply/2))
let worst_split = min(worst_split, abs(split22))
let worst_resolve = max(worst_resolve, cross22 - 902.00e-9)

* challenge 11111010
meas tran cross23 when spread_rel=0.5 rise=1 from=942.00n to=961.50n
meas tran split23 find split at=952.00n
meas tran final23 find diff at=961.50n
meas tran sensed23 find v(sense_q) at=961.50n
let bit23 = final23 gt 0
let ones = ones + bit23
let sense_errors = sense_errors + (bit23 ne (sensed23 gt supply/2))
let worst_split = min(worst_split, abs(split23))
let worst_resolve = max(worst_resolve, cross23 - 942.00e-9)

* challenge 11111111
meas tran cross24 when spread_rel=0.5 rise=1 from=982.00n to=1001.50n
meas tran split24 find split at=992.00n
meas tran final24 find diff at=1001.50n
meas tran sensed24 find v(sense_q) at=1001.50n
let bit24 = final24 gt 0
let ones = ones + bit24
let sense_errors = sense_errors + (bit24 ne (sensed24 gt supply/2))
let worst_split = min(worst_split, abs(split24))
let worst_resolve = max(worst_resolve, cross24 - 982.00e-9)

let split_mv = 1000*worst_split
let resolve_ns = 1e9*worst_resolve
echo "bitline_split_mv = $&split_mv"
echo "resolve_ns = $&resolve_ns"
echo "ones = $&ones"
echo "sense_errors = $&sense_errors"
echo "response_bits = $&bit0 $&bit1 $&bit2 $&bit3 $&bit4 $&bit5 $&bit6 $&bit7 $&bit8 $&bit9 $&bit10 $&bit11 $&bit12 $&bit13 $&bit14 $&bit15 $&bit16 $&bit17 $&bit18 $&bit19 $&bit20 $&bit21 $&bit22 $&bit23 $&bit24"
.endc

.end
