* ==============================================================================
* mobilekey_array.spice -- 8 x 16 cell array with lumped rows
* ==============================================================================

.subckt mobilekey_array BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7
+ VPU0 VPU1 VPU2 VPU3 VPU4 VPU5 VPU6 VPU7
+ CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1 VVDD VSS

* ------------------------------------------------------------------------------
* Rows 0 and 1, full cells
* ------------------------------------------------------------------------------

XTILE0  BL0  BLB0  BL1  BLB1  WL0 WL1  VPU0 VPU1  CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1  VVDD VSS  mobilekey_tile
XTILE1  BL2  BLB2  BL3  BLB3  WL0 WL1  VPU0 VPU1  CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1  VVDD VSS  mobilekey_tile
XTILE2  BL4  BLB4  BL5  BLB5  WL0 WL1  VPU0 VPU1  CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1  VVDD VSS  mobilekey_tile
XTILE3  BL6  BLB6  BL7  BLB7  WL0 WL1  VPU0 VPU1  CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1  VVDD VSS  mobilekey_tile
XTILE4  BL8  BLB8  BL9  BLB9  WL0 WL1  VPU0 VPU1  CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1  VVDD VSS  mobilekey_tile
XTILE5  BL10 BLB10 BL11 BLB11 WL0 WL1  VPU0 VPU1  CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1  VVDD VSS  mobilekey_tile
XTILE6  BL12 BLB12 BL13 BLB13 WL0 WL1  VPU0 VPU1  CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1  VVDD VSS  mobilekey_tile
XTILE7  BL14 BLB14 BL15 BLB15 WL0 WL1  VPU0 VPU1  CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1  VVDD VSS  mobilekey_tile

* ------------------------------------------------------------------------------
* Column 15, rows 2 to 7, full cells
* ------------------------------------------------------------------------------

XCELL2  BL15 BLB15 WL2  VPU2 CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1  VVDD VSS  mobilekey_bitcell_wired
XCELL3  BL15 BLB15 WL3  VPU3 CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1  VVDD VSS  mobilekey_bitcell_wired
XCELL4  BL15 BLB15 WL4  VPU4 CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1  VVDD VSS  mobilekey_bitcell_wired
XCELL5  BL15 BLB15 WL5  VPU5 CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1  VVDD VSS  mobilekey_bitcell_wired
XCELL6  BL15 BLB15 WL6  VPU6 CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1  VVDD VSS  mobilekey_bitcell_wired
XCELL7  BL15 BLB15 WL7  VPU7 CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1  VVDD VSS  mobilekey_bitcell_wired

* ------------------------------------------------------------------------------
* Columns 0 to 14, rows 2 to 7, lumped
* ------------------------------------------------------------------------------

XLOAD0   BL0  BLB0   CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1  VVDD VSS  mobilekey_column_load
XLOAD1   BL1  BLB1   CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1  VVDD VSS  mobilekey_column_load
XLOAD2   BL2  BLB2   CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1  VVDD VSS  mobilekey_column_load
XLOAD3   BL3  BLB3   CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1  VVDD VSS  mobilekey_column_load
XLOAD4   BL4  BLB4   CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1  VVDD VSS  mobilekey_column_load
XLOAD5   BL5  BLB5   CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1  VVDD VSS  mobilekey_column_load
XLOAD6   BL6  BLB6   CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1  VVDD VSS  mobilekey_column_load
XLOAD7   BL7  BLB7   CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1  VVDD VSS  mobilekey_column_load
XLOAD8   BL8  BLB8   CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1  VVDD VSS  mobilekey_column_load
XLOAD9   BL9  BLB9   CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1  VVDD VSS  mobilekey_column_load
XLOAD10  BL10 BLB10  CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1  VVDD VSS  mobilekey_column_load
XLOAD11  BL11 BLB11  CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1  VVDD VSS  mobilekey_column_load
XLOAD12  BL12 BLB12  CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1  VVDD VSS  mobilekey_column_load
XLOAD13  BL13 BLB13  CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1  VVDD VSS  mobilekey_column_load
XLOAD14  BL14 BLB14  CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1  VVDD VSS  mobilekey_column_load

* ------------------------------------------------------------------------------
* Wordline gates of the lumped cells
* ------------------------------------------------------------------------------

* Thirty access gates of rows 2 to 7 that the lumped columns leave out,
* drawn as one device so that the wordline driver sees their real gate load.
XWLGATE2  VSS WL2 VSS VSS  sky130_fd_pr__nfet_01v8  w=12.6 l=0.15  ad=3.654 as=3.654 pd=25.78 ps=25.78
XWLGATE3  VSS WL3 VSS VSS  sky130_fd_pr__nfet_01v8  w=12.6 l=0.15  ad=3.654 as=3.654 pd=25.78 ps=25.78
XWLGATE4  VSS WL4 VSS VSS  sky130_fd_pr__nfet_01v8  w=12.6 l=0.15  ad=3.654 as=3.654 pd=25.78 ps=25.78
XWLGATE5  VSS WL5 VSS VSS  sky130_fd_pr__nfet_01v8  w=12.6 l=0.15  ad=3.654 as=3.654 pd=25.78 ps=25.78
XWLGATE6  VSS WL6 VSS VSS  sky130_fd_pr__nfet_01v8  w=12.6 l=0.15  ad=3.654 as=3.654 pd=25.78 ps=25.78
XWLGATE7  VSS WL7 VSS VSS  sky130_fd_pr__nfet_01v8  w=12.6 l=0.15  ad=3.654 as=3.654 pd=25.78 ps=25.78

