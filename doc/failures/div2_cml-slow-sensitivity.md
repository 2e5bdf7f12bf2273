# Drawn divider short of swing at the slow corner

The first drawn divider needed 109 mV a side at 4.1 GHz at the slow corner before it halved every cycle, against the VCO's least swing of 110 mV, where the schematic without wire estimates needed 79 mV. The shunt caps halved the tank swing at the clock bases, and the clock lines ran 72 um from caps at one end of the block, which added about 10 fF to each base node. The shunt caps are gone, and the coupling caps and clock bias resistors now sit on the axis between the latches with 41 um clock lines, so the extracted block divides down to 64 mV at the slow corner (bench `div2`, `signoff sim`).
