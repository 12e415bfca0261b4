* ==============================================================================
* mobilekey_tile.spice -- 2 x 2 block of PUF cells
* ==============================================================================

.subckt mobilekey_tile BL0 BLB0 BL1 BLB1 WL0 WL1 VPU0 VPU1 CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1 VVDD VSS

* row 0
XCELL00  BL0  BLB0  WL0  VPU0 CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1  VVDD VSS  mobilekey_bitcell
XCELL01  BL1  BLB1  WL0  VPU0 CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1  VVDD VSS  mobilekey_bitcell

* row 1
XCELL10  BL0  BLB0  WL1  VPU1 CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1  VVDD VSS  mobilekey_bitcell
XCELL11  BL1  BLB1  WL1  VPU1 CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1  VVDD VSS  mobilekey_bitcell

.ends mobilekey_tile