* ------------------------------------------------------------------------------
* Drawn wiring of rows 2 to 7
* ------------------------------------------------------------------------------

XWIRE0   BL0 BLB0     CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1  VVDD VSS  mobilekey_column_wiring
XWIRE1   BL1 BLB1     CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1  VVDD VSS  mobilekey_column_wiring
XWIRE2   BL2 BLB2     CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1  VVDD VSS  mobilekey_column_wiring
XWIRE3   BL3 BLB3     CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1  VVDD VSS  mobilekey_column_wiring
XWIRE4   BL4 BLB4     CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1  VVDD VSS  mobilekey_column_wiring
XWIRE5   BL5 BLB5     CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1  VVDD VSS  mobilekey_column_wiring
XWIRE6   BL6 BLB6     CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1  VVDD VSS  mobilekey_column_wiring
XWIRE7   BL7 BLB7     CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1  VVDD VSS  mobilekey_column_wiring
XWIRE8   BL8 BLB8     CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1  VVDD VSS  mobilekey_column_wiring
XWIRE9   BL9 BLB9     CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1  VVDD VSS  mobilekey_column_wiring
XWIRE10  BL10 BLB10   CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1  VVDD VSS  mobilekey_column_wiring
XWIRE11  BL11 BLB11   CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1  VVDD VSS  mobilekey_column_wiring
XWIRE12  BL12 BLB12   CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1  VVDD VSS  mobilekey_column_wiring
XWIRE13  BL13 BLB13   CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1  VVDD VSS  mobilekey_column_wiring
XWIRE14  BL14 BLB14   CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1  VVDD VSS  mobilekey_column_wiring
XWIRE15  BL15 BLB15   CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1  VVDD VSS  mobilekey_column_wiring


XROWWIRE2  WL2 WL3 VPU2  CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1  VVDD VSS  mobilekey_row_wiring
XROWWIRE3  WL3 WL2 VPU3  CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1  VVDD VSS  mobilekey_row_wiring
XROWWIRE4  WL4 WL5 VPU4  CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1  VVDD VSS  mobilekey_row_wiring
XROWWIRE5  WL5 WL4 VPU5  CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1  VVDD VSS  mobilekey_row_wiring
XROWWIRE6  WL6 WL7 VPU6  CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1  VVDD VSS  mobilekey_row_wiring
XROWWIRE7  WL7 WL6 VPU7  CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1  VVDD VSS  mobilekey_row_wiring

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------

* Runs between the drivers, the precharge stages and the array, which are not
* drawn. The wiring inside the array is in the tiles, the column loads and the
* row estimates above.

CWBL0    BL0   VSS  5f
CWBLB0   BLB0  VSS  5f
CWBL1    BL1   VSS  5f
CWBLB1   BLB1  VSS  5f
CWBL2    BL2   VSS  5f
CWBLB2   BLB2  VSS  5f
CWBL3    BL3   VSS  5f
CWBLB3   BLB3  VSS  5f
CWBL4    BL4   VSS  5f
CWBLB4   BLB4  VSS  5f
CWBL5    BL5   VSS  5f
CWBLB5   BLB5  VSS  5f
CWBL6    BL6   VSS  5f
CWBLB6   BLB6  VSS  5f
CWBL7    BL7   VSS  5f
CWBLB7   BLB7  VSS  5f
CWBL8    BL8   VSS  5f
CWBLB8   BLB8  VSS  5f
CWBL9    BL9   VSS  5f
CWBLB9   BLB9  VSS  5f
CWBL10   BL10  VSS  5f
CWBLB10  BLB10 VSS  5f
CWBL11   BL11  VSS  5f
CWBLB11  BLB11 VSS  5f
CWBL12   BL12  VSS  5f
CWBLB12  BLB12 VSS  5f
CWBL13   BL13  VSS  5f
CWBLB13  BLB13 VSS  5f
CWBL14   BL14  VSS  5f
CWBLB14  BLB14 VSS  5f
CWBL15   BL15  VSS  5f
CWBLB15  BLB15 VSS  5f
CWWL0    WL0    VSS  20f
CWWL1    WL1    VSS  20f
CWWL2    WL2    VSS  20f
CWWL3    WL3    VSS  20f
CWWL4    WL4    VSS  20f
CWWL5    WL5    VSS  20f
CWWL6    WL6    VSS  20f
CWWL7    WL7    VSS  20f
CWVPU0   VPU0   VSS  20f
CWVPU1   VPU1   VSS  20f
CWVPU2   VPU2   VSS  20f
CWVPU3   VPU3   VSS  20f
CWVPU4   VPU4   VSS  20f
CWVPU5   VPU5   VSS  20f
CWVPU6   VPU6   VSS  20f
CWVPU7   VPU7   VSS  20f
CWCPA0  CPA0   VSS  30f
CWCPA1  CPA1   VSS  30f
CWCPB0  CPB0   VSS  30f
CWCPB1  CPB1   VSS  30f
CWCNA0  CNA0   VSS  30f
CWCNA1  CNA1   VSS  30f
CWCNB0  CNB0   VSS  30f
CWCNB1  CNB1   VSS  30f

.ends mobilekey_array
