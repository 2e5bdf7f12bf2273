# Charge pump full-swing switch drivers made false current

Driving every pmos switch gate rail to rail from an avdd inverter (nmos from the dvdd signal, pmos from the shifter) left the rising edges slow, and the 2.5 V gate swing on 124 um of DAC source switches coupled an estimated 100 fC (45 fF of overlap times 2.5 V) into vctrl at each edge. In the tt run of the pump bench (`build/runs/pump/q_tt`, second version) code -16 still gave 5.9 LSB, the source gates fell 300 ps after strobe and rose 400 ps after it ended, and the up current read 281 uA against 249 uA down, because the switches' common node kept moving after each edge and its charge reached vctrl. The pump went back to the old switch drive and the old DAC, with a faster resistor shifter (half the load resistance, twice the tail) and the new balance loop, which gives 1.3% mismatch at tt over vctrl 0.4 to 2.1 V (`build/runs/pump/g_tt`).
