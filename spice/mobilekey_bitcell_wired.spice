* ==============================================================================
* mobilekey_bitcell_wired.spice -- PUF cell with its drawn wiring
* ==============================================================================

.subckt mobilekey_bitcell_wired BL BLB WL VPU CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1 VVDD VSS

* ------------------------------------------------------------------------------
* Devices
* ------------------------------------------------------------------------------

* The devices of mobilekey_bitcell, line for line (a unit test compares them),
* so that the benches that decide on schematic cells see the drawn node loads
* while LVS of the tile compares the devices alone.

XACCA   BL   WL    Q      VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XACCB   BLB  WL    QB     VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUPIA0  UPA0 QB    VPU    VVDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUPCA0  Q    CPA0  UPA0   VVDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUPIA1  UPA1 QB    VPU    VVDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUPCA1  Q    CPA1  UPA1   VVDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNIA0  DNA0 QB    VSS    VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNCA0  Q    CNA0  DNA0   VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNIA1  DNA1 QB    VSS    VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNCA1  Q    CNA1  DNA1   VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUPIB0  UPB0 Q     VPU    VVDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUPCB0  QB   CPB0  UPB0   VVDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUPIB1  UPB1 Q     VPU    VVDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUPCB1  QB   CPB1  UPB1   VVDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNIB0  DNB0 Q     VSS    VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNCB0  QB   CNB0  DNB0   VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNIB1  DNB1 Q     VSS    VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDNCB1  QB   CNB1  DNB1   VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Wiring
* ------------------------------------------------------------------------------

* Cell 00 of the extracted tile of run L4, as printed by
* layout/wire_estimates.py. Couplings to the nodes of the neighbouring cells
* and stack couplings under 3 aF are folded into the capacitance to VSS.

* Q and QB
CWQBL        Q     BL    0.0527f
CWQBLB       Q     BLB   0.0058f
CWQCNA0      Q     CNA0  0.0176f
CWQCNA1      Q     CNA1  0.0137f
CWQCNB0      Q     CNB0  0.0084f
CWQCNB1      Q     CNB1  0.0082f
CWQCPA0      Q     CPA0  0.0123f
CWQCPA1      Q     CPA1  0.0115f
CWQCPB0      Q     CPB0  0.0064f
CWQCPB1      Q     CPB1  0.0064f
CWQVPU       Q     VPU   0.0663f
CWQVVDD      Q     VVDD  0.3712f
CWQWL        Q     WL    0.0101f
CWQDNA0      Q     DNA0  0.0330f
CWQDNA1      Q     DNA1  0.0330f
CWQDNB0      Q     DNB0  0.0081f
CWQDNB1      Q     DNB1  0.0111f
CWQQB        Q     QB    0.8195f
CWQUPA0      Q     UPA0  0.0313f
CWQUPA1      Q     UPA1  0.0313f
CWQUPB0      Q     UPB0  0.0078f
CWQUPB1      Q     UPB1  0.0090f
CWQVSS       Q     VSS   2.3338f
CWQBBL       QB    BL    0.0058f
CWQBBLB      QB    BLB   0.0527f
CWQBCNA0     QB    CNA0  0.0113f
CWQBCNA1     QB    CNA1  0.0084f
CWQBCNB0     QB    CNB0  0.0143f
CWQBCNB1     QB    CNB1  0.0129f
CWQBCPA0     QB    CPA0  0.0069f
CWQBCPA1     QB    CPA1  0.0069f
CWQBCPB0     QB    CPB0  0.0119f
CWQBCPB1     QB    CPB1  0.0113f
CWQBVPU      QB    VPU   0.0663f
CWQBVVDD     QB    VVDD  0.3777f
CWQBWL       QB    WL    0.0101f
CWQBDNA0     QB    DNA0  0.0081f
CWQBDNA1     QB    DNA1  0.0095f
CWQBDNB0     QB    DNB0  0.0314f
CWQBDNB1     QB    DNB1  0.0314f
CWQBUPA0     QB    UPA0  0.0078f
CWQBUPA1     QB    UPA1  0.0104f
CWQBUPB0     QB    UPB0  0.0327f
CWQBUPB1     QB    UPB1  0.0327f
CWQBVSS      QB    VSS   2.3279f

* stack nodes
CWUPA0CPA0   UPA0  CPA0  0.0096f
CWUPA0VPU    UPA0  VPU   0.0305f
CWUPA0VVDD   UPA0  VVDD  0.0604f
CWUPA0DNA0   UPA0  DNA0  0.0101f
CWUPA0VSS    UPA0  VSS   0.0447f
CWUPA1CPA1   UPA1  CPA1  0.0089f
CWUPA1VPU    UPA1  VPU   0.0305f
CWUPA1VVDD   UPA1  VVDD  0.0604f
CWUPA1DNA1   UPA1  DNA1  0.0101f
CWUPA1VSS    UPA1  VSS   0.0448f
CWUPB0CPB0   UPB0  CPB0  0.0093f
CWUPB0VPU    UPB0  VPU   0.0305f
CWUPB0VVDD   UPB0  VVDD  0.0604f
CWUPB0DNB0   UPB0  DNB0  0.0101f
CWUPB0VSS    UPB0  VSS   0.0448f
CWUPB1CPB1   UPB1  CPB1  0.0087f
CWUPB1VPU    UPB1  VPU   0.0305f
CWUPB1VVDD   UPB1  VVDD  0.0604f
CWUPB1DNB1   UPB1  DNB1  0.0101f
CWUPB1VSS    UPB1  VSS   0.0448f
CWDNA0CNA0   DNA0  CNA0  0.0117f
CWDNA0VVDD   DNA0  VVDD  0.0032f
CWDNA0VSS    DNA0  VSS   0.1387f
CWDNA1CNA0   DNA1  CNA0  0.0032f
CWDNA1CNA1   DNA1  CNA1  0.0099f
CWDNA1VVDD   DNA1  VVDD  0.0032f
CWDNA1VSS    DNA1  VSS   0.1381f
CWDNB0CNA0   DNB0  CNA0  0.0032f
CWDNB0CNB0   DNB0  CNB0  0.0102f
CWDNB0VVDD   DNB0  VVDD  0.0032f
CWDNB0VSS    DNB0  VSS   0.1374f
CWDNB1CNA0   DNB1  CNA0  0.0032f
CWDNB1CNB1   DNB1  CNB1  0.0096f
CWDNB1VVDD   DNB1  VVDD  0.0032f
CWDNB1VSS    DNB1  VSS   0.1384f

.ends mobilekey_bitcell_wired
