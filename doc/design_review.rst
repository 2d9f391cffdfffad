Design review
=============

The architecture was reviewed before any circuit was drawn, by reviewers who had the specification and the plan and no part in writing it. They worked concrete cases by hand against the kit's model parameters and reported faults that they could show. A second review of the plan and the specification, also by reading, added DR9. Each fault below is fixed in the circuit or its benches, and the last column names the bench or make target that covers it. Bench names are those of ``signoff/caplog.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - blocker
     - With 1 uA per core device and 50 to 100 um2 devices, the kit's flicker coefficients give 30 to 46 uVrms of core flicker at VOUT at 0 dB, so the noise row sits at its limit and the noise budget is 5 to 7 dB off.
     - The standby current per device is 0.25 uA (I_B = 0.5 uA through each side) and every core device has at least 200 um2 of gate. The budget's flicker line comes from block simulations of the core devices themselves.
     - ``noise`` at every corner, printing each core device's flicker and channel contribution beside the budget terms; row noise_budget.
   * - DR2
     - major
     - Putting the control on both output-side gates from one buffer makes G_P fall as G_N rises, so the gain span collapses to 0 dB. Inverting the P tap instead drives the output side to G times the standby current, which pushes OA1 out of range at -40 C.
     - The N control is on GN2 and the P control on GP1, both rising with VC. GN1 and GP2 stay on their bias lines, so the input side carries I_S/sqrt(G) and the output side I_S*sqrt(G).
     - ``oppoint`` at ss_cold and VC - VCREF = +/-0.75 V (core currents, R_D drop, OA1 output); ``gainlaw`` at every corner.
   * - DR3
     - major
     - A tap referred to any node other than its pair's bias line carries that node's noise and drift to one gate only: about 11 uV white and 31 uV flicker at VOUT, and 0.3 % second harmonic from 1 mV of drift.
     - Current-mode taps. I_C flows through R_TN from GNB to GN2 and returns inside the control port, and the P tap is built on GPB by the ratio copier. I_C is zero at VC = VCREF.
     - ``noise`` listing the bias generator and control port contributions; ``thd`` at mid-code at every corner; ``oppoint`` printing the tap current at idle.
   * - DR4
     - major
     - With EP held from VDD by a follower only the N current passes R_D, so OA1's loop gain changes six-fold between idle and the signal peak, and the follower needs a gate above VDD at ss_cold.
     - EP is fed by the PMOS source I_CELL and a floating V_BIAS element carries I_CELL minus the P-half current to EN, so both halves return through R_D. I_CELL exceeds the P half's peak at every gain.
     - ``loop_vtoi`` with VIN at both peaks; ``headroom`` printing the I_CELL source's V_SD at 1.2 Vpp.
   * - DR5
     - major
     - OA1's feedback factor spans 0.35 at +20 dB to 4.4 at the low end of the control range at -40 C, and a summing junction of about 4 pF puts a pole under the low-gain crossover, leaving 39 to 44 deg.
     - OA1 has its own compensation outside ota_ab, in vtoi, and the summing junction's pole is handled there.
     - ``loop_vtoi`` at the control ends, -20, 0 and +20 dB, idle and at both peaks, every corner; row bandwidth.
   * - DR6
     - major
     - pfet_01v8 needs 0.8 V of V_SG at tt and about 0.97 V at ss_cold, not 0.55 V, so with EP near 1 V the P gates fall below VSS at the top of the control range.
     - EP sits near 0.8*VDD and the P gates near 0.4 V at ss_cold. The headroom table was rebuilt from kit-model V_SG.
     - ``oppoint`` at ss_cold, 1.62 V, at the control ends and both signal peaks; row headroom at every corner.
   * - DR7
     - major
     - The slope factors of the two halves differ and track differently with temperature (n_p/n_n of the core devices is 1.26 at -40 C, 1.01 at 27 C and 0.94 at 85 C at 250 nA), so a tap ratio fixed at one temperature leaves the halves several dB apart at +20 dB at the temperature ends.
     - The P tap comes from a replica ratio copier in the control port, so the halves track over process and temperature. There is no fixed-ratio option.
     - ``make slope`` (slope factor of one core nfet and pfet at -40, 27 and 85 C); ``gainlaw`` printing the half-gains at every corner; row halves; stretch row feedthrough.
   * - DR8
     - minor
     - The plan called the VCA inverting. A positive input is sunk by MN1, MN2 draws G times as much from SJOUT and VOUT rises, so it is non-inverting, and a wrong sign in a model would pass unseen.
     - Non-inverting throughout.
     - ``function`` printing the phase of VOUT's fundamental against VIN at each control setting.
   * - DR9
     - major
     - A first circuit with a fixed tap ratio passes every binding row, because small-signal gain averages the two halves and THD, noise and headroom are judged at 0 dB where the halves agree, while the halves part by about 3 dB at +20 dB at -40 and 85 C.
     - The ratio copier is in the first circuit, and a row of the project's own holds the N and P half-gains within 0.5 dB of each other at -20 and +20 dB at every corner.
     - ``gainlaw``, row halves.

Checked without a fault: junction leakage of the wells at 85 C against the core currents, the trim range against the expected symmetry error, OA2's output device for 66 uA near the rail at ss_cold, and the verification time of the mismatch run spread over the cores.

Noted without a row: threshold mismatch does not scale with temperature while the PTAT trim does, so a sample trimmed at 27 C keeps part of its symmetry error at -40 and 85 C.
