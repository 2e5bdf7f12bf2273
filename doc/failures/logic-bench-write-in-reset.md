# Register writes lost to the bus domain's reset

With the bench's register bus clock slowed from 100 to 50 MHz, the band override case locked in band 4 instead of the written band 3, and two calibration cases never started, in Icarus and by the same timing in Verilator. The bench wrote its first register 14 ns after reset fell, before the bus domain had released its own reset on the second `bus_clk` edge, so the register block ignored the write. The bench now waits three bus clock edges after reset before its first write; the cosimulation wrapper's bus master releases on the same reference edge as the register block, so it never writes early.
