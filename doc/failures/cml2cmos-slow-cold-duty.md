# Converter duty cycle over 55% with slow models at -40 C

With slow transistors at -40 C and vdd at 1.14 V (`slow_cold`), the `divider` bench gave the converter a duty cycle of 55.5% in band 0 at vctrl 2.1 V (3.66 GHz at the tank), against 45 to 55%, and 55.8% once the route loads of `circuits/wires.spice` were added. Probing the stages in that case showed where it came from. The self-biased first stage (1.5u/3u) swung only 0.33 to 0.81 V, so the 1u/2u second stage never reached its rails (0.17 to 1.09 V) and sat with its mean 50 mV above the next stage's trip point. Both phases stretched their high time alike, so the cross-coupled restore pair, which only pulls the two phases apart, could not take the error out, and the output kept it.

Trimming the second stage's pmos showed how marginal that stage was: 1.9, 1.8 and 1.5 um gave 52.7, 49.4 and 38.0% at `slow_cold`, about 3% for each 0.1 um. The second stage is now 1.5u/3u and the first 2u/4u, so that the first keeps its swing (0.31 to 0.81 V) while it drives the larger second stage. The second stage then swings 0.05 to 1.13 V into the unchanged third stage, with its mean within 2 mV of the first stage's, and the duty cycle stays within 49.6 to 50.8% at tt, slow, fast and the four crossings, over every band at both control ends and vmid. The converter draws 0.24 mA instead of 0.21 mA at `slow_cold` in that case. The stage is also less sensitive now: 10% less or more pmos width in the second stage gives 49.2 and 52.5% in the same case, where 5% less moved the old stage by 3.1%. (Hand runs of the `divider` bench on 2026-12-22, schematic converter with the extracted `div2_cml`. `doc/crossings.md` tables them by corner.)
