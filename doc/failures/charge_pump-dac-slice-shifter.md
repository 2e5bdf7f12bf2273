# Charge pump DAC slices too slow through the resistor shifter

The first reworked DAC gave every binary slice its own sink and source cell with a static bit selector and a strobe pair, and drove the source strobe pairs from the resistor level shifter with twice the old gate load. In the tt run of the pump bench (`build/runs/pump/q_tt`, first version) code +16 gave 12.5 LSB and code -16 only 5.6 LSB, because the source gates settled over more than a nanosecond through the shifter's 14-square loads, and the sink gates, now 124 um of hv nmos on one lv inverter, cut the sink interval to 485 ps. The slices were kept for the next attempt and the switch drive was changed.
