# Bias Vbe cell over the HBT collector limit

The first cut of the bias put 1.79 V across q3 at tt (its base voltage plus the gate drive of the follower m3), above the 1.6 V collector-emitter limit of npn13G2. A 36 kohm rppd between the pmos source and the collector now drops 0.6 V, so the largest HBT collector-emitter voltage is 1.27 V at tt and 1.50 V at the fast corner (q2, 2.625 V, -40 C). The bench prints it as hbt_vce_max_v.
