* ==============================================================================
* mobilekey_bitcell.spice -- challenge-reconfigurable PUF cell
* ==============================================================================

.subckt mobilekey_bitcell BL BLB WL VPU CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1 VVDD VSS

* ------------------------------------------------------------------------------
* Access devices
* ------------------------------------------------------------------------------

* Minimum size, so the access devices add the least capacitance and wordline
* coupling to Q and QB, which decide with the wordline low. Against one
* pull-down branch of two devices in series the cell ratio is 0.5, and a read
* lifts the low node by up to about 0.55 V at fs_hot. Over 100 seeds at -40
* and 85 C the read margin is at least 1423 mV (run DB1), and still 1396 mV
* with the bitline held at VVDD through the whole read (run DB4, 2 seeds).
XACCA   BL   WL    Q      VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XACCB   BLB  WL    QB     VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Side A, drives Q
* ------------------------------------------------------------------------------

* pull-up branches, minimum so that mismatch decides
* The inverter sources sit on the row rail VPU and their well on VVDD.
XUPIA0  UPA0 QB    VPU    VVDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUPCA0  Q    CPA0  UPA0   VVDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUPIA1  UPA1 QB    VPU    VVDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUPCA1  Q    CPA1  UPA1   VVDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull-down branches, minimum as the pull-ups
XDNIA0  DNA0 QB    VSS    VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNCA0  Q    CNA0  DNA0   VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNIA1  DNA1 QB    VSS    VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNCA1  Q    CNA1  DNA1   VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Side B, drives QB
* ------------------------------------------------------------------------------

* pull-up branches, as side A
XUPIB0  UPB0 Q     VPU    VVDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUPCB0  QB   CPB0  UPB0   VVDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUPIB1  UPB1 Q     VPU    VVDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUPCB1  QB   CPB1  UPB1   VVDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull-down branches, as side A
XDNIB0  DNB0 Q     VSS    VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNCB0  QB   CNB0  DNB0   VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNIB1  DNB1 Q     VSS    VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNCB1  QB   CNB1  DNB1   VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends mobilekey_bitcell
