Read disturb of one column through the macro's wordline and precharge drivers

* ==============================================================================
* disturb.sp -- read disturb through the wordline and precharge drivers
* ==============================================================================

* Each full cell of the column is written to a state, then read with the four
* single-branch pull-down challenges (pull-up bits 0 and 2), and the same again
* in the other state. A read is a resolve cycle and a capture cycle, in which
* SEL and PRE_B switch on one clock edge as the sequencer drives them. The read
* margin is the closest approach of the cell's high and low node,
* min(V(high) - V(low)), from the resolve edge until 1 ns after both the
* wordline and PRE_B_D have fallen below 10 % at the capture edge. It is
* positive while the cell keeps its state and falls through zero where the read
* flips it. A flip is counted only when the cell had settled to 80 % of VVDD
* across its nodes before the read.

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

VDD      VDD     0  {vdd}
VVVDD    VVDD    0  {vdd}
VBENCH   VBENCH  0  {vdd}

* ------------------------------------------------------------------------------
* Sequencer outputs
* ------------------------------------------------------------------------------

* Clock edges with the 0.2 ns ramp of the macro bench's bridges. PRE_B leaves
* the sequencer inverted, as in the macro bench. The bench's write raises
* both wordlines at once, which the sequencer never does.
VSEL0    sel0_s   0  pwl(0n 0 10n 0 10.2n {vdd} 18n {vdd} 18.2n 0 30n 0
+ 30.2n {vdd} 50n {vdd} 50.2n 0 110n 0 110.2n {vdd} 130n {vdd}
+ 130.2n 0 190n 0 190.2n {vdd} 210n {vdd} 210.2n 0 270n 0
+ 270.2n {vdd} 290n {vdd} 290.2n 0 350n 0 350.2n {vdd} 358n {vdd}
+ 358.2n 0 370n 0 370.2n {vdd} 390n {vdd} 390.2n 0 450n 0
+ 450.2n {vdd} 470n {vdd} 470.2n 0 530n 0 530.2n {vdd} 550n {vdd}
+ 550.2n 0 610n 0 610.2n {vdd} 630n {vdd} 630.2n 0 690n 0)
VSEL1    sel1_s   0  pwl(0n 0 10n 0 10.2n {vdd} 18n {vdd} 18.2n 0 70n 0
+ 70.2n {vdd} 90n {vdd} 90.2n 0 150n 0 150.2n {vdd} 170n {vdd}
+ 170.2n 0 230n 0 230.2n {vdd} 250n {vdd} 250.2n 0 310n 0
+ 310.2n {vdd} 330n {vdd} 330.2n 0 350n 0 350.2n {vdd} 358n {vdd}
+ 358.2n 0 410n 0 410.2n {vdd} 430n {vdd} 430.2n 0 490n 0
+ 490.2n {vdd} 510n {vdd} 510.2n 0 570n 0 570.2n {vdd} 590n {vdd}
+ 590.2n 0 650n 0 650.2n {vdd} 670n {vdd} 670.2n 0 690n 0)
VPRE     pre_s    0  pwl(0n {vdd} 10n {vdd} 10.2n 0 20n 0 20.2n {vdd} 30n {vdd}
+ 30.2n 0 50n 0 50.2n {vdd} 70n {vdd} 70.2n 0 90n 0
+ 90.2n {vdd} 110n {vdd} 110.2n 0 130n 0 130.2n {vdd} 150n {vdd}
+ 150.2n 0 170n 0 170.2n {vdd} 190n {vdd} 190.2n 0 210n 0
+ 210.2n {vdd} 230n {vdd} 230.2n 0 250n 0 250.2n {vdd} 270n {vdd}
+ 270.2n 0 290n 0 290.2n {vdd} 310n {vdd} 310.2n 0 330n 0
+ 330.2n {vdd} 350n {vdd} 350.2n 0 360n 0 360.2n {vdd} 370n {vdd}
+ 370.2n 0 390n 0 390.2n {vdd} 410n {vdd} 410.2n 0 430n 0
+ 430.2n {vdd} 450n {vdd} 450.2n 0 470n 0 470.2n {vdd} 490n {vdd}
+ 490.2n 0 510n 0 510.2n {vdd} 530n {vdd} 530.2n 0 550n 0
+ 550.2n {vdd} 570n {vdd} 570.2n 0 590n 0 590.2n {vdd} 610n {vdd}
+ 610.2n 0 630n 0 630.2n {vdd} 650n {vdd} 650.2n 0 670n 0
+ 670.2n {vdd} 690n {vdd})
VSAE     sae_s    0  pwl(0n 0 40n 0 40.2n {vdd} 50n {vdd} 50.2n 0 80n 0
+ 80.2n {vdd} 90n {vdd} 90.2n 0 120n 0 120.2n {vdd} 130n {vdd}
+ 130.2n 0 160n 0 160.2n {vdd} 170n {vdd} 170.2n 0 200n 0
+ 200.2n {vdd} 210n {vdd} 210.2n 0 240n 0 240.2n {vdd} 250n {vdd}
+ 250.2n 0 280n 0 280.2n {vdd} 290n {vdd} 290.2n 0 320n 0
+ 320.2n {vdd} 330n {vdd} 330.2n 0 380n 0 380.2n {vdd} 390n {vdd}
+ 390.2n 0 420n 0 420.2n {vdd} 430n {vdd} 430.2n 0 460n 0
+ 460.2n {vdd} 470n {vdd} 470.2n 0 500n 0 500.2n {vdd} 510n {vdd}
+ 510.2n 0 540n 0 540.2n {vdd} 550n {vdd} 550.2n 0 580n 0
+ 580.2n {vdd} 590n {vdd} 590.2n 0 620n 0 620.2n {vdd} 630n {vdd}
+ 630.2n 0 660n 0 660.2n {vdd} 670n {vdd} 670.2n 0 690n 0)
VLINE4   line4_s  0  pwl(0n {vdd} 180n {vdd} 180.2n 0 340n 0 340.2n {vdd} 520n {vdd}
+ 520.2n 0 690n 0)
VLINE5   line5_s  0  pwl(0n 0 180n 0 180.2n {vdd} 340n {vdd} 340.2n 0 520n 0
+ 520.2n {vdd} 690n {vdd})
VLINE6   line6_s  0  pwl(0n {vdd} 100n {vdd} 100.2n 0 180n 0 180.2n {vdd} 260n {vdd}
+ 260.2n 0 340n 0 340.2n {vdd} 440n {vdd} 440.2n 0 520n 0
+ 520.2n {vdd} 600n {vdd} 600.2n 0 690n 0)
VLINE7   line7_s  0  pwl(0n 0 100n 0 100.2n {vdd} 180n {vdd} 180.2n 0 260n 0
+ 260.2n {vdd} 340n {vdd} 340.2n 0 440n 0 440.2n {vdd} 520n {vdd}
+ 520.2n 0 600n 0 600.2n {vdd} 690n {vdd})
VHIGH    high_s   0  {vdd}
VLOW     low_s    0  0

