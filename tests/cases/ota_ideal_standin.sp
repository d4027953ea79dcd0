* Test stand-in for ota1 in benches/ota1_dc.sp: NOT a design. An ideal
* differential amplifier with a known gain, to test the deck's gain extraction.
* vod = A*vid in the middle; beyond |vod| = 0.395 V on the side named by the
* parameters, the slope changes to apos (vod > 0) or aneg (vod < 0).
.param a0 = 1000 apos = 1000 aneg = 1000
.subckt ota_ideal INP INN OUTP OUTN VOCM IB PH1 PH1B PH2 PH2B RUN VDD VSS
BOD vod 0 V = { (a0*v(INP,INN) > 0.395) ? 0.395 + apos*(v(INP,INN) - 0.395/a0) :
+ ((a0*v(INP,INN) < -0.395) ? -0.395 + aneg*(v(INP,INN) + 0.395/a0) : a0*v(INP,INN)) }
BP OUTP 0 V = { v(VOCM) + v(vod)/2 }
BN OUTN 0 V = { v(VOCM) - v(vod)/2 }
RIB IB VSS 100k
.ends ota_ideal
