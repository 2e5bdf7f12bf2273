# A fatal error that hung the cosimulation object

The first cosimulation object opened `logic_setup.mem` with `$fopen` to fail with `$fatal` when it was missing, and ngspice died with "double free detected" on every run, file present or not. The vlnggen shim frees its Verilator context at the end of set-up, so any system task that uses the context writes into freed memory; a `$fatal` reached through `$readmemh` hung ngspice instead, and a DPI function in a separate C++ file was left out of the shared object, which d_cosim then refused to load while ngspice still exited 0. The object now checks for the file and aborts with a message through inline C++ (`$c`), which touches no context, and Icarus builds of the wrapper keep `$fopen` and `$fatal`.
