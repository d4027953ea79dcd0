# coef: device bypass scattered int1's steps

**Failure.** Eight runs of coef at tt that differed only in neutral details
gave coef_err_pct from 0.044 % to 0.417 %. In four of them ota1, int1_sc and
bias came from their schematics and in the other four from their own
extractions. Each set ran the dac four ways (schematic, schematic with lumped
plate capacitance, extraction with only the capacitance to fixed nodes, whole
extraction). b1 stayed between 0.19970 and 0.19993, but a1 ranged from 0.19902
to 0.20004. The figure therefore followed a1.

**Cause.** The simulator's device bypass (`bypass=1` in benches/interface.sp)
was the cause, not the circuit and not the fit. Around the fit, int1's steps
scattered by 111 to 158 uV rms, which is 0.1 % to 0.2 % of a 70 mV or 130 mV
step. This scatter was white, with a lag-1 autocorrelation between -0.21 and
+0.02. It did not repeat from one period of the square wave to the next,
although y1 and the decisions did. No added regressor explained it (y1[k],
y2[k], v[k-1], x[k-1] or the previous step). int2's steps scattered by 28 to
58 uV. Over the fitted cycles x and v correlate by 0 to 0.33, which widens a1's
error by at most 6 %, so the collinearity of x and v is not the cause. The
input's share of a step is 30 mV and the reference's 100 mV, so the same scatter
moves a1 about three times as much as b1.

The deck as it stood (48 fitted cycles) was then run on the present
configuration (signoff/docsdm.toml, with ota1, int1_sc and bias from their own
extraction) with only the solver changed. Each row is one `signoff sim ...
coef --corner tt` on a scratch copy of the configuration or the deck:

| solver | int1's scatter | a1 | a1's standard error |
|---|---|---|---|
| bypass, reltol 1e-3 (as before) | 181 uV | 0.19955 | 0.093 % |
| bypass, reltol 3e-4 | 90 uV | 0.19980 | 0.044 % |
| bypass, reltol 1e-4 | 33 uV | 0.19998 | 0.016 % |
| no bypass, reltol 1e-3 | 11 uV | 0.20000 | 0.005 % |

Bypass reuses a device's last evaluation while its terminal voltages move by
less than the tolerances. int1's summing nodes move by millivolts, so the
charge of ota1's large input pair is likely to be left stale from one time
point to the next. That reading has not been traced device by device.

**Fix.** benches/coef.sp sets `.option bypass=0` after the shared interface.
Because the steps are now clean, the fit reads 24 cycles (two periods of the
square wave) instead of 48, and the deck ends 24 cycles sooner. The new deck
took 6 min 50 s of CPU against 8 min 26 s for the old one, with the two run side
by side on a loaded machine. Over the old 88 cycles, the run at reltol 1e-4 took
11 min 21 s of CPU and the one without bypass 9 min 58 s, each beside one other
run, so reltol 1e-4 costs more and leaves three times the scatter.

benches/coef.py now also prints coef_se_pct, the larger standard error of the
two ratios, propagated from the residuals of both fits. The script fails when
coef_se_pct is above 0.05 % and coef_err_pct is below 1 %, because such a
figure could come from the scatter alone. A figure of 1 % or more is printed
however noisy the fit. Under the old solver, all eight records fail this test
(coef_se_pct 0.058 % to 0.082 % over 48 cycles).

## Figures after the fix

The eight setups were run again at tt from their recorded netlists (each run's
own run.sp and cells.spice, which still held the dac's plate estimates of that
day) in ngspice, with the deck's two changes made in each. The figures before
are the old fit over 48 cycles with bypass, and those after the new fit over 24
cycles without it. a1 now lies between 0.19997 and 0.20003 and b1 between
0.19987 and 0.19994.

| core | dac | a1 before | a1 after | coef_err_pct before | coef_err_pct after |
|---|---|---|---|---|---|
| schematic | schematic | 0.20004 | 0.20003 | 0.160 % | 0.129 % |
| schematic | lumped | 0.19962 | 0.20001 | 0.097 % | 0.123 % |
| schematic | fixed nodes | 0.19997 | 0.20002 | 0.136 % | 0.128 % |
| schematic | extracted | 0.19902 | 0.20001 | 0.417 % | 0.122 % |
| extracted | schematic | 0.19975 | 0.19998 | 0.044 % | 0.101 % |
| extracted | lumped | 0.19949 | 0.19998 | 0.170 % | 0.103 % |
| extracted | fixed nodes | 0.19970 | 0.19997 | 0.117 % | 0.097 % |
| extracted | extracted | 0.19997 | 0.19997 | 0.116 % | 0.099 % |

The remaining difference of about 0.025 % between the two cores lies in
b2/(2 a1 a2), which is 0.9987 to 0.9988 with the schematic core and 0.9990 with
the extracted one. coef_se_pct is 0.003 % to 0.013 % in every run. The present configuration, run with `signoff sim
signoff/docsdm.toml coef --corner tt`, reads a1 = 0.19998, b1 = 0.19988,
a2 = 0.71501, b2 = 0.28569 and coef_err_pct 0.101 % (coef_se_pct 0.009 %).

With the fault tests/faults/cd2_no_phase1_level.patch applied to a copy of the
project, coef_err_pct reads 64.5 % (b2 = 0.0655 against 0.2857, coef_se_pct
21.6 %), so the fault is still caught.
