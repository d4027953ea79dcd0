* Test stand-in for the dac cell (not a design): ideal switches with the
* plate levels of cells/dac.spice and a known on-resistance, so each plate
* settles as one RC. The reference paths to S1P/S1N have RS1 and RS2 as set
* by the including test (.param rs1 rs2); D2 paths and VCM switches 1 kohm.
* With the bench's 1 pF MIM load the settling to 50 uV of a 0.5 V step is
* ln(1e4) = 9.21 time constants after PH2's 50 % rise (the switch's threshold).
.subckt dac D DB PH1 PH1B PH2 PH2B VREFP VREFN VCM S1P S1N D2P D2N VDD VSS
.model swstand sw vt=0.9 vh=0 ron=1 roff=1e12
BENP ENP VSS V = min(v(PH2), v(D))
BENN ENN VSS V = min(v(PH2), v(DB))
* D = 1: S1P to VREFP through rs1, S1N to VREFN through rs2
S1 VREFP P1 ENP VSS swstand
R1 P1 S1P {rs1}
S2 VREFN P2 ENP VSS swstand
R2 P2 S1N {rs2}
* D = 0: S1P to VREFN through rs2, S1N to VREFP through rs1
S3 VREFN P3 ENN VSS swstand
R3 P3 S1P {rs2}
S4 VREFP P4 ENN VSS swstand
R4 P4 S1N {rs1}
S5 VREFP P5 ENP VSS swstand
R5 P5 D2P 1k
S6 VREFN P6 ENP VSS swstand
R6 P6 D2N 1k
S7 VREFN P7 ENN VSS swstand
R7 P7 D2P 1k
S8 VREFP P8 ENN VSS swstand
R8 P8 D2N 1k
S9 VCM P9 PH1 VSS swstand
R9 P9 D2P 1k
S10 VCM P10 PH1 VSS swstand
R10 P10 D2N 1k
.ends dac
