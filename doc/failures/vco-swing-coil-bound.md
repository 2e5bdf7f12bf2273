# Tank swing is bound by the coil at 3.7 mA

With every varactor and bank loss cut, the tank still gives only 0.11 to 0.33 V a side (`benches/vco.sp`, five corners), because the Q-10 coil alone is a 190 to 320 ohm differential resistance over the bands, so a fully switched 3.7 mA tail gives at most 0.22 to 0.38 V a side; the earlier reading of a loaded Q near 4 was wrong (the pair-off tank measured 0.7 to 0.75 of the coil's own Q). More swing needs more tail current than the 10 mW VCO budget allows, so the tail stays at 3.7 mA and the divider benches are driven at 110 to 330 mV a side.
