* Third-order loop filter

.subckt loop_filter in vctrl vss

* zero resistor, 7.0 kohm for a 1.4 MHz crossover with Icp 250 uA, Kvco 145 MHz/V, N 28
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
* The varactor load of 1.45 pF sits behind R3 and adds to C2 below the third pole, so C2 is
* cut from 2.5 pF to keep the sum, and the pole at 9.4 MHz, where they were planned.
xc2 in vss cap_cmim w=26.4u l=26.4u

* third pole, 2 kohm into the VCO's varactor load
* C3 is the varactor load alone (1.45 pF at tt, 1.29 to 1.68 pF over the corners), so no capacitor
* is placed here and R3 drops from 10 to 2 kohm to keep R3 C3 near 3 ns.
xr3 in vctrl vss rppd w=1u l=7.73u

* estimated route, 60 um of Metal2
cw1 zero vss 5f

.ends
