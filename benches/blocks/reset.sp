End of reset node difference of one cell from both previous states

* ==============================================================================
* reset.sp -- end-of-reset node difference of the PUF cell
* ==============================================================================

* Cell 0 of a column is written to 1 and to 0, holds that state for 2 us,
* and is then reset and released on the same challenge. In the first half of
* reset the row rail is at VVDD with every pull-up challenge device off. At
* mid-reset the rail falls and the challenge is applied. The wordline falls
* at the end of reset while DIS still clamps the bitlines, and half a cycle
* later DIS falls, the rail rises and the precharge starts, before an
* ordinary read.
* The node difference is taken where the mean node voltage crosses 0.3 V
* after the rail rises. With mismatch it holds the cell's own offset, so the
* part that depends on the previous state is the difference between the two
* runs of a challenge. The maximum step is 5 ns to keep the 2 us holds short,
* which resolves the crossing but not the tens of microvolts left at mid-reset,
* so no mid-reset figure is printed.

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

VVVDD    VVDD       0  {vdd}
VBENCH   VDD_BENCH  0  {vdd}

* ------------------------------------------------------------------------------
* Column
* ------------------------------------------------------------------------------

XTILE    BL BLB BL1 BLB1 WL0 0 VPU0 VVDD CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1 VVDD 0  mobilekey_tile
XLOAD    BL BLB CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1 VVDD 0               mobilekey_column_load
XPRE     BL  BLB  PRE_B DIS RAIL VVDD 0                                        mobilekey_precharge
XPRE1    BL1 BLB1 PRE_B DIS RAIL VVDD 0                                        mobilekey_precharge

* precharge stages of the other 14 columns, so DIS, PRE_B and RAIL carry the
* macro's load
XPREL2   BLL2   BLBL2  PRE_B DIS RAIL VVDD 0  mobilekey_precharge
XPREL3   BLL3   BLBL3  PRE_B DIS RAIL VVDD 0  mobilekey_precharge
XPREL4   BLL4   BLBL4  PRE_B DIS RAIL VVDD 0  mobilekey_precharge
XPREL5   BLL5   BLBL5  PRE_B DIS RAIL VVDD 0  mobilekey_precharge
XPREL6   BLL6   BLBL6  PRE_B DIS RAIL VVDD 0  mobilekey_precharge
XPREL7   BLL7   BLBL7  PRE_B DIS RAIL VVDD 0  mobilekey_precharge
XPREL8   BLL8   BLBL8  PRE_B DIS RAIL VVDD 0  mobilekey_precharge
XPREL9   BLL9   BLBL9  PRE_B DIS RAIL VVDD 0  mobilekey_precharge
XPREL10  BLL10  BLBL10 PRE_B DIS RAIL VVDD 0  mobilekey_precharge
XPREL11  BLL11  BLBL11 PRE_B DIS RAIL VVDD 0  mobilekey_precharge
XPREL12  BLL12  BLBL12 PRE_B DIS RAIL VVDD 0  mobilekey_precharge
XPREL13  BLL13  BLBL13 PRE_B DIS RAIL VVDD 0  mobilekey_precharge
XPREL14  BLL14  BLBL14 PRE_B DIS RAIL VVDD 0  mobilekey_precharge
XPREL15  BLL15  BLBL15 PRE_B DIS RAIL VVDD 0  mobilekey_precharge
XSENSE   BL  BLB  0 0 SENSE_Q VVDD VDD_BENCH 0                               mobilekey_sense_amp
CSENSEQ  SENSE_Q  0  5f

* row drivers
XWL0     SEL WL0 VDD_BENCH 0                 mobilekey_wordline_driver
XRAIL0   SEL RAIL VPU0 VDD_BENCH VVDD 0      mobilekey_rail_driver

* wire estimates
CWIREBL   BL    0  5f
CWIREBLB  BLB   0  5f
CWIREBL1  BL1   0  5f
CWIREBLB1 BLB1  0  5f
CWIREVPU  VPU0  0  20f

* bench write path
* A write device pulls one bitline low while the wordline is high and the
* precharge is off.
XWRITE0  BL  WRITE0 0 0  sky130_fd_pr__nfet_01v8  w=1 l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
XWRITE1  BLB WRITE1 0 0  sky130_fd_pr__nfet_01v8  w=1 l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Controls
* ------------------------------------------------------------------------------

