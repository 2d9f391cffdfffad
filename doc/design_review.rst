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

Review of the first circuit
---------------------------

With every locked row met on the schematic at the three corners, the netlists, operating points and waveforms of the first circuit were read against the plan's sections on corners and mismatch, layout, model and datasheet, and runs outside CI at tt added the distortion away from 0 dB. DR10 to DR14 came from that review. DR11 and DR12 concern the behavioural model, which is not built yet, so their cover is still open and listed in ``signoff/pending``. DR15 concerns the layout, and its cover is the drawn core's configuration, ``signoff/caplog_core.toml`` (``doc/layout.rst``).

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR10
     - blocker
     - At tt, 1 kHz, THD was 4.8 % at +20 dB with 0.5 Vpp out and 10.1 % at -20 dB with 1.2 Vpp in, against 0.09 % at 0 dB. The kit's pfet_01v8 leaves the exponential law over the P half's current range, so at the gain ends the P half's gain sags at its signal peak while the copier matches the halves only at standby.
     - The standby current was doubled at the same density (two units per core device) and R_IN and R_OUT raised to 150 kOhm, so the signal swing against the standby current is a third of what it was, with OA1's Miller capacitors at 25.6 pF. THD at the ends is now 4.9 and 2.0 % at tt and 5.7 % at worst (-20 dB, ss_cold), so the project row thd_ends (1 %) stays open. A P pair at L=8, whose ratio is flat at -40 and 27 C, made the copier's loops oscillate and costs 0.25 V of P gate room. The attempts are in the design note *Gain-end distortion of the core*.
     - ``thd`` at -20, 0 and +20 dB at every corner, row thd_ends; ``make density`` with the design note *Current density of the core devices*.
   * - DR11
     - blocker
     - The core's idle current ratio and the whole VCA's 1 kHz gain differ by 0.4 to 1.6 dB at +/-0.5 V, so a model whose slope comes from a DC current sweep misses the model row at every corner.
     - The model's slope and the halves' weights are to come from a small-signal run with both halves at their standby split, checked against the whole VCA's slope.
     - The model bench, not built yet (``signoff/pending``: model, caplog:spec:model).
   * - DR12
     - major
     - A single asymmetry fitted at 0 dB gives the model about 0.1 % THD at +/-20 dB, where the transistors give several percent.
     - The model's half-gain asymmetry is to follow control and level, fitted at -0.5, 0 and +0.5 V, and its even part of the DC transfer printed beside the transistors'.
     - The model bench, not built yet (``signoff/pending``: model).
   * - DR13
     - major
     - A 0 to +20 dB control step gave a 47 mV pulse at tt and 90 mV at ss_cold. Two thirds of it came from the input side: GP1 moves MP1's current at once while OA1 must move EN to follow. The rest came from the copier lagging GN2 and overshooting.
     - The gates of the tap copies in ctrl_port are low-passed (1.1 MOhm and 6.3 pF, about 7 us), so both taps move slowly and together. Matching the N tap to the copier alone left 35 mV at tt. On the present circuit (sign-off run at commit 5684502) the step gives 9.8, 22.0 and 6.7 mV at tt, ss_cold and ff_hot, so the stretch row is missed at ss_cold, where 9.2 mV is the settled shift of the halves' static split. The model's tap responses come with the model.
     - ``feedthrough`` at every corner, printing the taps' timing, the four core currents and the input and halves shares of the pulse, with the step back down printed beside it; design note *Control-step feedthrough*.
   * - DR14
     - major
     - The gain-law and noise benches read devices inside gain_core by instance name, which extraction renumbers, and the four core currents cannot be recovered from EN, EP, SJIN and SJOUT.
     - gain_core has one drain pin per device (SJINN, SJINP, SJOUTN, SJOUTP), joined in caplog_open. Benches read the four currents from 0 V sources on those pins, and the noise post sums every generator of a type under a block. No bench or script names a device inside gain_core or bias_gen.
     - ``gainlaw``, ``halves`` and ``noise``, which run on the extracted gain_core and bias_gen.
   * - DR15
     - major
     - With units of five fingers in an abutted ABBA row, every A-B joint of the NMOS pair is a shared EN source, so both row ends fall on drains. A dummy sharing that strip shorts the drain to EN or forms a real device there, and LVS fails. The well junctions at ENREF and EPREF sit on inner nets of bias_gen and cannot move above the cell.
     - Each core device is two units with an even finger count (20 fingers for N, 40 for P) in a cross-coupled quad, A B over B A, so every row ends on EN (EP) and the joint between the units of a row is a source. One dummy finger with gate, source and drain on EN (EP) closes each row end. The ENREF and EPREF junctions (167 and 212 um2) are dropped, with the reason in ``doc/layout.rst``.
     - LVS of gain_core and bias_gen in ``signoff/caplog_core.toml``, whose planted fault pquad_well_at_vdd moves the P pair's well from EP to VDD and is caught by LVS.

The corners were also crossed outside CI (``make crossings``, results in ``doc/crossings.rst``). At ss, -40 C with low capacitors the control port's copier loops had 31 degrees; their Miller capacitors were raised to 9.8 and 8.5 pF (design note *Copier margin at ss, -40 C with low capacitors*). The copier's replicas were matched against the core in a 20-sample run at tt (row halves_mismatch, bench ``halves``).

Review of the drawn core
------------------------

