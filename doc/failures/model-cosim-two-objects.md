# Two cosimulation objects in one loop run

The first behavioural loop, with both the logic and the divider stand-in built by vlnggen, crashed ngspice with a segmentation fault before the first time step, after the warning "Duplicate value 1 in cm_irreversible()". Every d_cosim instance declares itself irreversible with the same default value, which ngspice-45 does not accept twice. With `irreversible=2` on the divider the run went through, but the settled residual came out at 6.5 ns, because every vlnggen object names its model `Vlng` and d_cosim loads each one with RTLD_GLOBAL, so the second object ran the first one's code. The divider stand-in now runs in Icarus through `ivlng` with `irreversible=2`, and the logic is the only Verilator object in a run.
