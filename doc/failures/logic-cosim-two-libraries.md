# Two d_cosim libraries in one deck

The behavioural loop needs the logic and the dividers as two d_cosim instances. With both at the default `irreversible=1` ngspice warned about a duplicate value and crashed before the first step. With the dividers in Icarus the run went through but the Icarus shim reported time reversals after truncated steps. With the dividers as a second Verilator library both libraries define the same `Vlng` classes, and d_cosim opens them with RTLD_GLOBAL, so the second one's calls could bind to the first.

Fix: the divider instance gets `irreversible=2`, and its library is relinked with `-Wl,-Bsymbolic` so that it calls its own code. ngspice 45 still crashes while tearing the two instances down after the run, so the run script reads the figures from unbuffered output and fails if any is missing.