* ------------------------------------------------------------------------------
* Control buffers on the bench supply
* ------------------------------------------------------------------------------

XBSEL0   sel0_s   0 0 VBENCH VBENCH SEL0   sky130_fd_sc_hd__buf_1
XBSEL1   sel1_s   0 0 VBENCH VBENCH SEL1   sky130_fd_sc_hd__buf_1
XBPRE_B  pre_s    0 0 VBENCH VBENCH PRE_B  sky130_fd_sc_hd__inv_1
XBSAE    sae_s    0 0 VBENCH VBENCH SAE    sky130_fd_sc_hd__buf_1
XBLINE4  line4_s  0 0 VBENCH VBENCH LINE4  sky130_fd_sc_hd__buf_1
XBLINE5  line5_s  0 0 VBENCH VBENCH LINE5  sky130_fd_sc_hd__buf_1
XBLINE6  line6_s  0 0 VBENCH VBENCH LINE6  sky130_fd_sc_hd__buf_1
XBLINE7  line7_s  0 0 VBENCH VBENCH LINE7  sky130_fd_sc_hd__buf_1

* static controls (DIS, ISO, RAIL and pull-up bits), one cell for each level
XBHIGH   high_s   0 0 VBENCH VBENCH HIGH   sky130_fd_sc_hd__buf_1
XBLOW    low_s    0 0 VBENCH VBENCH LOW    sky130_fd_sc_hd__buf_1

* ------------------------------------------------------------------------------
* Drivers, as in the core
* ------------------------------------------------------------------------------

XCTLPRE   PRE_B  DIS_D  PRE_B_D  VDD 0  mobilekey_precharge_driver
XCTLDIS   LOW    DIS_D           VDD 0  mobilekey_control_driver
XCTLSAE   SAE    SAE_D           VDD 0  mobilekey_control_driver
XCTLISO   LOW    ISO_D           VDD 0  mobilekey_control_driver
XCTLRAIL  LOW    RAIL_D          VDD 0  mobilekey_control_driver

* pull-up bits 0 and 2
XLINE0   HIGH  CPA0      OPEN_CN0  VDD 0  mobilekey_challenge_driver
XLINE1   LOW   CPA1      OPEN_CN1  VDD 0  mobilekey_challenge_driver
XLINE2   HIGH  CPB0      OPEN_CN2  VDD 0  mobilekey_challenge_driver
XLINE3   LOW   CPB1      OPEN_CN3  VDD 0  mobilekey_challenge_driver
XLINE4   LINE4 OPEN_CP4  CNA0      VDD 0  mobilekey_challenge_driver
XLINE5   LINE5 OPEN_CP5  CNA1      VDD 0  mobilekey_challenge_driver
XLINE6   LINE6 OPEN_CP6  CNB0      VDD 0  mobilekey_challenge_driver
XLINE7   LINE7 OPEN_CP7  CNB1      VDD 0  mobilekey_challenge_driver

XWL0      SEL0  WL0          VDD 0  mobilekey_wordline_driver
XWL1      SEL1  WL1          VDD 0  mobilekey_wordline_driver
XRAIL0    SEL0  RAIL_D VPU0  VDD VVDD 0  mobilekey_rail_driver
XRAIL1    SEL1  RAIL_D VPU1  VDD VVDD 0  mobilekey_rail_driver

* ------------------------------------------------------------------------------
* Column under test
* ------------------------------------------------------------------------------

XTILE    BL BLB BL1 BLB1 WL0 WL1 VPU0 VPU1 CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1 VVDD 0  mobilekey_tile
XLOAD    BL BLB CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1 VVDD 0                    mobilekey_column_load
XWIRE    BL BLB CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1 VVDD 0                    mobilekey_column_wiring
XPRE     BL  BLB  PRE_B_D DIS_D RAIL_D VVDD 0                                      mobilekey_precharge
XPRE1    BL1 BLB1 PRE_B_D DIS_D RAIL_D VVDD 0                                      mobilekey_precharge
XSENSE   BL  BLB  SAE_D ISO_D SENSE_Q VVDD VDD 0                                   mobilekey_sense_amp
XQ       SENSE_Q 0 0 VBENCH VBENCH SENSE_QS                                       sky130_fd_sc_hd__buf_1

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
VWRITE0  WRITE0_S 0  pwl(0n 0 350.5n 0 350.7n {vdd} 359n {vdd} 359.2n 0 690n 0)
RWRITE0  WRITE0_S WRITE0 200
VWRITE1  WRITE1_S 0  pwl(0n 0 10.5n 0 10.7n {vdd} 19n {vdd} 19.2n 0 690n 0)
RWRITE1  WRITE1_S WRITE1 200

