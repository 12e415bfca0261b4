* ==============================================================================
* mobilekey_precharge.spice -- bitline precharge, equalize and discharge
* ==============================================================================

.subckt mobilekey_precharge BL BLB PRE_B DIS EQ VVDD VSS

* precharge and equalize
* hvt keeps the idle leakage into discharged bitlines low, and 1 um still
* settles 20 fF in under 1.5 ns at ss_cold
xpre_bl  BL   PRE_B VVDD VVDD sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre_blb BLB  PRE_B VVDD VVDD sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xeq      BL   PRE_B BLB  VVDD sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* discharge and clamp
* 3 um holds each bitline under 8 mV against 30 uA of cell current, so a
* 20 % current imbalance leaves under 2 mV between BL and BLB
xdis_bl  BL   DIS   VSS  VSS  sky130_fd_pr__nfet_01v8     w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdis_blb BLB  DIS   VSS  VSS  sky130_fd_pr__nfet_01v8     w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* release equalizer
* Holds BL and BLB together while the bitlines float with the row rail at
* VSS, because the unselected cells leak onto them by their stored data.
xeq_n    BL   EQ    BLB  VSS  sky130_fd_pr__nfet_01v8     w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends mobilekey_precharge
