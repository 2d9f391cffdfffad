# Operating point of the whole VCA

With all five cells in place, ngspice's operating point from zero failed at tt: Newton iteration, gmin stepping and source stepping all failed, and the 10 us transient that ngspice falls back on stopped mid-slew with SJIN at 1.66 V, the N half off and OA1's output stage carrying 48 uA on both sides. A power-up transient of the same netlist settles to the right state (SJIN at VMID, 0.24 uA per core device) in about 80 us, and Newton iteration converges when started from that state, so the circuit has one operating point and the failure is one of finding it. It comes from the bias generator's GNB and GPB drivers loaded by the control port: with either line held by an ideal source the plain operating point converges. Every bench therefore takes its operating point as the state 1 ms after the supplies are switched on (`optran 0 0 0 1u 1m 0`), which agrees with the state after 3 ms to within 1 uV on the core nodes.