* ------------------------------------------------------------------------------
* Rest of the macro, lumped
* ------------------------------------------------------------------------------

* precharge stages and bitlines of the 14 other columns
* Their 28 bitlines are one node, discharged with the rest in reset and
* precharged from VVDD at the release, so VVDD carries the macro's load and
* no path from VVDD to ground while DIS is high. Each bitline carries
* 33.3 fF, the charge that BL0 of the tile bench takes from its precharge
* stage at tt over 1.8 V (run TQ1).
XPRELUMP BLREST PRE_B_D VVDD   VVDD sky130_fd_pr__pfet_01v8_hvt w=28    l=0.15 ad=8.12  as=8.12  pd=56.58 ps=56.58
XPEQLUMP BLREST PRE_B_D BLREST VVDD sky130_fd_pr__pfet_01v8_hvt w=14    l=0.15 ad=4.06  as=4.06  pd=28.58 ps=28.58
XDISLUMP BLREST DIS_D   0      0    sky130_fd_pr__nfet_01v8     w=84    l=0.15 ad=24.36 as=24.36 pd=168.6 ps=168.6
XEQLUMP  BLREST RAIL_D  BLREST 0    sky130_fd_pr__nfet_01v8     w=14    l=0.15 ad=4.06  as=4.06  pd=28.58 ps=28.58
CBLREST  BLREST 0  932f

* access gates of the 14 other cells of each row, half of them on a low node
XWLLOW0  0    WL0     0    0    sky130_fd_pr__nfet_01v8     w=5.88  l=0.15 ad=1.705 as=1.705 pd=12.34 ps=12.34
XWLHIGH0 VVDD WL0     VVDD 0    sky130_fd_pr__nfet_01v8     w=5.88  l=0.15 ad=1.705 as=1.705 pd=12.34 ps=12.34
XWLLOW1  0    WL1     0    0    sky130_fd_pr__nfet_01v8     w=5.88  l=0.15 ad=1.705 as=1.705 pd=12.34 ps=12.34
XWLHIGH1 VVDD WL1     VVDD 0    sky130_fd_pr__nfet_01v8     w=5.88  l=0.15 ad=1.705 as=1.705 pd=12.34 ps=12.34

* challenge gates of the 118 other cells
XGCPA0   VVDD CPA0    VVDD VVDD sky130_fd_pr__pfet_01v8     w=49.56 l=0.15 ad=14.37 as=14.37 pd=99.7 ps=99.7
XGCPA1   VVDD CPA1    VVDD VVDD sky130_fd_pr__pfet_01v8     w=49.56 l=0.15 ad=14.37 as=14.37 pd=99.7 ps=99.7
XGCPB0   VVDD CPB0    VVDD VVDD sky130_fd_pr__pfet_01v8     w=49.56 l=0.15 ad=14.37 as=14.37 pd=99.7 ps=99.7
XGCPB1   VVDD CPB1    VVDD VVDD sky130_fd_pr__pfet_01v8     w=49.56 l=0.15 ad=14.37 as=14.37 pd=99.7 ps=99.7
XGCNA0   0    CNA0    0    0    sky130_fd_pr__nfet_01v8     w=49.56 l=0.15 ad=14.37 as=14.37 pd=99.7 ps=99.7
XGCNA1   0    CNA1    0    0    sky130_fd_pr__nfet_01v8     w=49.56 l=0.15 ad=14.37 as=14.37 pd=99.7 ps=99.7
XGCNB0   0    CNB0    0    0    sky130_fd_pr__nfet_01v8     w=49.56 l=0.15 ad=14.37 as=14.37 pd=99.7 ps=99.7
XGCNB1   0    CNB1    0    0    sky130_fd_pr__nfet_01v8     w=49.56 l=0.15 ad=14.37 as=14.37 pd=99.7 ps=99.7

* strobe and isolation gates of the 15 other sense amplifiers
XSAEN    0    SAE_D   0    0    sky130_fd_pr__nfet_01v8     w=36.3  l=0.15 ad=10.53 as=10.53 pd=73.18 ps=73.18
XSAEP    VVDD SAE_D   VVDD VVDD sky130_fd_pr__pfet_01v8     w=50.4  l=0.15 ad=14.62 as=14.62 pd=101.4 ps=101.4
XISON    0    ISO_D   0    0    sky130_fd_pr__nfet_01v8     w=6.3   l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
XISOP    VDD  ISO_D   VDD  VDD  sky130_fd_pr__pfet_01v8_hvt w=12.6  l=0.35 ad=3.654 as=3.654 pd=25.78 ps=25.78

* RAIL inputs of the 6 other rail drivers
XRAILN   0    RAIL_D  0    0    sky130_fd_pr__nfet_01v8     w=5.04  l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66
XRAILP   VDD  RAIL_D  VDD  VDD  sky130_fd_pr__pfet_01v8_hvt w=5.04  l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66

* wiring of the 7 other tiles of rows 0 and 1, from the tile's extraction
* (run L1), and the array's wire estimates
CWWL0    WL0   0  68f
CWWL1    WL1   0  68f
CWVPU0   VPU0  0  119f
CWVPU1   VPU1  0  119f
CWCPA0   CPA0  0  149f
CWCPA1   CPA1  0  163f
CWCPB0   CPB0  0  149f
CWCPB1   CPB1  0  164f
CWCNA0   CNA0  0  140f
CWCNA1   CNA1  0  156f
CWCNB0   CNB0  0  140f
CWCNB1   CNB1  0  140f

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

