* ==============================================================================
* mobilekey_row_wiring.spice -- drawn wiring of one lumped row
* ==============================================================================

.subckt mobilekey_row_wiring WL WLPAIR VPU CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1 VVDD VSS

* A row of 16 cells is eight drawn tiles. Values are those printed by
* layout/wire_estimates.py from the extracted tile of run L3, with couplings
* under 0.5 fF folded into the capacitance to VSS. The two wordlines of a tile
* run side by side, so each row of the pair carries half of their coupling.

* row rail
CWVPUPA0   VPU   CPA0   1.01f
CWVPUPA1   VPU   CPA1   1.07f
CWVPUPB0   VPU   CPB0   1.05f
CWVPUPB1   VPU   CPB1   29.05f
CWVPUNA1   VPU   CNA1   9.24f
CWVPUDD    VPU   VVDD   14.27f
CWVPUSS    VPU   VSS    18.69f

* wordline
CWWLPAIR   WL    WLPAIR 11.905f
CWWLNA0    WL    CNA0   2.64f
CWWLNA1    WL    CNA1   1.29f
CWWLNB0    WL    CNB0   2.59f
CWWLNB1    WL    CNB1   29.18f
CWWLDD     WL    VVDD   0.68f
CWWLSS     WL    VSS    16.36f

.ends mobilekey_row_wiring
