# Clock bias resistors too close together

The four rppd strips of the clock bias (15, 15, 16 and 24 um) were first placed at a 1.2 um pitch, which left 0.3 um between their EXTBlock and SalBlock shapes against the kit's 0.31 um (EXTB.b) and 0.42 um (Sal.b). The pitch is now 1.5 um, which leaves 0.6 um.
