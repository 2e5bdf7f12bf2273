# Charge pump follower offset became up current

With a 100 uA-tail dummy follower beside the balance amplifier, an `op` of the pump at tt gave 257 uA idle up current against 251 uA down at vctrl 1.25 V and 266 against 252 uA at 2.1 V (`build/runs/pump/opp2`). The balance amplifier holds the dummy node 4 to 10 mV above vctrl, the follower's own offset differs from that, and the follower's transconductance turns the difference into a standing current that the balance loop has to supply from the up source. The follower now has 12.5 uA tails and the dummy node 20 pF to make up for its weaker drive, and the pump bench gives 1.2% at tt and 1.4% at fast over vctrl 0.4 to 2.1 V (`build/runs/pump/fin_tt`, `h_fast`).
