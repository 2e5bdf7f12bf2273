# Converter duty cycle collapsed at 2 GHz

With two inverter stages and a restore pair half as strong as the stage drive, `benches/divider_chain.sp` at tt showed a 12.9% duty cycle at `out` for a 4.0 GHz, 0.3 V peak input, though no edge was lost. The self-biased first stage gave only about 0.45 V of swing, so the second stage never crossed fully and the restore pair held its own state. A third inverter stage now carries the restore pair at a third of the stage drive, which keeps the duty cycle between 49 and 52% from 3.0 to 4.0 GHz and 0.3 to 0.8 V peak.
