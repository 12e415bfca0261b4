* ==============================================================================
* mobilekey_rail_driver.spice -- row pull-up rail switch
* ==============================================================================

.subckt mobilekey_rail_driver SEL RAIL VPU VDD VVDD VSS

* ------------------------------------------------------------------------------
* Row select, on VDD
* ------------------------------------------------------------------------------

* ACT is set while this row is selected and RAIL is asserted, and then holds
* until RAIL falls. The wordline can therefore fall while the rail stays at
* VSS, and the rail of an unselected row never moves.
* ACT_B = NOT(RAIL AND (SEL OR ACT))
xset_pr  ACT_B  RAIL   VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ hvt, on through power-down
xset_ps  HOLD   SEL    VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xset_pa  ACT_B  ACT    HOLD   VDD  sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xset_nr  ACT_B  RAIL   STACK  VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xset_ns  STACK  SEL    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xset_na  STACK  ACT    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xact_p   ACT    ACT_B  VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ hvt, off through power-down
xact_n   ACT    ACT_B  VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Rail switch, on VVDD
* ------------------------------------------------------------------------------

* The gate swings to VDD, so the PMOS is off even while VVDD droops. The
* PMOS carries the pull-up current of 16 cells at release.
xrail_p  VPU    ACT    VVDD   VVDD sky130_fd_pr__pfet_01v8     w=4.0  l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58  $ under 60 mV drop at 1 mA
xrail_n  VPU    ACT    VSS    VSS  sky130_fd_pr__nfet_01v8     w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ rail to VSS in under 1 ns

.ends mobilekey_rail_driver
