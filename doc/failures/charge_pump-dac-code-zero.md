# Charge pump DAC copies slew too slowly out of code 0

At code 0 no current flowed through the DAC's pmos diode and nmos copy, so their gates drifted off, and code +1 delivered 0.2 LSB instead of 1 in the tt run of `benches/charge_pump.sp`. At 15.6 uA the copies needed about 9 ns to slew back, longer than the 6 ns between the code change and strobe. One LSB now always flows through the copies, and 0.8 LSB of it is taken out again ahead of the steering pairs, so their common nodes also keep a small current and stay near their working voltage.
