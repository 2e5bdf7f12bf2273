# MMD modulus latch too late at the slow corner

At the slow corner with a 1.9 GHz input, `benches/mmd.sp` gave `count_errors = 8`, each interval counting the previous value of m1 or m2 (12 counted as 14, 16 as 18 or 20).
The mod1 flop drove the latch enables, the strobe driver and the retiming gates directly, and a TSPC output can rise only while its clock is high, so mod1 reached barely 0.7 V before its clock fell and the latches opened late or not at all.
The mod1 load is now one small inverter and two light gates, a separate inverter drives the latch enables, and the latches are larger.