* Breakpoints 0.1 ns apart where the low node peaks after each resolve edge.
* With the 1 ns step elsewhere every read margin is within 0.3 mV of a run at
* 0.01 ns throughout (run DB3).
VGRID    GRID  0  pwl(0 0
+ 30.30n 0 30.40n 1m 30.50n 0 30.60n 1m 30.70n 0 30.80n 1m 30.90n 0 31.00n 1m
+ 31.10n 0 31.20n 1m 31.30n 0 31.40n 1m 31.50n 0 31.60n 1m 31.70n 0 31.80n 1m
+ 70.30n 0 70.40n 1m 70.50n 0 70.60n 1m 70.70n 0 70.80n 1m 70.90n 0 71.00n 1m
+ 71.10n 0 71.20n 1m 71.30n 0 71.40n 1m 71.50n 0 71.60n 1m 71.70n 0 71.80n 1m
+ 110.30n 0 110.40n 1m 110.50n 0 110.60n 1m 110.70n 0 110.80n 1m 110.90n 0 111.00n 1m
+ 111.10n 0 111.20n 1m 111.30n 0 111.40n 1m 111.50n 0 111.60n 1m 111.70n 0 111.80n 1m
+ 150.30n 0 150.40n 1m 150.50n 0 150.60n 1m 150.70n 0 150.80n 1m 150.90n 0 151.00n 1m
+ 151.10n 0 151.20n 1m 151.30n 0 151.40n 1m 151.50n 0 151.60n 1m 151.70n 0 151.80n 1m
+ 190.30n 0 190.40n 1m 190.50n 0 190.60n 1m 190.70n 0 190.80n 1m 190.90n 0 191.00n 1m
+ 191.10n 0 191.20n 1m 191.30n 0 191.40n 1m 191.50n 0 191.60n 1m 191.70n 0 191.80n 1m
+ 230.30n 0 230.40n 1m 230.50n 0 230.60n 1m 230.70n 0 230.80n 1m 230.90n 0 231.00n 1m
+ 231.10n 0 231.20n 1m 231.30n 0 231.40n 1m 231.50n 0 231.60n 1m 231.70n 0 231.80n 1m
+ 270.30n 0 270.40n 1m 270.50n 0 270.60n 1m 270.70n 0 270.80n 1m 270.90n 0 271.00n 1m
+ 271.10n 0 271.20n 1m 271.30n 0 271.40n 1m 271.50n 0 271.60n 1m 271.70n 0 271.80n 1m
+ 310.30n 0 310.40n 1m 310.50n 0 310.60n 1m 310.70n 0 310.80n 1m 310.90n 0 311.00n 1m
+ 311.10n 0 311.20n 1m 311.30n 0 311.40n 1m 311.50n 0 311.60n 1m 311.70n 0 311.80n 1m
+ 370.30n 0 370.40n 1m 370.50n 0 370.60n 1m 370.70n 0 370.80n 1m 370.90n 0 371.00n 1m
+ 371.10n 0 371.20n 1m 371.30n 0 371.40n 1m 371.50n 0 371.60n 1m 371.70n 0 371.80n 1m
+ 410.30n 0 410.40n 1m 410.50n 0 410.60n 1m 410.70n 0 410.80n 1m 410.90n 0 411.00n 1m
+ 411.10n 0 411.20n 1m 411.30n 0 411.40n 1m 411.50n 0 411.60n 1m 411.70n 0 411.80n 1m
+ 450.30n 0 450.40n 1m 450.50n 0 450.60n 1m 450.70n 0 450.80n 1m 450.90n 0 451.00n 1m
+ 451.10n 0 451.20n 1m 451.30n 0 451.40n 1m 451.50n 0 451.60n 1m 451.70n 0 451.80n 1m
+ 490.30n 0 490.40n 1m 490.50n 0 490.60n 1m 490.70n 0 490.80n 1m 490.90n 0 491.00n 1m
+ 491.10n 0 491.20n 1m 491.30n 0 491.40n 1m 491.50n 0 491.60n 1m 491.70n 0 491.80n 1m
+ 530.30n 0 530.40n 1m 530.50n 0 530.60n 1m 530.70n 0 530.80n 1m 530.90n 0 531.00n 1m
+ 531.10n 0 531.20n 1m 531.30n 0 531.40n 1m 531.50n 0 531.60n 1m 531.70n 0 531.80n 1m
+ 570.30n 0 570.40n 1m 570.50n 0 570.60n 1m 570.70n 0 570.80n 1m 570.90n 0 571.00n 1m
+ 571.10n 0 571.20n 1m 571.30n 0 571.40n 1m 571.50n 0 571.60n 1m 571.70n 0 571.80n 1m
+ 610.30n 0 610.40n 1m 610.50n 0 610.60n 1m 610.70n 0 610.80n 1m 610.90n 0 611.00n 1m
+ 611.10n 0 611.20n 1m 611.30n 0 611.40n 1m 611.50n 0 611.60n 1m 611.70n 0 611.80n 1m
+ 650.30n 0 650.40n 1m 650.50n 0 650.60n 1m 650.70n 0 650.80n 1m 650.90n 0 651.00n 1m
+ 651.10n 0 651.20n 1m 651.30n 0 651.40n 1m 651.50n 0 651.60n 1m 651.70n 0 651.80n 1m
+ )
RGRID    GRID  0  1k

.tran 0.05n 690n 0 1.0n

.control
set noaskquit
option klu
save v(xtile.xcell00.q) v(xtile.xcell00.qb) v(xtile.xcell10.q) v(xtile.xcell10.qb)
save v(vvdd) v(vdd) v(wl0) v(wl1) v(pre_b_d)
run
let d0 = v(xtile.xcell00.q) - v(xtile.xcell00.qb)
let d1 = v(xtile.xcell10.q) - v(xtile.xcell10.qb)
let n0 = -d0
let n1 = -d1
meas tran supply find v(vvdd) at=1n
meas tran supply_on find v(vdd) at=1n
let settle_level = 0.8*supply
let off_level = 0.1*supply_on
let start_level = 0.75*supply_on
let flipped = 0
let settled = 0
let worst = 10
let overlap_rise = -1
let overlap_fall = -1

