Crossings
=========

The four sign-off corners hold process, supply and temperature at the ends that set each locked row. The
specification's ranges also allow crossings that CI does not run, so we run the shortest bench of each block once at
five of them. The configuration is ``bench/crossings.toml``, which includes the locked limits and stays out of
``signoff/`` so that CI never runs it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Passives
     - Chosen for
   * - ff_hot_lowv
     - ff
     - 1.08
     - 85
     - bcs
     - largest trim LSB of the first circuit
   * - ss_bcs
     - ss
     - 1.08
     - 85
     - bcs
     - least gain, with the passives against the devices
   * - ff_wcs
     - ff
     - 1.32
     - -20
     - wcs
     - most gain and drain swing, with the passives against the devices
   * - tt_lowv
     - tt
     - 1.08
     - 27
     - typical
     - low supply end
   * - tt_highv
     - tt
     - 1.32
     - 27
     - typical
     - high supply end

Each block is covered by the shortest bench that holds it:

* if_stage and trim_dac: trim, nominal only (no mismatch samples)
* the IF stage loops: stability
* bias and lo_bias: startup, which also kicks RFP/RFN with the LO off and reports the ring decay
* quad, out_pair and tank: mixer

Run
---

``bash tools/crossings.sh`` was run on 2026-12-24 at 23:12 UTC. For each bench it calls
``signoff sim bench/crossings.toml BENCH --corner ff_hot_lowv,ss_bcs,ff_wcs,tt_lowv,tt_highv --samples 0 -j 2``
with its own folder under ``build/crossings/run/`` and stamps the circuit files first. The circuit was that of commit
961bb2b, with the reworked trim DAC (``circuit/trim_dac.sp`` md5 6a20329adce1c6a67a78e802a8913a94), on the schematic
with estimated wire loads. The same run on the first trim DAC (commit 75ea6e9, md5 baa74ac662a9a7b0988f8728e97a8f0d)
is mentioned below where it differs.

Results
-------

Trim bench:

================= =========== =========== =========== =========== ===========
Figure            ff_hot_lowv ss_bcs      ff_wcs      tt_lowv     tt_highv
================= =========== =========== =========== =========== ===========
``dc_gain``       -2.834      -2.660      -4.302      -3.181      -3.734
``range_low_mv``  23.53       22.35       19.85       20.43       20.91
``range_high_mv`` 23.16       22.00       19.54       20.11       20.59
``range_mv``      23.16       22.00       19.54       20.11       20.59
``lsb_mv``        0.368       0.349       0.310       0.319       0.327
``step_max_mv``   0.368       0.349       0.311       0.319       0.327
``step_min_mv``   0.367       0.349       0.309       0.319       0.326
================= =========== =========== =========== =========== ===========

Stability bench:

================= =========== =========== =========== =========== ===========
Figure            ff_hot_lowv ss_bcs      ff_wcs      tt_lowv     tt_highv
================= =========== =========== =========== =========== ===========
``lf_gain_dm_db`` 13.01       12.64       16.33       13.99       15.24
``lf_gain_cm_db`` 13.03       12.67       16.35       14.02       15.26
``ugf_dm_hz``     853 M       877 M       884 M       850 M       923 M
``ugf_cm_hz``     866 M       891 M       896 M       863 M       936 M
``pm_dm_deg``     81.01       83.01       74.25       79.30       76.07
``pm_cm_deg``     82.62       84.15       75.71       80.64       77.52
``pm_deg``        81.01       83.01       74.25       79.30       76.07
================= =========== =========== =========== =========== ===========

Start-up bench (``kick_decay_db`` is the RF ring 3 ns after the kick against the ring just after it, and has no row):

==================== =========== =========== =========== =========== ===========
Figure               ff_hot_lowv ss_bcs      ff_wcs      tt_lowv     tt_highv
==================== =========== =========== =========== =========== ===========
``supply_ma``        2.134       1.874       2.322       1.865       2.337
``vbs_v``            0.518       0.762       0.691       0.725       0.734
``vb7_v``            0.522       0.628       0.581       0.602       0.611
``ifcm_v``           0.382       0.472       0.431       0.442       0.466
``settle_supply_us`` 0.312       0.354       0.437       0.419       0.366
``settle_vbs_us``    0.798       1.072       0.949       1.059       0.998
``settle_vb7_us``    0.0636      0.0842      0.0555      0.0928      0.0524
``settle_ifcm_us``   0.336       0.304       0.221       0.273       0.238
``settle_us``        0.798       1.072       0.949       1.059       0.998
``kick_early_mv``    8.161       8.397       7.299       7.854       7.781
``kick_late_mv``     0.179       0.216       0.179       0.216       0.203
``kick_decay_db``    -33.20      -31.78      -32.21      -31.21      -31.69
==================== =========== =========== =========== =========== ===========

