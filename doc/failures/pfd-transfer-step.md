# Transfer step of 20 ps around zero offset

With 2 um flip-flop stacks, the tt transfer from `benches/pfd.sp` read -127 ps at -0.1 ns, -7 ps at 0 and +118 ps at +0.1 ns, a gain near 1.45 within 30 ps of lock. The reset NOR has two series PMOS devices and switched about 35 ps sooner when one input had already fallen than when both fell together on slow edges, and the short trailing output pulse did not reach full swing. Wider stacks (4 um) for sharp edges, a stronger reset of the arm nodes and a stronger inverter on the complementary output path brought the error to within 11 ps of the offset from -2 to +2 ns, at the price of a 176 ps minimum pulse instead of 150 ps.
