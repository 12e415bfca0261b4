* ==============================================================================
* mobilekey_core.spice -- gated array, readout and always-on drivers
* ==============================================================================

.subckt mobilekey_core VDD VSS SLEEP ISO PRE_B DIS SAE RAIL
+ LINE0 LINE1 LINE2 LINE3 LINE4 LINE5 LINE6 LINE7
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15

* ------------------------------------------------------------------------------
* Power gate
* ------------------------------------------------------------------------------

XHEADER  VDD VVDD SLEEP VSS  mobilekey_header

* ------------------------------------------------------------------------------
* Control drivers
* ------------------------------------------------------------------------------

* PRE_B is held off while DIS_D is high, so both may switch on one edge
XCTLPRE   PRE_B DIS_D PRE_B_D VDD VSS  mobilekey_precharge_driver
XCTLDIS   DIS   DIS_D   VDD VSS  mobilekey_control_driver
XCTLSAE   SAE   SAE_D   VDD VSS  mobilekey_control_driver
XCTLISO   ISO   ISO_D   VDD VSS  mobilekey_control_driver
XCTLRAIL  RAIL  RAIL_D  VDD VSS  mobilekey_control_driver

* ------------------------------------------------------------------------------
* Challenge drivers
* ------------------------------------------------------------------------------

* Lines 0 to 3 feed pull-up branches through CP, lines 4 to 7 pull-down
* branches through CN. The other output of each driver is left open.
XLINE0  LINE0 CPA0 OPEN_CN0 VDD VSS  mobilekey_challenge_driver
XLINE1  LINE1 CPA1 OPEN_CN1 VDD VSS  mobilekey_challenge_driver
XLINE2  LINE2 CPB0 OPEN_CN2 VDD VSS  mobilekey_challenge_driver
XLINE3  LINE3 CPB1 OPEN_CN3 VDD VSS  mobilekey_challenge_driver
XLINE4  LINE4 OPEN_CP4 CNA0 VDD VSS  mobilekey_challenge_driver
XLINE5  LINE5 OPEN_CP5 CNA1 VDD VSS  mobilekey_challenge_driver
XLINE6  LINE6 OPEN_CP6 CNB0 VDD VSS  mobilekey_challenge_driver
XLINE7  LINE7 OPEN_CP7 CNB1 VDD VSS  mobilekey_challenge_driver

* ------------------------------------------------------------------------------
* Wordline drivers
* ------------------------------------------------------------------------------

XWL0  SEL0 WL0 VDD VSS  mobilekey_wordline_driver
XWL1  SEL1 WL1 VDD VSS  mobilekey_wordline_driver
XWL2  SEL2 WL2 VDD VSS  mobilekey_wordline_driver
XWL3  SEL3 WL3 VDD VSS  mobilekey_wordline_driver
XWL4  SEL4 WL4 VDD VSS  mobilekey_wordline_driver
XWL5  SEL5 WL5 VDD VSS  mobilekey_wordline_driver
XWL6  SEL6 WL6 VDD VSS  mobilekey_wordline_driver
XWL7  SEL7 WL7 VDD VSS  mobilekey_wordline_driver

* ------------------------------------------------------------------------------
* Row rail drivers
* ------------------------------------------------------------------------------

XRAIL0  SEL0 RAIL_D VPU0 VDD VVDD VSS  mobilekey_rail_driver
XRAIL1  SEL1 RAIL_D VPU1 VDD VVDD VSS  mobilekey_rail_driver
XRAIL2  SEL2 RAIL_D VPU2 VDD VVDD VSS  mobilekey_rail_driver
XRAIL3  SEL3 RAIL_D VPU3 VDD VVDD VSS  mobilekey_rail_driver
XRAIL4  SEL4 RAIL_D VPU4 VDD VVDD VSS  mobilekey_rail_driver
XRAIL5  SEL5 RAIL_D VPU5 VDD VVDD VSS  mobilekey_rail_driver
XRAIL6  SEL6 RAIL_D VPU6 VDD VVDD VSS  mobilekey_rail_driver
XRAIL7  SEL7 RAIL_D VPU7 VDD VVDD VSS  mobilekey_rail_driver

* ------------------------------------------------------------------------------
* Array
* ------------------------------------------------------------------------------

