# Spur bench balance across a charge step

In the first 30-run sweep, 6 runs stopped because the net charge fell as the divider lagged more. At tt sample 4 the search and measured runs were only 2.5 ps apart, so the slope between them was noise. At slow sample 1, with vctrl at the F = 1.0 lock point (1.49 V), a scan of the detector and pump showed the net charge a cycle rising by about 5 fC between 40 and 35 ps of divider lead and by only about 200 uA times the offset on either side, so a slope taken across that step was meaningless. The two runs now sit at least 8 ps apart, and where their slope lies outside 0.3 to 3 times the pump current, or the step to zero charge would exceed 30 ps, the measured run's tones stand as measured and `<setting>_balanced` prints 0 beside its net charge.