With the core and its bias generator drawn, DRC-clean, LVS-matched and extracted, and every row of the whole VCA run on the extracted core, one reading pass hunted faults in the layout, the extraction, the new testbenches and the pending list. DR16 to DR20 and DR22 came from it. DR21 (distortion away from 0 dB and supply rejection at high gain) is still open, with its thd_ends row in ``signoff/pending``. The figures below come from the sign-off run in CI at commit aab171f unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR16
     - blocker
     - core_startup and startup settled each current against its own final value, so a bias generator that never leaves its zero-current state settled at about 0 us and passed both rows, the only row of the drawn block's configuration among them.
     - Each post holds the final currents in a band written beside it: for core_startup each drain current between a third and three times its corner's standby current (0.48, 0.44 and 0.54 uA at tt, ss_cold and ff_hot); for startup the supply current within 43 to 140 uA and each core drain current within 0.16 to 1.44 uA, because an unbiased VCA still draws a normal supply current at the cold corners. A current outside its band counts as never settled, so the row gets the whole run after the ramp (1000 us) and fails. A post that exits with an error would be a crash, which signoff does not count as a caught fault. A corner the band does not cover has no figure. Both start-up benches integrate by gear, because trapezoidal steps left the supply current ringing by 5 % from step to step.
     - ``core_startup`` and ``startup`` at every corner; the planted fault startup_device_left_out (MS1 left out of the schematic and the layout), caught by core_startup at tt and ss_cold. At ff_hot the extracted core starts without MS1 from its own leakage, which stays listed in ``signoff/pending``.
   * - DR17
     - major
     - Magic extracts the wells' area capacitance as wiring, and the well junction cards beside the extracted cells added it again, about 0.24 pF at EN and 0.35 pF at EP.
     - The junction cards scale cj and cjsw by a parameter of each drawn cell's view: 1 in a file on the schematic view's list, 0 in the extracted netlist, written by ``scripts/layout/fold.tcl``. Leakage stays in both views (design note *Well junctions beside the extracted cells*).
     - Every row of ``signoff/caplog.toml`` on the extracted core; ``make crossings``.
   * - DR18
     - major
     - The crossings had been run on the schematic only, and pm_vtoi at ss, -40 C, low passives missed on the extracted core (43.6 deg), with pm_tia there and start-up at fast, 85 C, high passives not run on the drawn circuit.
     - A 4.1 pF MIM capacitor across R_D gives OA1's loop phase lead at the low-end crossover. ``make crossings`` now runs every bench at 1.98 V as well, at the three crossings that the low supply does not define. At commit a2e5579 every row is met at both supplies: pm_vtoi 52.3 and 51.4 deg and pm_tia 50.1 deg at ss_cold_low_rc, start-up at most 254.9 us.
     - ``make crossings``, ``doc/crossings.rst``.
   * - DR19
     - major
     - The feedthrough bench stepped the control by a fixed 0.5 V, which is +19.1 dB at tt, +23.7 dB at ss_cold and +16.3 dB at ff_hot.
     - The step ends at the control that gives +20 dB at the corner, found as the thd bench finds it and checked within 0.3 dB, and the step back down starts there. The stretch row is met at every corner: 11.2, 14.6 and 10.7 mV, of which 0.9, 6.8 and -1.3 mV is the settled shift from the halves' static split.
     - ``feedthrough`` at every corner; design note *Control-step feedthrough*.
   * - DR20
     - major
     - The I_CELL gate filter had been shortened (RCF 2400 to 1500 um) to pass core_startup at ss_cold, at 0.04 dB of noise_budget, and OA1's larger Miller capacitors, which had mended the crossing, were taken back for noise_budget.
     - While the reference comes up, the start-up path shorts RCF (MS3, with a timer of MS4, MS5, CS1 and an inverter), so NFC follows NF, and it lets go once NF has settled. RCF is now set by noise alone at 4800 um. core_startup is 110, 158 and 82 us and startup 117, 298 and 67 us at tt, ss_cold and ff_hot, and noise_budget 1.24, 1.30 and 1.01 dB. OA1's margin comes from the capacitor across R_D (DR18), which leaves its loop gain in the audio band as it was.
     - ``core_startup``, ``startup``, ``noise`` at every corner; ``loop_vtoi`` at the crossings; design notes *Core start-up held back by the I_CELL gate filter* and *OA1's loop margin on the extracted core*.
   * - DR22
     - major
     - Two orders of the same extraction gave small-signal figures apart by up to 10 dB (supply rejection at +19 dB), and the tight gear power-up that was added against scattered ac solutions made most of CI's time.
     - Every small-signal bench sets ``pivrel=1`` and integrates its power-up by gear at the default tolerances (``benches/settled.spice``). The scatter came from ngspice keeping each junction diode's conductance of the last power-up step in the ac analysis, not from pivoting, and the tight tolerance made it worse. On two capacitor orders at ss_cold, gain_law agrees to 1e-6 dB and the bandwidth to 0.0002 dB, while pm_vtoi still moved by 0.56 deg on one extraction; with every junction card's capacitance at zero both orders agree exactly. The residue stays in ``signoff/pending``. The whole CI run fell from 306 to 105 CPU minutes (``doc/cost.rst``).
     - ``loop_vtoi``, ``bandwidth`` and ``gainlaw`` on two orders of the extraction, outside CI; design note *AC solutions after a transient operating point*.