* Overlaps, the wordline above 0.4 V while the precharge conducts (PRE_B_D
* below 75 % of VDD, as in the drivers bench)

* cell 0, state 1, pull-down bits 4 6
meas tran before0 find d0 at=30n
meas tran after0 find d0 at=58n
meas tran wloff0 when v(wl0)=$&off_level fall=1 td=40n
meas tran preon0 when v(pre_b_d)=$&off_level fall=1 td=40n
let end0 = wloff0 + (preon0 - wloff0)*(preon0 gt wloff0) + 1e-9
meas tran closest0 min d0 from=30n to=$&end0
meas tran wlrise0 when v(wl0)=0.4 rise=1 td=30n
meas tran prerise0 when v(pre_b_d)=$&start_level rise=1 td=30n
meas tran wlfall0 when v(wl0)=0.4 fall=1 td=40n
meas tran prefall0 when v(pre_b_d)=$&start_level fall=1 td=40n
let ok = before0 gt settle_level
let settled = settled + ok
let flipped = flipped + (ok and (after0 lt 0))
let worst = worst + (closest0 - worst)*(closest0 lt worst)
let rise = prerise0 - wlrise0
let fall = wlfall0 - prefall0
let overlap_rise = overlap_rise + (rise - overlap_rise)*(rise gt overlap_rise)
let overlap_fall = overlap_fall + (fall - overlap_fall)*(fall gt overlap_fall)
let check0 = before0 + after0 + closest0 + wlrise0 + prerise0 + wlfall0 + prefall0

* cell 1, state 1, pull-down bits 4 6
meas tran before1 find d1 at=70n
meas tran after1 find d1 at=98n
meas tran wloff1 when v(wl1)=$&off_level fall=1 td=80n
meas tran preon1 when v(pre_b_d)=$&off_level fall=1 td=80n
let end1 = wloff1 + (preon1 - wloff1)*(preon1 gt wloff1) + 1e-9
meas tran closest1 min d1 from=70n to=$&end1
meas tran wlrise1 when v(wl1)=0.4 rise=1 td=70n
meas tran prerise1 when v(pre_b_d)=$&start_level rise=1 td=70n
meas tran wlfall1 when v(wl1)=0.4 fall=1 td=80n
meas tran prefall1 when v(pre_b_d)=$&start_level fall=1 td=80n
let ok = before1 gt settle_level
let settled = settled + ok
let flipped = flipped + (ok and (after1 lt 0))
let worst = worst + (closest1 - worst)*(closest1 lt worst)
let rise = prerise1 - wlrise1
let fall = wlfall1 - prefall1
let overlap_rise = overlap_rise + (rise - overlap_rise)*(rise gt overlap_rise)
let overlap_fall = overlap_fall + (fall - overlap_fall)*(fall gt overlap_fall)
let check1 = before1 + after1 + closest1 + wlrise1 + prerise1 + wlfall1 + prefall1

* cell 0, state 1, pull-down bits 4 7
meas tran before2 find d0 at=110n
meas tran after2 find d0 at=138n
meas tran wloff2 when v(wl0)=$&off_level fall=1 td=120n
meas tran preon2 when v(pre_b_d)=$&off_level fall=1 td=120n
let end2 = wloff2 + (preon2 - wloff2)*(preon2 gt wloff2) + 1e-9
meas tran closest2 min d0 from=110n to=$&end2
meas tran wlrise2 when v(wl0)=0.4 rise=1 td=110n
meas tran prerise2 when v(pre_b_d)=$&start_level rise=1 td=110n
meas tran wlfall2 when v(wl0)=0.4 fall=1 td=120n
meas tran prefall2 when v(pre_b_d)=$&start_level fall=1 td=120n
let ok = before2 gt settle_level
let settled = settled + ok
let flipped = flipped + (ok and (after2 lt 0))
let worst = worst + (closest2 - worst)*(closest2 lt worst)
let rise = prerise2 - wlrise2
let fall = wlfall2 - prefall2
let overlap_rise = overlap_rise + (rise - overlap_rise)*(rise gt overlap_rise)
let overlap_fall = overlap_fall + (fall - overlap_fall)*(fall gt overlap_fall)
let check2 = before2 + after2 + closest2 + wlrise2 + prerise2 + wlfall2 + prefall2

* cell 1, state 1, pull-down bits 4 7
meas tran before3 find d1 at=150n
meas tran after3 find d1 at=178n
meas tran wloff3 when v(wl1)=$&off_level fall=1 td=160n
meas tran preon3 when v(pre_b_d)=$&off_level fall=1 td=160n
let end3 = wloff3 + (preon3 - wloff3)*(preon3 gt wloff3) + 1e-9
meas tran closest3 min d1 from=150n to=$&end3
meas tran wlrise3 when v(wl1)=0.4 rise=1 td=150n
meas tran prerise3 when v(pre_b_d)=$&start_level rise=1 td=150n
meas tran wlfall3 when v(wl1)=0.4 fall=1 td=160n
meas tran prefall3 when v(pre_b_d)=$&start_level fall=1 td=160n
let ok = before3 gt settle_level
let settled = settled + ok
let flipped = flipped + (ok and (after3 lt 0))
let worst = worst + (closest3 - worst)*(closest3 lt worst)
let rise = prerise3 - wlrise3
let fall = wlfall3 - prefall3
let overlap_rise = overlap_rise + (rise - overlap_rise)*(rise gt overlap_rise)
let overlap_fall = overlap_fall + (fall - overlap_fall)*(fall gt overlap_fall)
let check3 = before3 + after3 + closest3 + wlrise3 + prerise3 + wlfall3 + prefall3