XARRAY  BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7
+ VPU0 VPU1 VPU2 VPU3 VPU4 VPU5 VPU6 VPU7
+ CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1 VVDD VSS  mobilekey_array

* ------------------------------------------------------------------------------
* Column readout
* ------------------------------------------------------------------------------

XPRE0   BL0  BLB0  PRE_B_D DIS_D RAIL_D VVDD VSS  mobilekey_precharge
XPRE1   BL1  BLB1  PRE_B_D DIS_D RAIL_D VVDD VSS  mobilekey_precharge
XPRE2   BL2  BLB2  PRE_B_D DIS_D RAIL_D VVDD VSS  mobilekey_precharge
XPRE3   BL3  BLB3  PRE_B_D DIS_D RAIL_D VVDD VSS  mobilekey_precharge
XPRE4   BL4  BLB4  PRE_B_D DIS_D RAIL_D VVDD VSS  mobilekey_precharge
XPRE5   BL5  BLB5  PRE_B_D DIS_D RAIL_D VVDD VSS  mobilekey_precharge
XPRE6   BL6  BLB6  PRE_B_D DIS_D RAIL_D VVDD VSS  mobilekey_precharge
XPRE7   BL7  BLB7  PRE_B_D DIS_D RAIL_D VVDD VSS  mobilekey_precharge
XPRE8   BL8  BLB8  PRE_B_D DIS_D RAIL_D VVDD VSS  mobilekey_precharge
XPRE9   BL9  BLB9  PRE_B_D DIS_D RAIL_D VVDD VSS  mobilekey_precharge
XPRE10  BL10 BLB10 PRE_B_D DIS_D RAIL_D VVDD VSS  mobilekey_precharge
XPRE11  BL11 BLB11 PRE_B_D DIS_D RAIL_D VVDD VSS  mobilekey_precharge
XPRE12  BL12 BLB12 PRE_B_D DIS_D RAIL_D VVDD VSS  mobilekey_precharge
XPRE13  BL13 BLB13 PRE_B_D DIS_D RAIL_D VVDD VSS  mobilekey_precharge
XPRE14  BL14 BLB14 PRE_B_D DIS_D RAIL_D VVDD VSS  mobilekey_precharge
XPRE15  BL15 BLB15 PRE_B_D DIS_D RAIL_D VVDD VSS  mobilekey_precharge

XSA0    BL0  BLB0  SAE_D ISO_D Q0  VVDD VDD VSS  mobilekey_sense_amp
XSA1    BL1  BLB1  SAE_D ISO_D Q1  VVDD VDD VSS  mobilekey_sense_amp
XSA2    BL2  BLB2  SAE_D ISO_D Q2  VVDD VDD VSS  mobilekey_sense_amp
XSA3    BL3  BLB3  SAE_D ISO_D Q3  VVDD VDD VSS  mobilekey_sense_amp
XSA4    BL4  BLB4  SAE_D ISO_D Q4  VVDD VDD VSS  mobilekey_sense_amp
XSA5    BL5  BLB5  SAE_D ISO_D Q5  VVDD VDD VSS  mobilekey_sense_amp
XSA6    BL6  BLB6  SAE_D ISO_D Q6  VVDD VDD VSS  mobilekey_sense_amp
XSA7    BL7  BLB7  SAE_D ISO_D Q7  VVDD VDD VSS  mobilekey_sense_amp
XSA8    BL8  BLB8  SAE_D ISO_D Q8  VVDD VDD VSS  mobilekey_sense_amp
XSA9    BL9  BLB9  SAE_D ISO_D Q9  VVDD VDD VSS  mobilekey_sense_amp
XSA10   BL10 BLB10 SAE_D ISO_D Q10 VVDD VDD VSS  mobilekey_sense_amp
XSA11   BL11 BLB11 SAE_D ISO_D Q11 VVDD VDD VSS  mobilekey_sense_amp
XSA12   BL12 BLB12 SAE_D ISO_D Q12 VVDD VDD VSS  mobilekey_sense_amp
XSA13   BL13 BLB13 SAE_D ISO_D Q13 VVDD VDD VSS  mobilekey_sense_amp
XSA14   BL14 BLB14 SAE_D ISO_D Q14 VVDD VDD VSS  mobilekey_sense_amp
XSA15   BL15 BLB15 SAE_D ISO_D Q15 VVDD VDD VSS  mobilekey_sense_amp

.ends mobilekey_core
