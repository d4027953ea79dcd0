# Reference DAC: how it works

This text stood at the head of `cells/dac.spice`; the cell now opens with its title only.

```
dac: switched 1-bit reference DAC of docsdm (feedback of v to int1 and int2).
Ports: D DB PH1 PH1B PH2 PH2B VREFP VREFN VCM S1P S1N D2P D2N VDD VSS
  D, DB   comparator decision v (D high means v = +1) and its complement,
          both held through phase 2 (they change only in phase 1).
  S1P/S1N bottom plates of int1's 1 pF sampling capacitors Cs1 (2 x 0.5 pF).
  D2P/D2N bottom plates of int2's 0.2 pF DAC capacitors Cd2.

Plate levels (the DAC's switches only; "off" means the DAC leaves the plate
to the integrator's own switches):
  plate | phase 1 (PH1)  | phase 2, D = 1 | phase 2, D = 0
  S1P   | off (int1: INP)| VREFP          | VREFN
  S1N   | off (int1: INN)| VREFN          | VREFP
  D2P   | VCM            | VREFP          | VREFN
  D2N   | VCM            | VREFN          | VREFP
So Cs1 carries a1*(x - v) into int1 and Cd2 carries b2*v into int2 with a
defined phase-1 level (VCM), never a v[n] - v[n-1] difference.

Decode (static CMOS, one gate deep for both halves of every switch):
  ENP  = PH2 and D  = NOR(PH2B, DB)    drives the NMOS halves of the VREF-to-"D" switches
  ENPB = not ENP    = NAND(PH2, D)     drives their PMOS halves
  ENN  = PH2 and DB = NOR(PH2B, D)
  ENNB = not ENN    = NAND(PH2, DB)
Break before make: with PH2 low (PH2B high) all four enables are off
whatever D is, and D only changes then; the VREFP and VREFN paths to one
plate are decoded from D and DB under the same PH2, so they are never both on.
The VCM switches of D2P/D2N are driven by PH1/PH1B directly; PH1 and PH2
never overlap (clkgen), so VCM never meets a reference on a plate.
The DAC opens on PH2, not PH2E: the integrators open the plates' other
side on the early phase first, so the DAC's own charge injection (up to
16 mV on a 0.2 pF Cd2 plate at ss_hot in dac_levels) comes after the
charge transfer has ended.

```
