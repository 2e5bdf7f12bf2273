# Settled phase error at slow on the replica-DAC pump

With the replica-DAC pump (never committed, so its netlist is lost) and the QNC trim at 23, the behavioural settling run at slow (hand run of `benches/loop.py --bench loop --corner slow --settle-only`, ended 2026-12-21 05:57 UTC, extracted `div2_cml` in the fitted blocks) started 298.7 ps late and settled to 128.9 ps with 0.38 ps of drift, over the 100 ps limit of the settled phase error, where the same run on the earlier pump settled to 58.7 ps. The drift shows a settled offset rather than a slow tail, and the fit at slow gives up 237.0 uA against down 226.5 uA at vmid, a 4.5% mismatch, where the earlier pump gave 218.0 uA and 225.4 uA. The offset was not fixed here, because it belongs to the pump, and the earlier pump stays in `circuits/`.
