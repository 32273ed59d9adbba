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

Each block is covered by the shortest bench that holds it, with the core extracted as in the sign-off:

* if_stage and trim_dac: trim, nominal only (no mismatch samples)
* the IF stage loops: stability
* bias and lo_bias: startup, which also kicks RFP/RFN with the LO off and reports the ring decay
* quad, out_pair and tank: mixer

Run
---

``make crossings`` (``tools/crossings.sh``) was run on 2026-12-24 at 23:25 UTC on commit 1948557. For each bench it calls
``signoff sim bench/crossings.toml BENCH --corner ff_hot_lowv,ss_bcs,ff_wcs,tt_lowv,tt_highv --samples 0 -j 2``
with its own folder under ``build/crossings/run/``, and stamps the circuit files first. The core is its extracted
netlist, and bias, trim DAC and tank are schematics with the estimated wire loads of the top level.

Results
-------

Trim bench:

=============== =========== =========== =========== =========== ===========
Figure          ff_hot_lowv ss_bcs      ff_wcs      tt_lowv     tt_highv
=============== =========== =========== =========== =========== ===========
``dc_gain``     -2.834      -2.660      -4.302      -3.181      -3.734
``range_mv``    23.16       22.00       19.54       20.11       20.59
``lsb_mv``      0.3676      0.3492      0.3102      0.3192      0.3268
``step_max_mv`` 0.3679      0.3494      0.3105      0.3194      0.3270
``step_min_mv`` 0.3670      0.3487      0.3093      0.3187      0.3262
=============== =========== =========== =========== =========== ===========

Stability bench:

============= =========== =========== =========== =========== ===========
Figure        ff_hot_lowv ss_bcs      ff_wcs      tt_lowv     tt_highv
============= =========== =========== =========== =========== ===========
``pm_dm_deg`` 81.62       83.52       75.35       80.06       77.09
``pm_cm_deg`` 83.51       85.03       77.21       81.77       78.90
``pm_deg``    81.62       83.52       75.35       80.06       77.09
============= =========== =========== =========== =========== ===========

Start-up bench (``kick_decay_db`` is the RF ring 3 ns after a kick on RFP/RFN against the ring just after it, and has
no row):

==================== =========== =========== =========== =========== ===========
Figure               ff_hot_lowv ss_bcs      ff_wcs      tt_lowv     tt_highv
==================== =========== =========== =========== =========== ===========
``supply_ma``        2.134       1.874       2.322       1.865       2.337
``vbs_v``            0.518       0.762       0.691       0.725       0.734
``vb7_v``            0.522       0.628       0.582       0.602       0.611
``ifcm_v``           0.382       0.472       0.431       0.442       0.466
``settle_supply_us`` 0.316       0.359       0.440       0.423       0.370
``settle_vbs_us``    0.810       1.089       0.962       1.075       1.012
``settle_vb7_us``    0.066       0.087       0.056       0.093       0.052
``settle_ifcm_us``   0.336       0.303       0.222       0.273       0.238
``settle_us``        0.810       1.089       0.962       1.075       1.012
``kick_decay_db``    -32.81      -31.49      -32.24      -30.98      -31.60
==================== =========== =========== =========== =========== ===========

Mixer bench:

===================== =========== =========== =========== =========== ===========
Figure                ff_hot_lowv ss_bcs      ff_wcs      tt_lowv     tt_highv
===================== =========== =========== =========== =========== ===========
``gain_db``           8.295       6.999       14.22       10.76       13.24
``gain5_db``          8.083       6.803       14.02       10.56       13.02
``lo5_delta_db``      0.212       0.195       0.194       0.191       0.215
``power_mw``          2.366       2.076       3.195       2.078       3.194
``drain_peak_v``      1.295       1.265       1.752       1.367       1.702
``vgd_peak_v``        0.839       0.699       1.280       0.841       1.180
``switch_vgs_peak_v`` 1.163       1.314       1.322       1.318       1.317
``ft_code64_dbc``     -51.47      -51.17      -52.78      -50.23      -52.56
``k_upper``           0.932       0.941       0.886       0.923       0.914
``k_lower``           0.947       0.954       0.894       0.946       0.939
``gate_envelope``     1.171       1.181       1.069       1.193       1.189
===================== =========== =========== =========== =========== ===========

Every row that applies is met at every crossing. The rows bound at tt alone (function_tt, gain_stretch and power) were
judged at each crossing as well, and only gain_stretch falls short there (6.999 dB at ss_bcs and 8.295 dB at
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
     - 6.999 dB
     - met
   * - lo5_gain_delta
     - at most 3 dB
     - tt_highv
     - 0.215 dB
     - met
   * - power (tt only)
     - at most 3.5 mW
     - ff_wcs
     - 3.195 mW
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
     - 75.35 deg
     - met
   * - startup
     - at most 2 us
     - ss_bcs
     - 1.089 us
     - met
   * - drain_peak (our own)
     - at most 1.8 V
     - ff_wcs
     - 1.752 V
     - met
   * - gate_drain_peak (our own)
     - at most 1.5 V
     - ff_wcs
     - 1.280 V
     - met
   * - switch_gate_peak (our own)
     - at most 1.5 V
     - ff_wcs
     - 1.322 V
     - met

Findings
--------

* No block stops working at a crossing. Every bias settles within 1.09 us, and the RF kick decays by 31 to 33 dB in
  3 ns at every crossing, so nothing rings at RF with the LO off.
* ss_bcs gives the least gain of any case run, 6.999 dB on the extracted core against 7.80 dB at ss_hot. The gain
  follows the MIM corner. An earlier schematic run with the passives split at ss_hot conditions gave 7.50 dB with bcs
  MIM and wcs rppd and 8.77 dB with wcs MIM and bcs rppd. The kick ring, timed over five periods in a copy of the
  start-up deck, lies at 2.45 GHz at tt_lowv, 2.55 GHz at ss_bcs and 2.36 GHz at ff_wcs, so the tank is centred about
  2 % above 2.40 GHz and the smaller MIM moves it 6 % above.
* ff_wcs carries the largest drain peak of any case, 1.752 V against 1.718 V at ff_cold, since the larger MIM pulls the
  tank onto 2.40 GHz.
* Because ss_bcs holds the least gain and ff_wcs the largest drain peak, both now stand as corners of our own in the
  sign-off configuration, so CI judges every row there.
* The smallest trim range is at ff_wcs (19.5 mV) and the largest step at ff_hot_lowv (0.368 mV), both without
  mismatch. The trim rows under mismatch carry ff_hot_lowv in CI.

Not run here: the feedthrough benches, the trim bench under mismatch and the model. The schematic view of the core was
not run at the crossings.
