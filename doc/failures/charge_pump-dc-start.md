# Charge pump DC start needs two node guesses

The pump alone, with vctrl held by `.ic` on the loop filter, left plain Newton for gmin stepping at every vctrl from 0.4 to 2.1 V (decks in `build/runs/charge_pump2`). The ideal 25 uA source into ibias and the bias diode's cascode loop send Newton far off from zero, and the dummy follower has no DC tie to vctrl. With `.nodeset v(ibias)=0.76` and the dummy node guessed at the vctrl preset, Newton converges at tt, slow and fast and under small option changes. The window is narrow, because an ibias guess of 0.70 V fails at tt and guesses of 0.74 and 0.80 V fail at fast.