* PWL sources behind kit buffers on the bench supply; PRE_B, DIS and RAIL
* pass the macro's control and precharge drivers
VSEL      SEL_S 0 pwl(0.00n 0 2.50n 0 2.60n {1*vdd} 8.00n {1*vdd} 8.10n 0 2010.00n 0 2010.10n {1*vdd} 2030.00n {1*vdd} 2030.10n 0 2050.00n 0 2050.10n {1*vdd} 2070.00n {1*vdd} 2070.10n 0 2102.50n 0 2102.60n {1*vdd} 2108.00n {1*vdd} 2108.10n 0 4110.00n 0 4110.10n {1*vdd} 4130.00n {1*vdd} 4130.10n 0 4150.00n 0 4150.10n {1*vdd} 4170.00n {1*vdd} 4170.10n 0 4202.50n 0 4202.60n {1*vdd} 4208.00n {1*vdd} 4208.10n 0 6210.00n 0 6210.10n {1*vdd} 6230.00n {1*vdd} 6230.10n 0 6250.00n 0 6250.10n {1*vdd} 6270.00n {1*vdd} 6270.10n 0 6302.50n 0 6302.60n {1*vdd} 6308.00n {1*vdd} 6308.10n 0 8310.00n 0 8310.10n {1*vdd} 8330.00n {1*vdd} 8330.10n 0 8350.00n 0 8350.10n {1*vdd} 8370.00n {1*vdd} 8370.10n 0)
XBSEL      SEL_S 0 0 VDD_BENCH VDD_BENCH SEL sky130_fd_sc_hd__buf_2

VPRE_B    PRE_B_S 0 pwl(0.00n 0 2.00n 0 2.10n {1*vdd} 10.00n {1*vdd} 10.10n 0 2010.00n 0 2010.10n {1*vdd} 2040.00n {1*vdd} 2040.10n 0 2050.00n 0 2050.10n {1*vdd} 2070.00n {1*vdd} 2070.10n 0 2102.00n 0 2102.10n {1*vdd} 2110.00n {1*vdd} 2110.10n 0 4110.00n 0 4110.10n {1*vdd} 4140.00n {1*vdd} 4140.10n 0 4150.00n 0 4150.10n {1*vdd} 4170.00n {1*vdd} 4170.10n 0 4202.00n 0 4202.10n {1*vdd} 4210.00n {1*vdd} 4210.10n 0 6210.00n 0 6210.10n {1*vdd} 6240.00n {1*vdd} 6240.10n 0 6250.00n 0 6250.10n {1*vdd} 6270.00n {1*vdd} 6270.10n 0 6302.00n 0 6302.10n {1*vdd} 6310.00n {1*vdd} 6310.10n 0 8310.00n 0 8310.10n {1*vdd} 8340.00n {1*vdd} 8340.10n 0 8350.00n 0 8350.10n {1*vdd} 8370.00n {1*vdd} 8370.10n 0)
XBPRE_B    PRE_B_S 0 0 VDD_BENCH VDD_BENCH PRE_B_IN sky130_fd_sc_hd__buf_1
XCTLPRE_B  PRE_B_IN DIS PRE_B VDD_BENCH 0  mobilekey_precharge_driver

VDIS      DIS_S 0 pwl(0.00n 0 2010.00n 0 2010.10n {1*vdd} 2040.00n {1*vdd} 2040.10n 0 4110.00n 0 4110.10n {1*vdd} 4140.00n {1*vdd} 4140.10n 0 6210.00n 0 6210.10n {1*vdd} 6240.00n {1*vdd} 6240.10n 0 8310.00n 0 8310.10n {1*vdd} 8340.00n {1*vdd} 8340.10n 0)
XBDIS      DIS_S 0 0 VDD_BENCH VDD_BENCH DIS_IN sky130_fd_sc_hd__buf_1
XCTLDIS    DIS_IN DIS VDD_BENCH 0  mobilekey_control_driver

VRAIL     RAIL_S 0 pwl(0.00n 0 2020.00n 0 2020.10n {1*vdd} 2040.00n {1*vdd} 2040.10n 0 4120.00n 0 4120.10n {1*vdd} 4140.00n {1*vdd} 4140.10n 0 6220.00n 0 6220.10n {1*vdd} 6240.00n {1*vdd} 6240.10n 0 8320.00n 0 8320.10n {1*vdd} 8340.00n {1*vdd} 8340.10n 0)
XBRAIL     RAIL_S 0 0 VDD_BENCH VDD_BENCH RAIL_IN sky130_fd_sc_hd__buf_1
XCTLRAIL   RAIL_IN RAIL VDD_BENCH 0  mobilekey_control_driver

VWRITE0   WRITE0_S 0 pwl(0.00n 0 2102.50n 0 2102.60n {1*vdd} 2109.00n {1*vdd} 2109.10n 0 6302.50n 0 6302.60n {1*vdd} 6309.00n {1*vdd} 6309.10n 0)
XBWRITE0   WRITE0_S 0 0 VDD_BENCH VDD_BENCH WRITE0 sky130_fd_sc_hd__buf_2

VWRITE1   WRITE1_S 0 pwl(0.00n 0 2.50n 0 2.60n {1*vdd} 9.00n {1*vdd} 9.10n 0 4202.50n 0 4202.60n {1*vdd} 4209.00n {1*vdd} 4209.10n 0)
XBWRITE1   WRITE1_S 0 0 VDD_BENCH VDD_BENCH WRITE1 sky130_fd_sc_hd__buf_2

