* ==============================================================================
* mobilekey_control_driver.spice -- macro control input buffer on VDD
* ==============================================================================

.subckt mobilekey_control_driver IN OUT VDD VSS

* input stage, one small load for the sequencer
xin_p   MID  IN   VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ hvt for power-down leakage
xin_n   MID  IN   VSS VSS sky130_fd_pr__nfet_01v8     w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* output stage
* Sized for the heaviest net, the 32 discharge gates and their wire (about
* 200 fF), with edges under 1 ns at ss_cold.
xout_p  OUT  MID  VDD VDD sky130_fd_pr__pfet_01v8_hvt w=6.0  l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58
xout_n  OUT  MID  VSS VSS sky130_fd_pr__nfet_01v8     w=3.0  l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58

.ends mobilekey_control_driver
