# Divider-domain reset missed at time zero in the cosimulation

The first version of the falling-edge reset release drove the domain's reset from an inverter after a flip-flop that cleared on reset. In Verilator that inverter's output was already high when the simulation started, so the `fdiv` flip-flops saw no reset edge at time zero, the modulus pins stayed at 0 until the divider's power-up edge, and the model's divider stand-in loaded a count of 32 and made its first counted edge at 19.9 ns instead of 8.7 ns. The flip-flop now holds the reset itself and is set by it, so the reset reaches the domain as an edge in the first evaluation; a plain Verilator bench that holds `reset` from time zero shows the modulus 13 at 1 ps.
