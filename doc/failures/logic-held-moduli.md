# Held moduli after reset

The divider-side reset was released by two flip-flops on the rising `fdiv` edge, and the modulus and its code passed two more registers, so after reset the pins held the modulus at 14 with code 0 for four intervals after the first counted divider edge, and the MASH then started from zero residues. Those intervals added about 40 ps of lag each that no code cancelled and the MASH never paid back, so every preset loop run started about 200 ps later than placed. The reset of the `fdiv` domain is now released by one flip-flop on the falling `fdiv` edge, and the modulator resets to its own state three undithered steps after zero residues, so the pins carry the MASH's own moduli and codes from reset (13, 15, 14, 14, 13 with codes 0, -14, 2, 3, 5 at N = 27.86 and trim 16). The bench case "modulator start after reset" now finds the phase less the code's phase within 0.06 input periods (0.054 with the default trim 23) from the first edge, and the transistor prerun at tt shows the MASH's second modulus and first code on the pins right after the first counted edge.
