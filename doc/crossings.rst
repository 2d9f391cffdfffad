Crossings of the ranges
=======================

The locked corners pair slow transistors with the cold end, the low supply and high resistors and capacitors, and fast transistors with the hot end, the high supply and low passives. The crossings configuration, ``crossings/caplog_crossings.toml``, pairs them the other ways and runs each block's shortest bench once at each crossing. It has the same ``[library]`` and ``[spice]`` as ``signoff/caplog.toml``, and its rows copy the limits of the locked rows of the same names. ``make crossings`` runs it on ``CORES`` cores (two unless set) with only the spec check, then runs every bench again at 1.98 V at ss_cold_nominal_rc, ss_cold_low_rc and ff_hot_high_rc, outside CI, and fails when a row fails or a bench cannot run.

Corners
-------

================== ======= ====== ====== ===================
Corner             Process Supply Temp   Resistors, capacitors
================== ======= ====== ====== ===================
ss_cold_nominal_rc ss      1.62 V -40 C  nominal
ff_hot_low_vdd     ff      1.62 V 85 C   low
ss_cold_low_rc     ss      1.62 V -40 C  low
ff_hot_high_rc     ff      1.62 V 85 C   high
================== ======= ====== ====== ===================

ff_hot_low_vdd is the locked ff_hot at 1.62 V. The other three crossings are defined at 1.62 V and run at 1.98 V as well.

Benches
-------

========== =========== =================================== ==========================================================
Block      Bench       Rows                                Choice
========== =========== =================================== ==========================================================
whole VCA  function    function                            shortest run of the whole VCA
gain_core  gainlaw     gain_lo, gain_hi, gain_law, halves  the gain law is the core's main row; halves is shorter but
                                                           judges the split alone
ota_ab     loop_vtoi   pm_vtoi                             OA1 in its own loop through the core
ota_ab     loop_tia    pm_tia                              OA2 in its own loop
bias_gen   startup     startup                             shorter than loop_bias, and start-up is the self-biased
                                                           block's main risk
ctrl_port  loop_ctrl   pm_ctrl                             its one locked row
trim_dac   trim        thd_trimmed                         run without mismatch, so the full-scale symmetry errors
                                                           show the DAC's reach
========== =========== =================================== ==========================================================

The slope, the untrimmed THD, the picked code and the symmetry errors are printed rows.

Results
-------

Every figure below comes from one ``make crossings CORES=8`` at commit a2e5579, which ran ``signoff run -j 8 --only spec crossings/caplog_crossings.toml`` (spec check passed, 10 of 10 rows) and then every bench again at 1.98 V at the three crossings that the low supply does not define (``signoff sim --at vdd=1.98``, every row met). gain_core and bias_gen are simulated from their extraction (Magic, wiring capacitance, fingers folded, well junctions without capacitance beside them), and ota_ab, ctrl_port and trim_dac from their schematics, so signoff words the rows "on the schematic". None comes from the model.

At 1.62 V:

===================== ============== ================== ============== ============== ==============
Row                   Limit          ss_cold_nominal_rc ff_hot_low_vdd ss_cold_low_rc ff_hot_high_rc
===================== ============== ================== ============== ============== ==============
function              at least 30 dB 47.28 dB           32.51 dB       47.09 dB       32.77 dB
gain_lo               at most -20 dB -35.96 dB          -24.47 dB      -35.80 dB      -24.66 dB
gain_hi               at least 20 dB 35.41 dB           24.28 dB       35.28 dB       24.47 dB
gain_law              at most 0.5 dB 0.093 dB           0.049 dB       0.092 dB       0.046 dB
halves                at most 0.5 dB 0.386 dB           0.045 dB       0.384 dB       0.038 dB
slope                 printed        47.34 dB/V         32.53 dB/V     47.16 dB/V     32.79 dB/V
pm_vtoi               at least 45    57.4 deg           55.0 deg       52.3 deg       65.6 deg
pm_tia                at least 45    55.2 deg           51.2 deg       50.1 deg       60.7 deg
startup               at most 500 us 254.9 us           81.2 us        211.5 us       119.1 us
pm_ctrl               at least 45    56.1 deg           57.3 deg       53.5 deg       60.4 deg
thd_trimmed           at most 0.5 %  0.053 %            0.053 %        0.041 %        0.090 %
thd_untrimmed         printed        0.053 %            0.053 %        0.041 %        0.090 %
trim_code             printed        0                  0              0              0
symmetry_mid          printed        -0.189 mV          -0.179 mV      -0.190 mV      -0.171 mV
symmetry_code7        printed        10.32 mV           10.58 mV       10.26 mV       10.73 mV
symmetry_code15       printed        -9.32 mV           -9.67 mV       -9.28 mV       -9.80 mV
===================== ============== ================== ============== ============== ==============

