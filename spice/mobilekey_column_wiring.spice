* ==============================================================================
* mobilekey_column_wiring.spice -- drawn wiring of six lumped cells
* ==============================================================================

.subckt mobilekey_column_wiring BL BLB CPA0 CPA1 CPB0 CPB1 CNA0 CNA1 CNB0 CNB1 VVDD VSS

* Six cells of a column are 1.5 drawn tiles, and their bitlines run three
* tiles' height. Values are those printed by layout/wire_estimates.py from the
* extracted tile of run L3. Couplings under 0.5 fF between two lines are
* folded into each line's capacitance to VSS, and the couplings to the row
* lines VPU and WL sit in the array's row estimates.

* pull-up challenge lines
CWPA0PA1   CPA0  CPA1  4.13f
CWPA0PB0   CPA0  CPB0  11.06f
CWPA0PB1   CPA0  CPB1  0.59f
CWPA0DD    CPA0  VVDD  15.39f
CWPA0SS    CPA0  VSS   2.96f
CWPA1PB0   CPA1  CPB0  11.04f
CWPA1PB1   CPA1  CPB1  11.25f
CWPA1DD    CPA1  VVDD  2.32f
CWPA1SS    CPA1  VSS   2.22f
CWPB0PB1   CPB0  CPB1  4.07f
CWPB0DD    CPB0  VVDD  6.01f
CWPB0SS    CPB0  VSS   2.78f
CWPB1DD    CPB1  VVDD  2.35f
CWPB1SS    CPB1  VSS   2.19f

* pull-down challenge lines
CWNA0NA1   CNA0  CNA1  4.13f
CWNA0NB0   CNA0  CNB0  11.05f
CWNA0NB1   CNA0  CNB1  0.59f
CWNA0PA1   CNA0  CPA1  3.50f
CWNA0SS    CNA0  VSS   13.95f
CWNA1NB0   CNA1  CNB0  11.04f
CWNA1NB1   CNA1  CNB1  11.25f
CWNA1SS    CNA1  VSS   4.52f
CWNB0NB1   CNB0  CNB1  4.06f
CWNB0PB1   CNB0  CPB1  3.50f
CWNB0SS    CNB0  VSS   4.34f
CWNB1SS    CNB1  VSS   5.57f

* gated supply
CWDDSS     VVDD  VSS   111.62f

* bitlines
CWBLDD     BL    VVDD  2.29f
CWBLSS     BL    VSS   10.60f
CWBLBDD    BLB   VVDD  2.29f
CWBLBSS    BLB   VSS   10.61f

.ends mobilekey_column_wiring
