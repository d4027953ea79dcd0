# Bias cell: how it works

This text stood at the head of `cells/bias.spice`; the cell now opens with its title only.

```
bias: constant-gm (beta-multiplier) current reference with start-up and
power-down, and the VCM / VOCM reference string of docsdm.
Ports: VDD VSS PD VREFP VREFN IB1 IB2 VCM VOCM

Core: MN1 (W/L = 2) is a diode; MN2 is K = 4 such units with RB under their
common source; the PMOS mirror MP3/MP4 forces equal currents, so
  I = 2 / (un*Cox*(W/L)*RB^2) * (1 - 1/sqrt(K))^2,  gm(MN1) = (2/RB)*(1 - 1/sqrt(K)) = 1/RB
and the OTAs' gm (same kind of device, same currents ratioed) tracks 1/RB
of res_high_po. The current itself follows 1/(un*RB^2) (nearer 1/RB, as
the core sits in moderate inversion): schematic runs of benches/bias_dc.sp
give IB1 = 6.97 (ss_cold), 9.55 (ss_hot), 9.96 (tt), 10.35 (ff_cold) and
13.84 uA (ff_hot), that is 0.70x to 1.39x of typical.
Branch current 2.5 uA at tt; IB1 and IB2 are each four PMOS units of the
mirror (4 x 2.5 = 10 uA at tt), SOURCED into the OTAs' IB diodes, so the
cell draws 25 uA from VDD at tt (core 5.3 uA) and at most 35 uA (ff_hot).
Not cascoded: with L = 4 um the current moves by 0.40-0.75 % over the
corners across IB = 0.5-0.8 V, and a cascode would leave no headroom at 1.62 V.
Start-up: the core also has a zero-current state (a copy with XMSI removed
stays below 0.1 nA). While NG is low, the weak leg XMSP1/XMSP2 holds X high and
XMSI pours current from PG (the PMOS diode) into NG; once NG carries the
core current XMSD pulls X down and XMSI is off (Vgs < 0). The leg then
draws about 0.2-0.3 uA, counted in the core current (0.6-0.9 us to start).
Power-down (PD high): PG to VDD (every PMOS off, IB1/IB2 source nothing),
NG to VSS, X to VSS (start-up off, and its weak leg is gated by PD). No DC
path from VDD is left: leakage only (0.02 nA at ss_cold to 60 nA at ff_hot).
Reference string: ten equal res_high_po units of about 5 kohm from VREFP to
VREFN (50 kohm, 10 uA drawn from the references while converting; an NMOS
switch at the VREFN end opens it in power-down, doc/notes/bias-string-pd.md):
  VCM  = VREFN + 5/10 (VREFP - VREFN) = 0.90 V, Thevenin 12.5 kohm
  VOCM = VREFN + 3/10 (VREFP - VREFN) = 0.80 V, Thevenin 10.5 kohm
Each tap has 0.5 pF of MIM to VSS: tau about 10-15 ns from the taps, so a
one-sided kick of 50 fC (0.2 pF Cd2 plate moved 0.25 V) is 64 mV and comes
back within 0.1 mV in 84 ns at tt and 111 ns at ss_hot (bias_dc), inside
one 195 ns phase. The modulator's kicks come in P/N pairs that cancel
(VCM is the references' midpoint), leaving only switch charge injection.

```
