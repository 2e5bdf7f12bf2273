# VCO varactor on thin oxide cannot span the control range

A C-V sweep of `sg13_lv_nmos` (rfmode=1, gate AC-coupled, channel on vctrl) at tt showed the capacitance step at vctrl = Vg - Vt(vctrl), so a gate bias of 0.9 to 1.5 V only moves the step from 0.45 to 1.0 V of vctrl. The gate bias must stay within 1.32 V of both ends of the 0.4 to 2.1 V control range, swing included, which pins it between about 0.95 and 1.5 V, and the body effect raises Vt by a further 0.1 to 0.2 V at high vctrl. Above vctrl = 1.1 V no thin-oxide slice can switch, so Kvco fell to the overlap term alone (under 10 MHz/V). The varactors are now `sg13_hv_nmos` (l = 0.45 um, first rfmode=1, later the plain model, which moves no band by more than 0.14% and halves the VCO's simulation time) with gates biased from 1.4 V to avdd, plus an `sg13_hv_pmos` slice for the top of the range. At tt this holds Kvco between 123 and 153 MHz/V from vctrl 0.7 to 2.0 V in the band that holds 3.4825 GHz, with every thick gate oxide under 2.41 V (`benches/vco.sp`, tt and fast).
