# Charge pump mirror ratio set by finger count, not total width

The first tt run of `benches/charge_pump.sp` gave 167 uA down instead of 250 uA and an up current far off its ratio. The bias diode used 1 um fingers and the output devices 4 um fingers with the same total width ratio, so narrow-width effects moved the ratio by several percent, and the diode sat at 0.75 V drain voltage against 0.3 V under the switches. Every mirror in the pump now repeats the diode's finger width and sets its ratio by finger count, and a dvdd-gated series device puts the diode's drain at the same 0.3 V as the sinks.
