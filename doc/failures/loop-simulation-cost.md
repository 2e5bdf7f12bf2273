# Loop too slow for the settling run

A 20 ns probe of the first whole-loop deck (schematic, tt, by hand) cost about 25 ms of CPU a 5.74 ps step, so the 1.3 us settling run would have taken about 95 minutes against the 40 planned. Device evaluation took 85% of the time, and the divider (206 devices), the pump (130) and the detector (74) held most of the devices. The pump was cut to 79 devices, the divider's cells 2 to 4 became true single-phase flops (162 devices), and the VCO's varactors moved from the kit's rf form to its plain model, which halved the VCO's cost and moved no band by more than 0.14%. The loop now costs about 17 ms a step; the settling run's CPU time is recorded in the README.