* cell 0, state 1, pull-down bits 5 6
meas tran before4 find d0 at=190n
meas tran after4 find d0 at=218n
meas tran wloff4 when v(wl0)=$&off_level fall=1 td=200n
meas tran preon4 when v(pre_b_d)=$&off_level fall=1 td=200n
let end4 = wloff4 + (preon4 - wloff4)*(preon4 gt wloff4) + 1e-9
meas tran closest4 min d0 from=190n to=$&end4
meas tran wlrise4 when v(wl0)=0.4 rise=1 td=190n
meas tran prerise4 when v(pre_b_d)=$&start_level rise=1 td=190n
meas tran wlfall4 when v(wl0)=0.4 fall=1 td=200n
meas tran prefall4 when v(pre_b_d)=$&start_level fall=1 td=200n
let ok = before4 gt settle_level
let settled = settled + ok
let flipped = flipped + (ok and (after4 lt 0))
let worst = worst + (closest4 - worst)*(closest4 lt worst)
let rise = prerise4 - wlrise4
let fall = wlfall4 - prefall4
let overlap_rise = overlap_rise + (rise - overlap_rise)*(rise gt overlap_rise)
let overlap_fall = overlap_fall + (fall - overlap_fall)*(fall gt overlap_fall)
let check4 = before4 + after4 + closest4 + wlrise4 + prerise4 + wlfall4 + prefall4

* cell 1, state 1, pull-down bits 5 6
meas tran before5 find d1 at=230n
meas tran after5 find d1 at=258n
meas tran wloff5 when v(wl1)=$&off_level fall=1 td=240n
meas tran preon5 when v(pre_b_d)=$&off_level fall=1 td=240n
let end5 = wloff5 + (preon5 - wloff5)*(preon5 gt wloff5) + 1e-9
meas tran closest5 min d1 from=230n to=$&end5
meas tran wlrise5 when v(wl1)=0.4 rise=1 td=230n
meas tran prerise5 when v(pre_b_d)=$&start_level rise=1 td=230n
meas tran wlfall5 when v(wl1)=0.4 fall=1 td=240n
meas tran prefall5 when v(pre_b_d)=$&start_level fall=1 td=240n
let ok = before5 gt settle_level
let settled = settled + ok
let flipped = flipped + (ok and (after5 lt 0))
let worst = worst + (closest5 - worst)*(closest5 lt worst)
let rise = prerise5 - wlrise5
let fall = wlfall5 - prefall5
let overlap_rise = overlap_rise + (rise - overlap_rise)*(rise gt overlap_rise)
let overlap_fall = overlap_fall + (fall - overlap_fall)*(fall gt overlap_fall)
let check5 = before5 + after5 + closest5 + wlrise5 + prerise5 + wlfall5 + prefall5

* cell 0, state 1, pull-down bits 5 7
meas tran before6 find d0 at=270n
meas tran after6 find d0 at=298n
meas tran wloff6 when v(wl0)=$&off_level fall=1 td=280n
meas tran preon6 when v(pre_b_d)=$&off_level fall=1 td=280n
let end6 = wloff6 + (preon6 - wloff6)*(preon6 gt wloff6) + 1e-9
meas tran closest6 min d0 from=270n to=$&end6
meas tran wlrise6 when v(wl0)=0.4 rise=1 td=270n
meas tran prerise6 when v(pre_b_d)=$&start_level rise=1 td=270n
meas tran wlfall6 when v(wl0)=0.4 fall=1 td=280n
meas tran prefall6 when v(pre_b_d)=$&start_level fall=1 td=280n
let ok = before6 gt settle_level
let settled = settled + ok
let flipped = flipped + (ok and (after6 lt 0))
let worst = worst + (closest6 - worst)*(closest6 lt worst)
let rise = prerise6 - wlrise6
let fall = wlfall6 - prefall6
let overlap_rise = overlap_rise + (rise - overlap_rise)*(rise gt overlap_rise)
let overlap_fall = overlap_fall + (fall - overlap_fall)*(fall gt overlap_fall)
let check6 = before6 + after6 + closest6 + wlrise6 + prerise6 + wlfall6 + prefall6

* cell 1, state 1, pull-down bits 5 7
meas tran before7 find d1 at=310n
meas tran after7 find d1 at=338n
meas tran wloff7 when v(wl1)=$&off_level fall=1 td=320n
meas tran preon7 when v(pre_b_d)=$&off_level fall=1 td=320n
let end7 = wloff7 + (preon7 - wloff7)*(preon7 gt wloff7) + 1e-9
meas tran closest7 min d1 from=310n to=$&end7
meas tran wlrise7 when v(wl1)=0.4 rise=1 td=310n
meas tran prerise7 when v(pre_b_d)=$&start_level rise=1 td=310n
meas tran wlfall7 when v(wl1)=0.4 fall=1 td=320n
meas tran prefall7 when v(pre_b_d)=$&start_level fall=1 td=320n
let ok = before7 gt settle_level
let settled = settled + ok
let flipped = flipped + (ok and (after7 lt 0))
let worst = worst + (closest7 - worst)*(closest7 lt worst)
let rise = prerise7 - wlrise7
let fall = wlfall7 - prefall7
let overlap_rise = overlap_rise + (rise - overlap_rise)*(rise gt overlap_rise)
let overlap_fall = overlap_fall + (fall - overlap_fall)*(fall gt overlap_fall)
let check7 = before7 + after7 + closest7 + wlrise7 + prerise7 + wlfall7 + prefall7

