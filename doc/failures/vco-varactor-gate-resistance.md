# Varactor gate resistance held the tank Q down

An AC sweep of one 118 um `sg13_hv_nmos` varactor at 3.5 GHz gave a Q of 5 in every state, and five 24 um devices in parallel gave a Q of 21, because the kit adds a fixed gate resistance (RGO, 35 ohm) to each device whatever its finger count. With the pair off, the varactors then cost about a third of the tank's parallel resistance. Each varactor is now made of 22 um, four-finger devices (Q near 25), which adds about 35 PSP devices to the VCO and about a tenth to the loop's evaluation cost.
