# Tracking on the varactor's foot

At tt the band whose low end lies closest under the triangle's bottom is band 1, which reaches 3.4787 GHz at 0.4 V against the triangle's 3.4825 GHz. The loop then runs the triangle's bottom at 0.45 V, where the varactor's curve flattens: the model's Kvco there is 62 MHz/V against 160 MHz/V at the lock point of the band that calibration picks, and the crossover falls to 0.65 MHz. A linear loop already leaves 100 ppm at 0.825 MHz, and the case tracks the triangle within 116 ppm.

| Case at tt | Control range in lock (V) | Kvco (MHz/V) | Bandwidth (MHz) | Tracking, 8 cycles (ppm) | Through the 200 kHz low-pass (ppm) |
|---|---|---|---|---|---|
| foot, band 1 | 0.454 to 0.690 | 62.3 to 106.5 | 0.652 to 1.061 | 115.9 | 44.3 |
| edge, band 3 at its window's end plus drift | 1.591 to 1.747 | 141.8 to 172.5 | 1.394 to 1.683 | 63.3 | 14.6 |

Both rows come from the model bench at tt (`python3 benches/loop.py --bench model --corner tt --parallel 2`, ended 2026-12-22 01:58 UTC, commit 4cdffb0, extracted `div2_cml`). The worst point of the foot case lies at 21.6 us, 16 us into the triangle, so it is the bandwidth and not the start of measuring that sets it.

Calibration never puts the loop there. The band search picks band 3 at tt, whose lock window runs from 0.86 to 1.66 V, and temperature moves the lock point by 38 to 48 mV. Only a band forced over `BAND` with `band_override` reaches the foot. The bench therefore keeps the case, prints it apart from the tracking row, and `signoff/pending` lists it as `spread_tracking_foot`.

The fix belongs to the VCO or the logic. Either the varactor's foot moves below 0.4 V, the bottom of the control range, so that Kvco stays above about 130 MHz/V wherever a band can run the triangle, or the loop leaves the foot by recalibrating, for which the logic would need to sense that vctrl sits near the bottom of its range. Until one of them lands, the foot case stays a listed miss.
