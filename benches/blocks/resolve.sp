Release of one column with unequal stored states on the other rows

* ==============================================================================
* resolve.sp -- node difference before the rail rises, unequal column
* ==============================================================================

* Cell 0 of a column is reset and released on 01010101 and 11111111. The
* other seven rows of the column all hold the same state, so their access
* devices leak toward one bitline. The wordline falls at the end of reset
* while DIS still clamps the bitlines, half a cycle later DIS falls, the
* rail rises and the precharge starts, and an ordinary read follows.
* The node and bitline differences are taken just before the rail rises,
* first with the high nodes on BL and then on BLB. The part that follows
* the stored data is half the change between the two runs.

.param side = 1

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

VVVDD    VVDD       0  {vdd}
VBENCH   VDD_BENCH  0  {vdd}
VHIGH    HIGH_BL    0  {side*vdd}
VHIGHB   HIGH_BLB   0  {(1-side)*vdd}

* ------------------------------------------------------------------------------
* Column
* ------------------------------------------------------------------------------

XTILE    BL BLB BL1 BLB1 WL0 0 VPU0 VVDD CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1 VVDD 0  mobilekey_tile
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
XSENSE   BL  BLB  SAE 0 SENSE_Q VVDD VDD_BENCH 0                             mobilekey_sense_amp
CSENSEQ  SENSE_Q  0  5f

* rows 2 to 7 all holding one state: six access devices on each bitline
XROWSBL  BL   0 HIGH_BL  0  sky130_fd_pr__nfet_01v8  w=2.52 l=0.15  ad=0.7308 as=0.7308 pd=8.520 ps=8.520
XROWSBLB BLB  0 HIGH_BLB 0  sky130_fd_pr__nfet_01v8  w=2.52 l=0.15  ad=0.7308 as=0.7308 pd=8.520 ps=8.520

* row 1 of the tile holds the same state
.ic v(xtile.xcell10.q)={side*vdd} v(xtile.xcell10.qb)={(1-side)*vdd}

* row drivers
XWL0     SEL WL0 VDD_BENCH 0                 mobilekey_wordline_driver
XRAIL0   SEL RAIL VPU0 VDD_BENCH VVDD 0      mobilekey_rail_driver

* wire estimates
CWIREBL   BL    0  5f
CWIREBLB  BLB   0  5f
CWIREBL1  BL1   0  5f
CWIREBLB1 BLB1  0  5f
CWIREVPU  VPU0  0  20f

* ------------------------------------------------------------------------------
* Controls
* ------------------------------------------------------------------------------

* PWL sources behind kit buffers on the bench supply; PRE_B, DIS, RAIL and
* SAE pass the macro's control and precharge drivers
VSEL      SEL_S 0 pwl(0.00n 0 10.00n 0 10.10n {1*vdd} 30.00n {1*vdd} 30.10n 0 50.00n 0 50.10n {1*vdd} 70.00n {1*vdd} 70.10n 0 110.00n 0 110.10n {1*vdd} 130.00n {1*vdd} 130.10n 0 150.00n 0 150.10n {1*vdd} 170.00n {1*vdd} 170.10n 0)
XBSEL      SEL_S 0 0 VDD_BENCH VDD_BENCH SEL sky130_fd_sc_hd__buf_2

VPRE_B    PRE_B_S 0 pwl(0.00n 0 10.00n 0 10.10n {1*vdd} 40.00n {1*vdd} 40.10n 0 50.00n 0 50.10n {1*vdd} 70.00n {1*vdd} 70.10n 0 110.00n 0 110.10n {1*vdd} 140.00n {1*vdd} 140.10n 0 150.00n 0 150.10n {1*vdd} 170.00n {1*vdd} 170.10n 0)
XBPRE_B    PRE_B_S 0 0 VDD_BENCH VDD_BENCH PRE_B_IN sky130_fd_sc_hd__buf_1
XCTLPRE_B  PRE_B_IN DIS PRE_B VDD_BENCH 0  mobilekey_precharge_driver

VDIS      DIS_S 0 pwl(0.00n 0 10.00n 0 10.10n {1*vdd} 40.00n {1*vdd} 40.10n 0 110.00n 0 110.10n {1*vdd} 140.00n {1*vdd} 140.10n 0)
XBDIS      DIS_S 0 0 VDD_BENCH VDD_BENCH DIS_IN sky130_fd_sc_hd__buf_1
XCTLDIS    DIS_IN DIS VDD_BENCH 0  mobilekey_control_driver

VRAIL     RAIL_S 0 pwl(0.00n 0 20.00n 0 20.10n {1*vdd} 40.00n {1*vdd} 40.10n 0 120.00n 0 120.10n {1*vdd} 140.00n {1*vdd} 140.10n 0)
XBRAIL     RAIL_S 0 0 VDD_BENCH VDD_BENCH RAIL_IN sky130_fd_sc_hd__buf_1
XCTLRAIL   RAIL_IN RAIL VDD_BENCH 0  mobilekey_control_driver

