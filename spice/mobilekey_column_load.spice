* ==============================================================================
* mobilekey_column_load.spice -- six unselected cells as lumped load
* ==============================================================================

.subckt mobilekey_column_load BL BLB CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1 VVDD VSS

* bitline access devices, wordlines low
* Half of the six cells hold each state, so three off access devices go to
* VVDD and three to VSS on each bitline. Junctions are those of three drains.
XBLHIGH   BL   VSS  VVDD VSS  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=4.260 ps=4.260
XBLLOW    BL   VSS  VSS  VSS  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=4.260 ps=4.260
XBLBHIGH  BLB  VSS  VVDD VSS  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=4.260 ps=4.260
XBLBLOW   BLB  VSS  VSS  VSS  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=4.260 ps=4.260

* challenge gates, one device of six cells' width per line
XGATEPA0  VVDD CPA0 VVDD VVDD sky130_fd_pr__pfet_01v8  w=2.52 l=0.15  ad=0.7308 as=0.7308 pd=8.520 ps=8.520
XGATEPA1  VVDD CPA1 VVDD VVDD sky130_fd_pr__pfet_01v8  w=2.52 l=0.15  ad=0.7308 as=0.7308 pd=8.520 ps=8.520
XGATEPB0  VVDD CPB0 VVDD VVDD sky130_fd_pr__pfet_01v8  w=2.52 l=0.15  ad=0.7308 as=0.7308 pd=8.520 ps=8.520
XGATEPB1  VVDD CPB1 VVDD VVDD sky130_fd_pr__pfet_01v8  w=2.52 l=0.15  ad=0.7308 as=0.7308 pd=8.520 ps=8.520
XGATENA0  VSS  CNA0 VSS  VSS  sky130_fd_pr__nfet_01v8  w=2.52 l=0.15  ad=0.7308 as=0.7308 pd=8.520 ps=8.520
XGATENA1  VSS  CNA1 VSS  VSS  sky130_fd_pr__nfet_01v8  w=2.52 l=0.15  ad=0.7308 as=0.7308 pd=8.520 ps=8.520
XGATENB0  VSS  CNB0 VSS  VSS  sky130_fd_pr__nfet_01v8  w=2.52 l=0.15  ad=0.7308 as=0.7308 pd=8.520 ps=8.520
XGATENB1  VSS  CNB1 VSS  VSS  sky130_fd_pr__nfet_01v8  w=2.52 l=0.15  ad=0.7308 as=0.7308 pd=8.520 ps=8.520

* supply leakage of the six latches
* Each holding cell has one off pull-down and one off pull-up branch on its
* high and low node.
XLEAKN    VVDD VSS  VSS  VSS  sky130_fd_pr__nfet_01v8  w=2.52 l=0.30  ad=0.7308 as=0.7308 pd=8.520 ps=8.520
XLEAKP    VSS  VVDD VVDD VVDD sky130_fd_pr__pfet_01v8  w=2.52 l=0.30  ad=0.7308 as=0.7308 pd=8.520 ps=8.520

.ends mobilekey_column_load