* cell 0, state 0, pull-down bits 4 6
meas tran before8 find n0 at=370n
meas tran after8 find n0 at=398n
meas tran wloff8 when v(wl0)=$&off_level fall=1 td=380n
meas tran preon8 when v(pre_b_d)=$&off_level fall=1 td=380n
let end8 = wloff8 + (preon8 - wloff8)*(preon8 gt wloff8) + 1e-9
meas tran closest8 min n0 from=370n to=$&end8
meas tran wlrise8 when v(wl0)=0.4 rise=1 td=370n
meas tran prerise8 when v(pre_b_d)=$&start_level rise=1 td=370n
meas tran wlfall8 when v(wl0)=0.4 fall=1 td=380n
meas tran prefall8 when v(pre_b_d)=$&start_level fall=1 td=380n
let ok = before8 gt settle_level
let settled = settled + ok
let flipped = flipped + (ok and (after8 lt 0))
let worst = worst + (closest8 - worst)*(closest8 lt worst)
let rise = prerise8 - wlrise8
let fall = wlfall8 - prefall8
let overlap_rise = overlap_rise + (rise - overlap_rise)*(rise gt overlap_rise)
let overlap_fall = overlap_fall + (fall - overlap_fall)*(fall gt overlap_fall)
let check8 = before8 + after8 + closest8 + wlrise8 + prerise8 + wlfall8 + prefall8

* cell 1, state 0, pull-down bits 4 6
meas tran before9 find n1 at=410n
meas tran after9 find n1 at=438n
meas tran wloff9 when v(wl1)=$&off_level fall=1 td=420n
meas tran preon9 when v(pre_b_d)=$&off_level fall=1 td=420n
let end9 = wloff9 + (preon9 - wloff9)*(preon9 gt wloff9) + 1e-9
meas tran closest9 min n1 from=410n to=$&end9
meas tran wlrise9 when v(wl1)=0.4 rise=1 td=410n
meas tran prerise9 when v(pre_b_d)=$&start_level rise=1 td=410n
meas tran wlfall9 when v(wl1)=0.4 fall=1 td=420n
meas tran prefall9 when v(pre_b_d)=$&start_level fall=1 td=420n
let ok = before9 gt settle_level
let settled = settled + ok
let flipped = flipped + (ok and (after9 lt 0))
let worst = worst + (closest9 - worst)*(closest9 lt worst)
let rise = prerise9 - wlrise9
let fall = wlfall9 - prefall9
let overlap_rise = overlap_rise + (rise - overlap_rise)*(rise gt overlap_rise)
let overlap_fall = overlap_fall + (fall - overlap_fall)*(fall gt overlap_fall)
let check9 = before9 + after9 + closest9 + wlrise9 + prerise9 + wlfall9 + prefall9

* cell 0, state 0, pull-down bits 4 7
meas tran before10 find n0 at=450n
meas tran after10 find n0 at=478n
meas tran wloff10 when v(wl0)=$&off_level fall=1 td=460n
meas tran preon10 when v(pre_b_d)=$&off_level fall=1 td=460n
let end10 = wloff10 + (preon10 - wloff10)*(preon10 gt wloff10) + 1e-9
meas tran closest10 min n0 from=450n to=$&end10
meas tran wlrise10 when v(wl0)=0.4 rise=1 td=450n
meas tran prerise10 when v(pre_b_d)=$&start_level rise=1 td=450n
meas tran wlfall10 when v(wl0)=0.4 fall=1 td=460n
meas tran prefall10 when v(pre_b_d)=$&start_level fall=1 td=460n
let ok = before10 gt settle_level
let settled = settled + ok
let flipped = flipped + (ok and (after10 lt 0))
let worst = worst + (closest10 - worst)*(closest10 lt worst)
let rise = prerise10 - wlrise10
let fall = wlfall10 - prefall10
let overlap_rise = overlap_rise + (rise - overlap_rise)*(rise gt overlap_rise)
let overlap_fall = overlap_fall + (fall - overlap_fall)*(fall gt overlap_fall)
let check10 = before10 + after10 + closest10 + wlrise10 + prerise10 + wlfall10 + prefall10

* cell 1, state 0, pull-down bits 4 7
meas tran before11 find n1 at=490n
meas tran after11 find n1 at=518n
meas tran wloff11 when v(wl1)=$&off_level fall=1 td=500n
meas tran preon11 when v(pre_b_d)=$&off_level fall=1 td=500n
let end11 = wloff11 + (preon11 - wloff11)*(preon11 gt wloff11) + 1e-9
meas tran closest11 min n1 from=490n to=$&end11
meas tran wlrise11 when v(wl1)=0.4 rise=1 td=490n
meas tran prerise11 when v(pre_b_d)=$&start_level rise=1 td=490n
meas tran wlfall11 when v(wl1)=0.4 fall=1 td=500n
meas tran prefall11 when v(pre_b_d)=$&start_level fall=1 td=500n
let ok = before11 gt settle_level
let settled = settled + ok
let flipped = flipped + (ok and (after11 lt 0))
let worst = worst + (closest11 - worst)*(closest11 lt worst)
let rise = prerise11 - wlrise11
let fall = wlfall11 - prefall11
let overlap_rise = overlap_rise + (rise - overlap_rise)*(rise gt overlap_rise)
let overlap_fall = overlap_fall + (fall - overlap_fall)*(fall gt overlap_fall)
let check11 = before11 + after11 + closest11 + wlrise11 + prerise11 + wlfall11 + prefall11