VSAE      SAE_S 0 pwl(0.00n 0 60.00n 0 60.10n {1*vdd} 70.00n {1*vdd} 70.10n 0 160.00n 0 160.10n {1*vdd} 170.00n {1*vdd} 170.10n 0)
XBSAE      SAE_S 0 0 VDD_BENCH VDD_BENCH SAE_IN sky130_fd_sc_hd__buf_1
XCTLSAE    SAE_IN SAE VDD_BENCH 0  mobilekey_control_driver

VCPA0     CPA0_S 0 pwl(0.00n 0 10.00n 0 10.10n {1*vdd} 20.00n {1*vdd} 20.10n 0 110.00n 0 110.10n {1*vdd} 120.00n {1*vdd} 120.10n 0)
XBCPA0     CPA0_S 0 0 VDD_BENCH VDD_BENCH CPA0 sky130_fd_sc_hd__buf_2

VCPA1     CPA1_S 0 pwl(0.00n {1*vdd} 120.00n {1*vdd} 120.10n 0)
XBCPA1     CPA1_S 0 0 VDD_BENCH VDD_BENCH CPA1 sky130_fd_sc_hd__buf_2

VCPB0     CPB0_S 0 pwl(0.00n 0 10.00n 0 10.10n {1*vdd} 20.00n {1*vdd} 20.10n 0 110.00n 0 110.10n {1*vdd} 120.00n {1*vdd} 120.10n 0)
XBCPB0     CPB0_S 0 0 VDD_BENCH VDD_BENCH CPB0 sky130_fd_sc_hd__buf_2

VCPB1     CPB1_S 0 pwl(0.00n {1*vdd} 120.00n {1*vdd} 120.10n 0)
XBCPB1     CPB1_S 0 0 VDD_BENCH VDD_BENCH CPB1 sky130_fd_sc_hd__buf_2

VCNA0     CNA0_S 0 pwl(0.00n {1*vdd})
XBCNA0     CNA0_S 0 0 VDD_BENCH VDD_BENCH CNA0 sky130_fd_sc_hd__buf_2

VCNA1     CNA1_S 0 pwl(0.00n 0 10.00n 0 10.10n {1*vdd} 20.00n {1*vdd} 20.10n 0 110.00n 0 110.10n {1*vdd})
XBCNA1     CNA1_S 0 0 VDD_BENCH VDD_BENCH CNA1 sky130_fd_sc_hd__buf_2

VCNB0     CNB0_S 0 pwl(0.00n {1*vdd})
XBCNB0     CNB0_S 0 0 VDD_BENCH VDD_BENCH CNB0 sky130_fd_sc_hd__buf_2

VCNB1     CNB1_S 0 pwl(0.00n 0 10.00n 0 10.10n {1*vdd} 20.00n {1*vdd} 20.10n 0 110.00n 0 110.10n {1*vdd})
XBCNB1     CNB1_S 0 0 VDD_BENCH VDD_BENCH CNB1 sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.control
set noaskquit
let ones = 0
let sense_errors = 0
let worst_node = 0
let worst_split = 0
let pass = 0
let high_bl0 = 0
let high_bl1 = 0

* high nodes of the other rows on BL, then on BLB
foreach run 1 0
  alterparam side=$run
  reset
  option klu
  save v(xtile.xcell00.q) v(xtile.xcell00.qb) v(bl) v(blb) v(sense_q) v(vvdd)
  tran 0.05n 200n
  let diff = v(xtile.xcell00.q) - v(xtile.xcell00.qb)
  let split = v(bl) - v(blb)
  meas tran supply find v(vvdd) at=1n
  * challenge 01010101
  meas tran node0 find diff at=39.90n
  meas tran split0 find split at=39.90n
  meas tran final0 find diff at=69.90n
  meas tran sensed0 find v(sense_q) at=69.90n
  let ones = ones + (final0 gt 0)
  let sense_errors = sense_errors + ((final0 gt 0) ne (sensed0 gt supply/2))

  * challenge 11111111
  meas tran node1 find diff at=139.90n
  meas tran split1 find split at=139.90n
  meas tran final1 find diff at=169.90n
  meas tran sensed1 find v(sense_q) at=169.90n
  let ones = ones + (final1 gt 0)
  let sense_errors = sense_errors + ((final1 gt 0) ne (sensed1 gt supply/2))

  let worst_node = max(worst_node, max(abs(node0), abs(node1)))
  let worst_split = max(worst_split, max(abs(split0), abs(split1)))
  let first = (pass eq 0)
  let high_bl0 = first*node0 + (1 - first)*high_bl0
  let high_bl1 = first*node1 + (1 - first)*high_bl1
  let pass = pass + 1
end

let data_part = 1000*max(abs(high_bl0 - node0), abs(high_bl1 - node1))/2
let node_mv = 1000*worst_node
let split_mv = 1000*worst_split
echo "node_diff_mv = $&node_mv"
echo "node_diff_data_mv = $&data_part"
echo "bitline_diff_mv = $&split_mv"
echo "ones = $&ones"
echo "sense_errors = $&sense_errors"
.endc

.end
