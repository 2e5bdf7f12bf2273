# Detector and divider disturbed the start of a loop run

The first loop runs with the strapped logic showed vctrl rising by about 50 mV in the first nanosecond, although every filter node was preset to the lock voltage. The operating point had left the detector's up flip-flop set (`qbu` low), so the pump sourced current until the divider's first edge reset it. The divider also makes one edge at power-up (0.72 ns at tt), and with the reference held low until the run's start that edge holds the pump's down side on for about 8 ns. A reference that simply started one period early still left a 0.4 to 1 ns down pulse, which pulled C2 down by 70 mV and the oscillator's phase by about 100 ps before the first measured edge. The loop decks now preset `qbu` and `qbd` high, so the detector starts idle, and give the reference one clearing pulse that reaches the detector together with the divider's power-up edge, found in the prerun, so the detector is cleared with little more than its reset charge.
