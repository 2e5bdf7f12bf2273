# Bias Vbe cell held off by its own start-up

In the temperature sweep of `benches/bias.sp` at tt, the operating point at 27 C came back with ibias_cp at 86 uA and the Vbe over R cell's base at 0.14 V. The start-up kick was a short, strong nmos that pulled ctat_gate almost to ground, which left the follower m3 no drain voltage, so it could not lift the base of q3 and the kick never let go. Both kick devices are now 0.3/8 um (about 10 uA), which holds ctat_gate near a diode drop below avdd, and the cell starts at every corner from an enable edge and from a 2 us supply ramp.