VCPA0     CPA0_S 0 pwl(0.00n 0 2010.00n 0 2010.10n {1*vdd} 2020.00n {1*vdd} 2020.10n 0 4110.00n 0 4110.10n {1*vdd} 4120.00n {1*vdd} 4120.10n 0 6210.00n 0 6210.10n {1*vdd} 6220.00n {1*vdd} 6220.10n 0 8310.00n 0 8310.10n {1*vdd} 8320.00n {1*vdd} 8320.10n 0)
XBCPA0     CPA0_S 0 0 VDD_BENCH VDD_BENCH CPA0 sky130_fd_sc_hd__buf_2

VCPA1     CPA1_S 0 pwl(0.00n {1*vdd} 4200.00n {1*vdd} 4200.10n 0 6210.00n 0 6210.10n {1*vdd} 6220.00n {1*vdd} 6220.10n 0 8310.00n 0 8310.10n {1*vdd} 8320.00n {1*vdd} 8320.10n 0)
XBCPA1     CPA1_S 0 0 VDD_BENCH VDD_BENCH CPA1 sky130_fd_sc_hd__buf_2

VCPB0     CPB0_S 0 pwl(0.00n 0 2010.00n 0 2010.10n {1*vdd} 2020.00n {1*vdd} 2020.10n 0 4110.00n 0 4110.10n {1*vdd} 4120.00n {1*vdd} 4120.10n 0 6210.00n 0 6210.10n {1*vdd} 6220.00n {1*vdd} 6220.10n 0 8310.00n 0 8310.10n {1*vdd} 8320.00n {1*vdd} 8320.10n 0)
XBCPB0     CPB0_S 0 0 VDD_BENCH VDD_BENCH CPB0 sky130_fd_sc_hd__buf_2

VCPB1     CPB1_S 0 pwl(0.00n {1*vdd} 4200.00n {1*vdd} 4200.10n 0 6210.00n 0 6210.10n {1*vdd} 6220.00n {1*vdd} 6220.10n 0 8310.00n 0 8310.10n {1*vdd} 8320.00n {1*vdd} 8320.10n 0)
XBCPB1     CPB1_S 0 0 VDD_BENCH VDD_BENCH CPB1 sky130_fd_sc_hd__buf_2

VCNA0     CNA0_S 0 pwl(0.00n {1*vdd})
XBCNA0     CNA0_S 0 0 VDD_BENCH VDD_BENCH CNA0 sky130_fd_sc_hd__buf_2

VCNA1     CNA1_S 0 pwl(0.00n 0 2010.00n 0 2010.10n {1*vdd} 2020.00n {1*vdd} 2020.10n 0 4110.00n 0 4110.10n {1*vdd} 4120.00n {1*vdd} 4120.10n 0 4200.00n 0 4200.10n {1*vdd})
XBCNA1     CNA1_S 0 0 VDD_BENCH VDD_BENCH CNA1 sky130_fd_sc_hd__buf_2

VCNB0     CNB0_S 0 pwl(0.00n {1*vdd})
XBCNB0     CNB0_S 0 0 VDD_BENCH VDD_BENCH CNB0 sky130_fd_sc_hd__buf_2

VCNB1     CNB1_S 0 pwl(0.00n 0 2010.00n 0 2010.10n {1*vdd} 2020.00n {1*vdd} 2020.10n 0 4110.00n 0 4110.10n {1*vdd} 4120.00n {1*vdd} 4120.10n 0 4200.00n 0 4200.10n {1*vdd})
XBCNB1     CNB1_S 0 0 VDD_BENCH VDD_BENCH CNB1 sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.tran 0.05n 8400n 0 5n

.control
set noaskquit
save v(xtile.xcell00.q) v(xtile.xcell00.qb)
run
let diff = v(xtile.xcell00.q) - v(xtile.xcell00.qb)
let mean = (v(xtile.xcell00.q) + v(xtile.xcell00.qb))/2
let worst_history = 0
let worst_offset = 0

* challenge 01010101, previous state 1
meas tran cross0 find diff when mean=0.3 rise=1 td=2035.00n
let worst_offset = max(worst_offset, abs(cross0))

* challenge 01010101, previous state 0
meas tran cross1 find diff when mean=0.3 rise=1 td=4135.00n
let worst_offset = max(worst_offset, abs(cross1))
let worst_history = max(worst_history, abs(cross1 - cross0))

* challenge 11111111, previous state 1
meas tran cross2 find diff when mean=0.3 rise=1 td=6235.00n
let worst_offset = max(worst_offset, abs(cross2))

* challenge 11111111, previous state 0
meas tran cross3 find diff when mean=0.3 rise=1 td=8335.00n
let worst_offset = max(worst_offset, abs(cross3))
let worst_history = max(worst_history, abs(cross3 - cross2))
let reset_diff = 1000*worst_history
let offset = 1000*worst_offset
echo "reset_diff_mv = $&reset_diff"
echo "release_offset_mv = $&offset"
.endc

.end
