# Latch case withdrawn by the detector

The first version of the case that stops the reference unseen by the reference domain forced only that domain's copy of `ref_lost`. When the reference returned, the loop's phase lay outside the detector's window, because the pump had held `vctrl` at vmid, and the detector declared the loss of lock. The sequencer therefore withdrew the triangle's permission before the watchdog released `ref_lost` 9 `fdiv` cycles after the return, so the case could not tell the latch from its absence and failed its check that the permission was still given. The case now also holds the detector flag low from the stop to the end of the case. With the latch removed in a scratch copy, the triangle then runs on all 100 checked cycles after the release.

Icarus 13.0 also refused to force `ref_lost_in_ref`, a variable driven by a module port, so the case forces the synchroniser's own output register (`ref_lost_to_ref.out`), which Verilator and Icarus both accept.
