* Third-order loop filter

.subckt loop_filter in vctrl vss

* zero resistor, 7.0 kohm for a 1.6 MHz crossover with Icp 250 uA, Kvco 165 MHz/V, N 28
xr1 in zero vss rppd w=1u l=26.98u

* zero capacitor, 85 pF in eleven 7.7 pF units
* The zero sits at 267 kHz, a fifth of the crossover, which leaves about 66 degrees of margin before the detector's 2 degrees of delay.
xc1a zero vss cap_cmim w=71.6u l=71.6u
xc1b zero vss cap_cmim w=71.6u l=71.6u
xc1c zero vss cap_cmim w=71.6u l=71.6u
xc1d zero vss cap_cmim w=71.6u l=71.6u
xc1e zero vss cap_cmim w=71.6u l=71.6u
xc1f zero vss cap_cmim w=71.6u l=71.6u
xc1g zero vss cap_cmim w=71.6u l=71.6u
xc1h zero vss cap_cmim w=71.6u l=71.6u
xc1i zero vss cap_cmim w=71.6u l=71.6u
xc1j zero vss cap_cmim w=71.6u l=71.6u
xc1k zero vss cap_cmim w=71.6u l=71.6u

* ripple capacitor, 1.05 pF
xc2 in vss cap_cmim w=26.4u l=26.4u

* third pole, 2 kohm into 1.31 pF plus the VCO's 0.25 pF control load
* The VCO now puts only 0.25 pF on vctrl, so C3 is placed here and sized to keep about the
* 1.5 pF behind R3 that the loop was designed with (pole near 55 MHz).
xr3 in vctrl vss rppd w=1u l=7.73u
xc3 vctrl vss cap_cmim w=29.5u l=29.5u

* estimated route, 60 um of Metal2
cw1 zero vss 5f

.ends
