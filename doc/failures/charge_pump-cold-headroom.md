# Charge pump runs out of headroom with slow models cold

With slow models at -40 C the pump bench finds no transient operating point at vctrl 0.4 and 2.1 V (`build/runs/pump/fin2_cold`), and a plain `op` there shows the balance loop at its rails, pgate 2.28 V at 0.4 V and 0.07 V at 2.1 V (`build/runs/pump/opA_cold`). The down switches are gated at dvdd, 1.14 V, which leaves the 160-finger sink too little drain voltage at 0.4 V, and the up switches' on level from the resistor shifter, about 1.2 V there, makes them cascodes whose source needs more than avdd at 2.1 V. At the slow corner (125 C) the same on level leaves the up source near 0.1 V of drain voltage and the up current 3.3 to 3.7% below the down current. This is not fixed; it needs switch gates driven near the rails at both ends, with edges that settle as fast as the shifter's.
