# Charge pump dummy follower lost at vctrl 0.4 V

With the first rail-to-rail follower, an `op` of the pump at tt with vctrl forced to 0.4 V left the dummy node at 0.68 V (probe deck in `build/runs/pump/op_tt`). The nmos pair is off at that level, and the pmos pair's 4/2 um nmos diode loads sat at 1.34 V, so the pmos inputs, gated at 0.4 V, were in triode and the follower had no gain. The loads are now 16/1 um, near 0.7 V, and in `op` probes of the kept pump (`build/runs/pump/opp3_tt`, `opp3_slow`, `opp3_fast`) the dummy node sits within 10 mV of vctrl from 0.4 to 2.1 V.
