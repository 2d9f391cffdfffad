# Temperature falls back to 27 C after reset

A sweep that set the temperature with `set temp` in the control section and then used alterparam and reset simulated every point at 27 C, which showed up as pfet V_SG values identical to those of the 27 C sweep. reset rebuilds the circuit from the netlist and its options. The temperature of a corner must therefore come from a `.temp` line in the deck, or from an `option temp` line repeated after each reset.
