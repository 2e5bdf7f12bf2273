# Detector started on the wrong cycle

At +0.6 ns offset the first tt run of `benches/pfd.sp` settled with `dn` high for 7.4 ns each cycle, because the operating point left the `dn` flip-flop set at time zero, and a tristate detector keeps whichever branch it starts on while the two frequencies are equal. The bench now starts both flip-flops reset with `.ic` on their output nodes. A closed loop that starts on the wrong branch recovers by slipping one cycle.
