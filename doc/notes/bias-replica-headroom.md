# Replica loops at ss, -40 C, 1.62 V

The first replica loops held each replica's source at EN_REF or EP_REF as a follower and sensed that source, with a PMOS-input driver at EN_REF and an NMOS-input driver at EP_REF. At ss, -40 C and 1.62 V a pfet_01v8 needs 1.0 to 1.15 V of VSG, which left 20 mV across the tail of the PMOS-input driver and 7 mV between drain and source of the NMOS-input pair. The replicas now have their sources on the divider taps and their drains on a resistor to VM_REF, and both drivers compare the drain with VM_REF at mid-rail, where an NMOS pair with a PMOS mirror has room at every corner. A matched current returned to each tap keeps the replica current out of the divider.
