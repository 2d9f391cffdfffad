# Class-AB control headroom at ss, -40 C, 1.62 V

With a pfet_01v8 output device the floating class-AB control of ota_ab had no room at ss, -40 C and 1.62 V. There the output PMOS needs 1.07 V of gate drive at its idle current and the output NMOS 0.60 V, so the two output gates would sit 0.05 V apart and the control pair (MABN, MABP) would leave saturation. The output PMOS, its stack replica and the p control devices (MOP, MDP1, MDP2, MABP, MFP) are therefore pfet_01v8_lvt. The gates now sit 0.27 V apart at ss, -40 C, 1.62 V, and the p gate stays 0.37 V below VDD at ff, 85 C, 1.98 V, which is what the folding sources and cascodes need above it.
