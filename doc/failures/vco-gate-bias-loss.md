# Fast varactor gate bias cost tank Q

With the gate bias resistors sized for a 2 ns time constant, the tank swing rose by only 3% after the varactor split, because a bias resistor behind a coupling cap three times the varactor's size costs Q at three times the rate of the gate node (Q near 16 at 2 ns). The resistors now give 6 ns, which raised the swing by about 10% at every corner; the lag-lead that this puts in Kvco near 25 MHz costs about 1 degree of margin at 1.5 MHz.
