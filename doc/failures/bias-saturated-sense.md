# Bias start-up sense stopped the loop's first step

The loop's oscillator run (`benches/loop.py`, tt) aborted with "Timestep too small" at 57 fs, on the npn that senses the delta-Vbe loop for the start-up kick. That npn sat at 11 mV across its collector and emitter once the bias was up, and the transient failed at a step of 5.743 ps while it passed at 5.74 ps. Both sense devices are now sg13_hv_nmos (8 um by 0.45 um), which pull the kick nodes to 5 mV at tt and 18 mV at slow, so the kick is fully off and the currents are unchanged (25.07 uA to the pump at tt, from an operating point run of the bias with its pump load).
