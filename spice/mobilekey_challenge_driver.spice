* ==============================================================================
* mobilekey_challenge_driver.spice -- complementary challenge line driver
* ==============================================================================

.subckt mobilekey_challenge_driver LINE CP CN VDD VSS

* CP, complement of LINE
* Into a macro line (128 cell gates and the drawn tiles' wiring) CN rises in
* 1.9 ns and falls in 1.0 ns at ss_cold (run DB5), inside the 10 ns that each
* half of reset allows. CP has the same output stage.
xcp_p   CP     LINE   VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3.0  l=0.15 ad=0.87   as=0.87   pd=6.58 ps=6.58  $ hvt, rise under 2 ns into 150 fF at ss_cold
xcp_n   CP     LINE   VSS VSS sky130_fd_pr__nfet_01v8     w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ fall under 2 ns into 150 fF at ss_cold

* CN, follows LINE
xin_p   LINE_B LINE   VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ hvt, off while LINE is high
xin_n   LINE_B LINE   VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xcn_p   CN     LINE_B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3.0  l=0.15 ad=0.87   as=0.87   pd=6.58 ps=6.58  $ hvt, rise under 2 ns into 150 fF at ss_cold
xcn_n   CN     LINE_B VSS VSS sky130_fd_pr__nfet_01v8     w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ fall under 2 ns into 150 fF at ss_cold

.ends mobilekey_challenge_driver
