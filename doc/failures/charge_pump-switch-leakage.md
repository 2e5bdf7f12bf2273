# Charge pump up switch leaks hot at vctrl 2.1 V

The up level shifter's off level sits about 0.7 V below avdd, so at vctrl 2.1 V the off pmos switch sees about 0.4 V of source-gate voltage. With the pump idle, 0.57 uA flows into vctrl at the slow corner and 4.1 uA with fast models at 125 C and avdd 2.375 V (`idle` in `build/runs/pump/fin_slow` and `fin2_hot`), which the loop turns into a static phase offset of up to about 120 ps. Raising the off level to 0.1 V below avdd (a 1.4-square top resistor) was tried only with the full-swing drivers that were later dropped, and the kept pump still has the leak. The fix is a top resistor near 1.4 squares with the load resistors raised to keep the on level, sized together with the switch edges, which set the reset-pulse charge.
