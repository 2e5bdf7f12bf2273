# Detector outputs slowed by their route to the pump

With the estimated routes of `circuits/wires.spice` in place, 150 um of Metal3 (19.5 fF) on each of `up`, `upb`, `dn` and `dnb` beside the pump's own inputs, the detector's 1u/2u output inverters no longer gave the pulse shapes the pump was designed with. At tt the pump bench's reset charge went from 6.98 to 11.58 fC (-0.27 to -11.54 fC at vctrl 1.25 V), and in the detector bench the least up pulse at half supply fell from 176 to 142 ps, the skew between `up` and `upb` at the falling edge grew from 9.0 to 31.0 ps, and the net width at 100 ps of offset grew by 38 ps on either side, because the short reset pulse no longer reached full swing.

The four output inverters are now 2u/4u in two fingers, driven by the same 1u/2u pass gate and 1u/3u inverter. At tt that gives a least up pulse of 179 ps, a falling skew of 11.6 ps, net widths within 5 ps of the unloaded detector, and a reset charge of 7.59 fC, 0.6 fC over the unloaded figure and still over the 6 fC target, which stands in `signoff/pending`. The detector's power rises from 0.065 to 0.089 mW. (Hand runs at tt, 2026-12-22: `benches/run_deck.sh tt benches/pfd.sp` and `signoff sim signoff/tonal_sweep.toml pump --corner tt`, schematic.)