* cell 0, state 0, pull-down bits 5 6
meas tran before12 find n0 at=530n
meas tran after12 find n0 at=558n
meas tran wloff12 when v(wl0)=$&off_level fall=1 td=540n
meas tran preon12 when v(pre_b_d)=$&off_level fall=1 td=540n
let end12 = wloff12 + (preon12 - wloff12)*(preon12 gt wloff12) + 1e-9
meas tran closest12 min n0 from=530n to=$&end12
meas tran wlrise12 when v(wl0)=0.4 rise=1 td=530n
meas tran prerise12 when v(pre_b_d)=$&start_level rise=1 td=530n
meas tran wlfall12 when v(wl0)=0.4 fall=1 td=540n
meas tran prefall12 when v(pre_b_d)=$&start_level fall=1 td=540n
let ok = before12 gt settle_level
let settled = settled + ok
let flipped = flipped + (ok and (after12 lt 0))
let worst = worst + (closest12 - worst)*(closest12 lt worst)
let rise = prerise12 - wlrise12
let fall = wlfall12 - prefall12
let overlap_rise = overlap_rise + (rise - overlap_rise)*(rise gt overlap_rise)
let overlap_fall = overlap_fall + (fall - overlap_fall)*(fall gt overlap_fall)
let check12 = before12 + after12 + closest12 + wlrise12 + prerise12 + wlfall12 + prefall12

* cell 1, state 0, pull-down bits 5 6
meas tran before13 find n1 at=570n
meas tran after13 find n1 at=598n
meas tran wloff13 when v(wl1)=$&off_level fall=1 td=580n
meas tran preon13 when v(pre_b_d)=$&off_level fall=1 td=580n
let end13 = wloff13 + (preon13 - wloff13)*(preon13 gt wloff13) + 1e-9
meas tran closest13 min n1 from=570n to=$&end13
meas tran wlrise13 when v(wl1)=0.4 rise=1 td=570n
meas tran prerise13 when v(pre_b_d)=$&start_level rise=1 td=570n
meas tran wlfall13 when v(wl1)=0.4 fall=1 td=580n
meas tran prefall13 when v(pre_b_d)=$&start_level fall=1 td=580n
let ok = before13 gt settle_level
let settled = settled + ok
let flipped = flipped + (ok and (after13 lt 0))
let worst = worst + (closest13 - worst)*(closest13 lt worst)
let rise = prerise13 - wlrise13
let fall = wlfall13 - prefall13
let overlap_rise = overlap_rise + (rise - overlap_rise)*(rise gt overlap_rise)
let overlap_fall = overlap_fall + (fall - overlap_fall)*(fall gt overlap_fall)
let check13 = before13 + after13 + closest13 + wlrise13 + prerise13 + wlfall13 + prefall13

* cell 0, state 0, pull-down bits 5 7
meas tran before14 find n0 at=610n
meas tran after14 find n0 at=638n
meas tran wloff14 when v(wl0)=$&off_level fall=1 td=620n
meas tran preon14 when v(pre_b_d)=$&off_level fall=1 td=620n
let end14 = wloff14 + (preon14 - wloff14)*(preon14 gt wloff14) + 1e-9
meas tran closest14 min n0 from=610n to=$&end14
meas tran wlrise14 when v(wl0)=0.4 rise=1 td=610n
meas tran prerise14 when v(pre_b_d)=$&start_level rise=1 td=610n
meas tran wlfall14 when v(wl0)=0.4 fall=1 td=620n
meas tran prefall14 when v(pre_b_d)=$&start_level fall=1 td=620n
let ok = before14 gt settle_level
let settled = settled + ok
let flipped = flipped + (ok and (after14 lt 0))
let worst = worst + (closest14 - worst)*(closest14 lt worst)
let rise = prerise14 - wlrise14
let fall = wlfall14 - prefall14
let overlap_rise = overlap_rise + (rise - overlap_rise)*(rise gt overlap_rise)
let overlap_fall = overlap_fall + (fall - overlap_fall)*(fall gt overlap_fall)
let check14 = before14 + after14 + closest14 + wlrise14 + prerise14 + wlfall14 + prefall14

* cell 1, state 0, pull-down bits 5 7
meas tran before15 find n1 at=650n
meas tran after15 find n1 at=678n
meas tran wloff15 when v(wl1)=$&off_level fall=1 td=660n
meas tran preon15 when v(pre_b_d)=$&off_level fall=1 td=660n
let end15 = wloff15 + (preon15 - wloff15)*(preon15 gt wloff15) + 1e-9
meas tran closest15 min n1 from=650n to=$&end15
meas tran wlrise15 when v(wl1)=0.4 rise=1 td=650n
meas tran prerise15 when v(pre_b_d)=$&start_level rise=1 td=650n
meas tran wlfall15 when v(wl1)=0.4 fall=1 td=660n
meas tran prefall15 when v(pre_b_d)=$&start_level fall=1 td=660n
let ok = before15 gt settle_level
let settled = settled + ok
let flipped = flipped + (ok and (after15 lt 0))
let worst = worst + (closest15 - worst)*(closest15 lt worst)
let rise = prerise15 - wlrise15
let fall = wlfall15 - prefall15
let overlap_rise = overlap_rise + (rise - overlap_rise)*(rise gt overlap_rise)
let overlap_fall = overlap_fall + (fall - overlap_fall)*(fall gt overlap_fall)
let check15 = before15 + after15 + closest15 + wlrise15 + prerise15 + wlfall15 + prefall15

* A read whose edge or measure is missing leaves its sum undefined, and every
* figure then prints without a value.
let complete = 0*(check0 + check1 + check2 + check3 + check4 + check5 + check6 + check7 + check8 + check9 + check10 + check11 + check12 + check13 + check14 + check15)
let flipped_cells = flipped + complete
let read_margin_mv = 1000*worst + complete
let settled_reads = settled + complete
let overlap_rise_ps = 1e12*overlap_rise + complete
let overlap_fall_ps = 1e12*overlap_fall + complete
echo "flipped_cells = $&flipped_cells"
echo "read_margin_mv = $&read_margin_mv"
echo "settled_reads = $&settled_reads"
echo "overlap_rise_ps = $&overlap_rise_ps"
echo "overlap_fall_ps = $&overlap_fall_ps"
.endc

.end
