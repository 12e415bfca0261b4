* ==============================================================================
* mobilekey_precharge.spice -- bitline precharge, equalize and discharge
* ==============================================================================

.subckt mobilekey_precharge BL BLB PRE_B DIS EQ VVDD VSS

* precharge and equalize
* hvt keeps the leakage low while DIS holds the bitlines at VSS, from wake to
* mid-release. 1 um settles 20 fF in under 1.5 ns at ss_cold (precharge
* bench), well inside the 10 ns from mid-release to the read. At the capture
* edge it turns on while the wordline still falls, by 0.26 to 0.36 ns at
* fs_hot (run DB1), and no read flips a cell.
xpre_bl  BL   PRE_B VVDD VVDD sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre_blb BLB  PRE_B VVDD VVDD sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xeq      BL   PRE_B BLB  VVDD sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* discharge and clamp
* No cell current flows into the clamp, because every pull-up line is off in
* the first half of reset and the row rail is at VSS in the second. The clamp
* only discharges the bitlines and nodes at the reset edge and holds them at
* VSS while the wordline falls in release. 3 um was sized for the 30 uA of the
* clamped evaluation, so it has wide margin, and its 32 gates are the load
* that the DIS driver is sized for.
xdis_bl  BL   DIS   VSS  VSS  sky130_fd_pr__nfet_01v8     w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdis_blb BLB  DIS   VSS  VSS  sky130_fd_pr__nfet_01v8     w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* release equalizer
* EQ (RAIL) is high from mid-reset to mid-release, while DIS holds both
* bitlines at VSS, and it falls before the precharge starts. This device
* therefore sets nothing in the present timing. It was added for a release
* in which the bitlines floated with the row rail at VSS, where the
* unselected cells' leakage by their stored data would split BL from BLB.
xeq_n    BL   EQ    BLB  VSS  sky130_fd_pr__nfet_01v8     w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends mobilekey_precharge
