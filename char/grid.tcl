# The loads run from 2 fF, about half the smallest input, through 50 fF, the
# FO4 load of an x2 to x4 cell with 5 to 15 fF inputs, to 200 fF, four such
# loads. The transitions (ns, full ramp) run from 10 ps, a sharp edge, to
# 1.2 ns. inv_1 and dff_tspc_2 go beyond that at 200 fF (1.62 and 1.63 ns
# at ss), so their max_capacitance is the load where the worst transition
# reaches 1.2 ns.
namespace eval grid {
    variable transitions {0.01 0.025 0.05 0.1 0.2 0.5 1.2}
    variable loads {0.002 0.005 0.012 0.025 0.05 0.1 0.2}

    variable clock_transitions {0.025 0.1 0.5}
    variable data_transitions {0.025 0.1 0.5}

    variable pin_transition 0.1             ;# ns, pin capacitance ramps
    variable pin_load 0.05                  ;# pF, on the outputs meanwhile
    variable constraint_load 0.05           ;# pF, on Q in setup, hold and pulse runs
}