At 1.98 V:

===================== ============== ================== ============== ==============
Row                   Limit          ss_cold_nominal_rc ss_cold_low_rc ff_hot_high_rc
===================== ============== ================== ============== ==============
function              at least 30 dB 47.47 dB           47.28 dB       32.80 dB
gain_lo               at most -20 dB -35.92 dB          -35.76 dB      -24.59 dB
gain_hi               at least 20 dB 35.72 dB           35.58 dB       24.59 dB
gain_law              at most 0.5 dB 0.051 dB           0.050 dB       0.017 dB
halves                at most 0.5 dB 0.211 dB           0.212 dB       0.038 dB
slope                 printed        47.53 dB/V         47.35 dB/V     32.82 dB/V
pm_vtoi               at least 45    56.4 deg           51.4 deg       64.5 deg
pm_tia                at least 45    55.1 deg           50.1 deg       60.8 deg
startup               at most 500 us 184.7 us           153.6 us       201.7 us
pm_ctrl               at least 45    56.2 deg           54.1 deg       60.1 deg
thd_trimmed           at most 0.5 %  0.045 %            0.035 %        0.081 %
thd_untrimmed         printed        0.045 %            0.035 %        0.081 %
trim_code             printed        0                  8              0
symmetry_mid          printed        -0.193 mV          -0.195 mV      -0.196 mV
symmetry_code7        printed        10.85 mV           10.78 mV       10.97 mV
symmetry_code15       printed        -9.76 mV           -9.71 mV       -10.11 mV
===================== ============== ================== ============== ==============

Without mismatch the symmetry search picks code 0000 or 1000, whose even parts differ by less than a microvolt. Both codes apply no correction, so the trimmed and untrimmed THD agree. Operating points come from the 1 ms power-up transient set in ``[spice]``, so signoff notes for every bench that the operating point converged through ngspice's transient fallback.

Misses
------

None at commit a2e5579. The runs on the way there found three, each mended in the circuit or its bench:

- pm_vtoi at ss_cold_low_rc on the extracted core was 43.6 deg at 1.62 V (commit ba8ef18), and 44.7 deg at 1.62 V and 42.6 deg at 1.98 V once the wells' capacitance was counted once. A 4.1 pF MIM capacitor across R_D leads EN ahead of OA1's output at the low-end crossover and gives 52.3 and 51.4 deg (design note *OA1's loop margin on the extracted core*).
- startup at ff_hot_high_rc and 1.98 V gave no figure in the first run at commit 4f798b6: the supply current of the fast ramp rang between 74.0 and 82.6 uA from one trapezoidal step to the next, so its last sample lay outside the 5 % band around its mean and the post refused it. Both start-up benches now integrate by gear, and the supply current ends at a steady 78.27 uA.
- At commit b08a842, on the one-unit core, pm_ctrl at ss_cold_low_rc was 34.3 deg in the copier's feed loop, from the MIM capacitors' low corner. The copier's Miller capacitors were raised to 9.8 and 8.5 pF (design note *Copier margin at ss, -40 C with low capacitors*).

These cases cannot be kept as rows of ``signoff/caplog.toml``, because ``at`` sets the supply, the temperature and parameters but not the kit's resistor and capacitor corners, and a corner added there would run every row. They stay rows of the crossings configuration.

Near the limits
~~~~~~~~~~~~~~~

pm_tia at ss_cold_low_rc (50.1 deg at both supplies) and pm_vtoi at ss_cold_low_rc and 1.98 V (51.4 deg) are the closest to their limits. Start-up is slowest at ss_cold_nominal_rc and 1.62 V (254.9 us), inside the 299 us of the locked ss_cold.

Order of the extracted netlist
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make crossings`` draws and extracts the cells again, and Magic can list the same capacitors in another order. pm_vtoi at ss_cold_low_rc and 1.62 V was 52.5 deg in the first run at commit 4f798b6 and 52.3 deg here, from the same layout. The design note *AC solutions after a transient operating point* traces such differences to the junction diodes' conductance at the last step of the power-up.
