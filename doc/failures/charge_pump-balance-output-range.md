# Charge pump balance amplifier could not raise pgate at low vctrl

The first balance amplifier took its output from the drains of its input pairs. At vctrl 0.4 V only the pmos pair conducts, and its drain cannot rise above its own tail node, about 1.7 V at tt, while the up sources need pgate near 1.72 V, so the up current was 11.7% above the down current (old pump bench on the new pump, `build/runs/pump/t1`). Both halves of the amplifier now reach the output only through current mirrors, so pgate can swing to within a saturation voltage of either rail at any vctrl.
