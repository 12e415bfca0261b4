* ==============================================================================
* mobilekey_wordline_driver.spice -- row wordline buffer on VDD
* ==============================================================================

.subckt mobilekey_wordline_driver SEL WL VDD VSS

* input inverter
xin_p   SEL_B SEL   VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ hvt, off while WL is high
xin_n   SEL_B SEL   VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum

* output stage
* A macro row (32 access gates and about 75 fF of wiring) rises in 0.73 ns
* and falls in 0.42 ns at ss_cold (run DB5). The slower fall lets the
* precharge turn on 0.26 to 0.36 ns before the wordline is below 0.4 V at
* fs_hot (run DB1), which the disturb bench covers.
xout_p  WL    SEL_B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3.0  l=0.15 ad=0.87   as=0.87   pd=6.58 ps=6.58  $ hvt, rise under 1 ns up to 80 fF at ss_cold
xout_n  WL    SEL_B VSS VSS sky130_fd_pr__nfet_01v8     w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ holds WL low against bitline coupling

.ends mobilekey_wordline_driver
