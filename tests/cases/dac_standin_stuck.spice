* Test stand-in for the dac cell (not a design): S1P is never switched in
* phase 2 (a missing decode). benches/dac_levels.sp must fail: the plate shows
* no step, so no settling time exists.
.subckt dac D DB PH1 PH1B PH2 PH2B VREFP VREFN VCM S1P S1N D2P D2N VDD VSS
.model swstand sw vt=0.9 vh=0 ron=1k roff=1e12
BENP ENP VSS V = min(v(PH2), v(D))
BENN ENN VSS V = min(v(PH2), v(DB))
S2 VREFN S1N ENP VSS swstand
S4 VREFP S1N ENN VSS swstand
S5 VREFP D2P ENP VSS swstand
S6 VREFN D2N ENP VSS swstand
S7 VREFN D2P ENN VSS swstand
S8 VREFP D2N ENN VSS swstand
S9 VCM D2P PH1 VSS swstand
S10 VCM D2N PH1 VSS swstand
.ends dac