Mixer bench:

===================== =========== =========== =========== =========== ===========
Figure                ff_hot_lowv ss_bcs      ff_wcs      tt_lowv     tt_highv
===================== =========== =========== =========== =========== ===========
``gain_db``           8.962       7.716       15.05       11.54       14.03
``gain5_db``          8.794       7.549       14.86       11.36       13.84
``lo5_delta_db``      0.168       0.167       0.193       0.179       0.193
``power_mw``          2.378       2.087       3.220       2.091       3.217
``drain_peak_v``      1.310       1.279       1.791       1.391       1.734
``vgd_peak_v``        0.856       0.714       1.329       0.869       1.218
``switch_vgs_peak_v`` 1.173       1.323       1.329       1.326       1.326
``ft_code64_dbc``     -49.54      -51.97      -49.97      -49.41      -50.67
``k_upper``           0.963       0.973       0.914       0.953       0.945
``k_lower``           0.976       0.985       0.922       0.975       0.969
``gate_envelope``     1.198       1.205       1.104       1.222       1.222
===================== =========== =========== =========== =========== ===========

Every row that applies is met at every crossing. The rows bound at tt alone (function_tt, gain_stretch and power) were
judged at each crossing as well, and only gain_stretch falls short there (7.72 dB at ss_bcs and 8.96 dB at
ff_hot_lowv), which binds nothing.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst crossing
     - Figure
     - Status
   * - gain
     - at least 6 dB
     - ss_bcs
     - 7.72 dB
     - met
   * - lo5_gain_delta
     - at most 3 dB
     - tt_highv
     - 0.193 dB
     - met
   * - power (tt only)
     - at most 3.5 mW
     - tt_highv
     - 3.22 mW
     - not bound, under the limit
   * - trim_range
     - at least 15 mV
     - ff_wcs
     - 19.54 mV
     - met
   * - trim_step
     - at most 0.5 mV
     - ff_hot_lowv
     - 0.368 mV
     - met
   * - trim_monotonic
     - at least 0 mV
     - ff_wcs
     - 0.309 mV
     - met
   * - if_stability
     - at least 45 deg
     - ff_wcs
     - 74.2 deg
     - met
   * - startup
     - at most 2 us
     - ss_bcs
     - 1.07 us
     - met
   * - drain_peak (project)
     - at most 1.8 V
     - ff_wcs
     - 1.791 V
     - met, 9 mV to spare
   * - gate_drain_peak (project)
     - at most 1.5 V
     - ff_wcs
     - 1.329 V
     - met
   * - switch_gate_peak (project)
     - at most 1.5 V
     - ff_wcs
     - 1.329 V
     - met

Findings
--------

* No block stops working at a crossing. Every bias settles within 1.08 us, and the RF kick decays by 31 to 33 dB in
  3 ns at every crossing, so nothing rings at RF with the LO off.
* ss_bcs gives the least gain of any corner run so far. On the first trim DAC it read 7.50 dB, against 8.73 dB at
  ss_hot in the sign-off run of the same circuit. Two more mixer runs of that circuit at ss_hot conditions, from a copy
  of the configuration that was not kept, split the passives, and the gain follows the MIM corner alone (7.50 dB with
  bcs MIM and wcs rppd, 8.77 dB with wcs MIM and bcs rppd). The kick ring shows why. A copy of the start-up deck that
  also timed five periods of the ring from 1 ns gave 2.45 GHz at tt_lowv, 2.55 GHz at ss_bcs and 2.36 GHz at ff_wcs,
  so the tank is centred about 2 % above 2.40 GHz and the smaller MIM moves it 6 % above.
* ff_wcs carries the largest drain peak of any corner, since the larger MIM pulls the tank onto 2.40 GHz. It read
  1.778 V on the first DAC, against 1.73 V at ff_cold in the sign-off run of that circuit, and 1.791 V now. The split
  runs at ff_cold conditions gave 14.92 dB and 1.780 V with wcs MIM, and 13.86 dB and 1.729 V with bcs MIM. ff_wcs is
  not a CI corner, and 9 mV is all that is left on the drain row.
* The reworked trim DAC raised the gain by 0.2 to 0.25 dB at every crossing (ff_wcs 14.81 dB and 1.778 V on the first
  DAC), cut the phase margin by 1 to 2.5 deg, and slowed the IF common mode from under 20 ns to 0.22 to 0.34 us, which
  is still well inside the start-up row.
* The smallest trim range moved from tt_lowv (21.3 mV on the first DAC) to ff_wcs (19.5 mV). The largest step is at
  ff_hot_lowv on both DACs, 0.434 mV on the first and 0.368 mV on the reworked one.

Not run here: the feedthrough benches (ten mismatch samples each), the trim bench under mismatch, the extracted core
and the model.
