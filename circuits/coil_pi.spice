* Centre-tapped tank coil

.subckt coil_pi a b ct

* windings, 0.5 nH a half, series R for Q = 10 at 3.5 GHz
la a a_loss 0.5n
ra a_loss ct 1.1
lb b b_loss 0.5n
rb b_loss ct 1.1

* substrate capacitance at each end
csa a 0 40f
csb b 0 40f

* inter-winding capacitance
cab a b 8f

.ends
