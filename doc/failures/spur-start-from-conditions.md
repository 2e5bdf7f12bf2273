# Spur bench started from initial conditions alone

The first ripple deck skipped the operating point (`uic`) and set only the filter and detector nodes, so the bias block's HBTs started at zero and the transient stopped at 75 fs with a time step too small in the delta-Vbe core. The deck now solves the operating point with the filter's three capacitors held at the lock voltage by `.ic`, which also starts the pump's balance loop where it sits at that control voltage.
