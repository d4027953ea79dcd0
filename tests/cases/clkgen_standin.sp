* clkgen_standin: known-answer stand-in for the clkgen benches' measurements.
* Not a design: ideal sources in place of clkgen and wake, with edges at chosen
* times, so that a bench's measurement code can be checked against figures
* worked out by hand.
* Timing (clock of benches/interface.sp, no load on CLK: CLK's 50 % points are
* at tclk/2 + 0.5 ns + k*tclk rising and tclk + 0.5 ns + k*tclk falling):
*   edge start after the CLK edge's start, 1 ns transitions (50 % at +0.5 ns):
*   PH2E falls +1.0, PH2 falls +2.2, PH1E rises +5.0, PH1 rises +6.0   (CLK rise)
*   PH1E falls +1.0, PH1 falls +2.0, PH2E rises +4.5, PH2 rises +5.5   (CLK fall)
*   CKC rises +5.7, falls +1.7 (1 ns transitions)
* so nonoverlap_ns = 2.5 (PH2E rising - PH1 falling), early_ns = 1.0 (phase 1;
* phase 2 leads by 1.2), ckc_lag_ns = -0.3, ckc_fall_lag_ns = -0.3,
* ckc_gap_ns = 2.8 (PH2E rising - CKC falling).
* Complements: PH1B 0.1 ns after PH1, PH1EB with PH1E, PH2B 0.15 ns before PH2,
* PH2EB 0.2 ns after PH2E with 2 ns transitions: bskew_ns = 0.2,
* tedge_min_ns = 0.8, tedge_max_ns = 1.6.
* Phases start at the 4th CLK rise (k = 3, after PD falls at 1 us); RQ rises
* (50 %) at 13.5005 us, after the 32nd CLK rise following PD (k = 34 at
* 13.4771 us): run_cycles = 32. RQ falls in each PD pulse of the bench and
* rises again 32 CLK rises after each release: at 30.680 us (k = 78 at
* 30.6641 us) and at 45.920 us (k = 117 at 45.8984 us). VDD current (all in
* clkgen): 1 uA until 1 us, then 7 uA: ipd_ua = 1, idd_ua = 7. In PD all
* phases, CKC and RQ are low, B high: pd_ok = 1.
.subckt clkgen CLK PD PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB CKC VDD VSS
.param k0 = 3
.param trs = {tclk/2 + k0*tclk}
.param tfs = {tclk + k0*tclk}
.param s2ef = 1n
.param s2f = 2.2n
.param s1er = 5n
.param s1r = 6n
.param s1ef = 1n
.param s1f = 2n
.param s2er = 4.5n
.param s2r = 5.5n
.param sckr = 5.7n
.param sckf = 1.7n
* phase 1 signals: high from the CLK rise's start + s..r to the CLK fall's + s..f
VP1 PH1 VSS PULSE(0 {vdd} {trs+s1r} 1n 1n {tfs+s1f-trs-s1r-1n} {tclk})
VP1B PH1B VSS PULSE({vdd} 0 {trs+s1r+0.1n} 1n 1n {tfs+s1f-trs-s1r-1n} {tclk})
VP1E PH1E VSS PULSE(0 {vdd} {trs+s1er} 1n 1n {tfs+s1ef-trs-s1er-1n} {tclk})
VP1EB PH1EB VSS PULSE({vdd} 0 {trs+s1er} 1n 1n {tfs+s1ef-trs-s1er-1n} {tclk})
VCK CKC VSS PULSE(0 {vdd} {trs+sckr} 1n 1n {tfs+sckf-trs-sckr-1n} {tclk})
* phase 2 signals: high from the CLK fall's start + s..r to the next CLK rise's + s..f
VP2 PH2 VSS PULSE(0 {vdd} {tfs+s2r} 1n 1n {trs+tclk+s2f-tfs-s2r-1n} {tclk})
VP2B PH2B VSS PULSE({vdd} 0 {tfs+s2r-0.15n} 1n 1n {trs+tclk+s2f-tfs-s2r-1n} {tclk})
VP2E PH2E VSS PULSE(0 {vdd} {tfs+s2er} 1n 1n {trs+tclk+s2ef-tfs-s2er-1n} {tclk})
* PH2EB: 2 ns transitions whose 50 % points are 0.2 ns after PH2E's
VP2EB PH2EB VSS PULSE({vdd} 0 {tfs+s2er-0.3n} 2n 2n {trs+tclk+s2ef-tfs-s2er-2n} {tclk})
IDD VDD VSS PWL(0 1u 1u 1u 1.001u 7u)
.ends clkgen

.subckt wake CLK PD RQ VDD VSS
.param trun2 = 30.68u
.param trun3 = 45.92u
VRQ RQ VSS PWL(0 0 13.5u 0 13.501u {vdd} 16.02u {vdd} 16.021u 0 {trun2} 0 {trun2+1n} {vdd} 31.52u {vdd} 31.521u 0 {trun3} 0 {trun3+1n} {vdd})
.ends wake
