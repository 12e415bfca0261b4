Bitline capacitance of a stats bench column and a macro column at the release bias

* ==============================================================================
* bitline_load.sp -- bitline capacitance, stats bench against macro
* ==============================================================================

* Both bitlines of each column are held at the release bias (0 V) by their
* own sources, and the capacitance is taken from the AC current of BL at
* 10 MHz. The selected cell's wordline is low for the bitline alone and high
* for the bitline with the cell node, with the row rail at VSS as it is
* just before the rail rises.

.param wordline = 0
.param bias = 0

* ------------------------------------------------------------------------------
* Sense amplifier input load of the stats bench
* ------------------------------------------------------------------------------

.subckt stats_sense_input BL BLB VVDD VSS
xtail    TAIL  VSS   VSS   VSS   sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
xin_bl   VVDD  BL    TAIL  VSS   sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58 ps=4.58
xin_blb  VVDD  BLB   TAIL  VSS   sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58 ps=4.58
xsink_x  VVDD  VVDD  TAIL  VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsink_y  VVDD  VVDD  TAIL  VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpin_bl  VVDD  BL    VVDD  VVDD  sky130_fd_pr__pfet_01v8_lvt w=2    l=0.5  ad=0.58   as=0.58   pd=4.58 ps=4.58
xpin_blb VVDD  BLB   VVDD  VVDD  sky130_fd_pr__pfet_01v8_lvt w=2    l=0.5  ad=0.58   as=0.58   pd=4.58 ps=4.58
.ends stats_sense_input

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------

VVVDD  VVDD  0  {vdd}
VVDDA  VDDA  0  {vdd}
VWL    WL    0  {wordline*vdd}
VPRE   PRE_B 0  {vdd}
VDIS   DIS   0  0
VEQ    EQ    0  0
VSAE   SAE   0  0
VISO   ISO   0  {vdd}

* every pull-down line on, one pull-up branch a side
VCPA0  CPA0  0  0
VCPA1  CPA1  0  {vdd}
VCPB0  CPB0  0  0
VCPB1  CPB1  0  {vdd}
VCNA0  CNA0  0  {vdd}
VCNA1  CNA1  0  {vdd}
VCNB0  CNB0  0  {vdd}
VCNB1  CNB1  0  {vdd}

* ------------------------------------------------------------------------------
* Column as the stats bench builds it
* ------------------------------------------------------------------------------

VSBL   SBL   0  {bias} ac 1
VSBLB  SBLB  0  {bias}
XSCELL SBL SBLB WL 0 CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1 VVDD 0  mobilekey_bitcell
XSLOAD SBL SBLB CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1 VVDD 0       mobilekey_column_load
XSPRE  SBL SBLB PRE_B DIS EQ VVDD 0                                  mobilekey_precharge
XSSENSE SBL SBLB VVDD 0                                              stats_sense_input
XSHOLDH SBL  0 VVDD 0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSHOLDL SBLB 0 0    0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CSWBL  SBL   0  5f
CSWBLB SBLB  0  5f

* ------------------------------------------------------------------------------
* Column as mobilekey_core builds it
* ------------------------------------------------------------------------------

* Row 1 of the tile holds a 1, as the hold devices of the stats column do
VMBL   MBL   0  {bias} ac 1
VMBLB  MBLB  0  {bias}
XMTILE MBL MBLB MBL1 MBLB1 WL 0 0 VVDD CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1 VVDD 0  mobilekey_tile
XMLOAD MBL MBLB CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1 VVDD 0       mobilekey_column_load
XMPRE  MBL MBLB PRE_B DIS EQ VVDD 0                                  mobilekey_precharge
XMSENSE MBL MBLB SAE ISO MQ VVDD VDDA 0                              mobilekey_sense_amp
CMWBL  MBL   0  5f
CMWBLB MBLB  0  5f

* neighbour column of the tile, precharged and idle
VMBL1  MBL1  0  {vdd}
VMBLB1 MBLB1 0  {vdd}

.nodeset v(xmtile.xcell10.q)={vdd} v(xmtile.xcell10.qb)=0
.nodeset v(xmtile.xcell11.q)={vdd} v(xmtile.xcell11.qb)=0

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.control
set noaskquit
let omega = 2*pi*1e7

ac lin 1 1e7 1e7
let c_stats = -imag(i(vsbl))/omega*1e15
let c_macro = -imag(i(vmbl))/omega*1e15
let c_stats_bl_ff = c_stats
let c_macro_bl_ff = c_macro
echo "c_stats_bl_ff = $&c_stats_bl_ff"
echo "c_macro_bl_ff = $&c_macro_bl_ff"

alterparam wordline=1
reset
ac lin 1 1e7 1e7
let c_stats = -imag(i(vsbl))/omega*1e15
let c_macro = -imag(i(vmbl))/omega*1e15
let c_stats_cell_ff = c_stats
let c_macro_cell_ff = c_macro
echo "c_stats_cell_ff = $&c_stats_cell_ff"
echo "c_macro_cell_ff = $&c_macro_cell_ff"
.endc

.end
