# MMD bench has no operating point with slow models at 125 C

With slow transistors at 125 C and vdd 1.14 V, the `mmd` bench stops before its transient, at the slow corner and at `slow_fast_passives` alike. Both gmin steppings, source stepping and the transient operating point fail, and the run ends with "Transient op failed, timestep too small" after about 5 CPU seconds (`python3 benches/crossings.py`, 2026-12-22, slow at 02:20 UTC and `slow_fast_passives` at 02:15 UTC, `build/runs/crossings/slow/mmd` and `build/runs/crossings/slow_fast_passives/mmd`). The script's mended run with `.options rshunt=1e12` fails the same way, because the deck already carries that shunt. The divider itself has no resistor or capacitor of the kit, so the passives' corner plays no part, and the two settings give the same deck apart from the passives.

The bench ran at slow and `slow_fast_passives` on 2026-12-21 (09:14 and 10:02 UTC), before it carried the shunt and before it carried the route loads of `circuits/wires.spice`. Hand copies of the failing decks, cut to a 2 ns transient, tell the two changes apart (`build/runs/crossings/diag/mmd-op`, 2026-12-22 02:20 UTC):

| Deck at slow and at `slow_fast_passives` | Operating point |
|---|---|
| As the bench has it, with the shunt and the route capacitors | fails at both |
| Without the shunt, route capacitors kept | found by source stepping at both |
| With the shunt, route capacitors taken out | found by dynamic gmin stepping at both |

The route capacitors are open at DC and should not move the operating point itself, so their part in the failure suggests that the solver only just misses an operating point that exists. Why the two together defeat every stepping was not traced.

Whole hand runs of the bench without the shunt, at slow (02:35 UTC, 142 CPU s) and at `slow_fast_passives` (02:37 UTC, 140 CPU s), found their operating point and counted all 31 intervals right, with a 565 ps strobe, an `fdiv` delay of 280 ps and 0.31 mW (`build/runs/crossings/diag/mmd-noshunt`). The divider works at 125 C, so the failure lies in the bench's start and not in the counting.

The shunt was added for the cold crossing (`doc/failures/crossings-mmd-cold-operating-point.md`), where without it the bench has no operating point at -40 C, so removing it is not a fix. A static path on each storage node of the divider, which that note names as the other fix, may serve both temperatures (a nodeset taken from a run with the shunt did not help in `doc/failures/mmd-dc-dynamic-nodes.md`). No circuit was changed here.

## Fix

The bench's shunt is now 1e10 ohm, the value the loop decks use, instead of 1e12 ohm. With it the bench finds its operating point and counts all 31 intervals right at slow and at `slow_fast_passives` (`benches/run_deck.sh`, 2026-12-22 02:50 UTC, 565 ps strobe, `fdiv` delay 280 ps), and at `slow_cold` (02:29 UTC). The shunt leaks 12 pA at 1.2 V from each node, which moves no edge the bench measures.
