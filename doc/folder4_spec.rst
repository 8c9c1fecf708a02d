.. written by python -m fukara.spec signoff/folder4.limits.toml doc/folder4_spec.rst; edit the limits file, not this file

.. list-table:: Rows of the specification
   :header-rows: 1
   :widths: 22 18 12 6 32 10

   * - Name
     - Figure
     - Limit
     - Unit
     - Corners
     - Kind
   * - ``supply_current``
     - ``dc.idd_max_ua``
     - at most 150
     - uA
     - tt, ss, ff, sf, fs at 1.2 V
     - binding
   * - ``segment_error``
     - ``dc.seg_err_ua``
     - at most 0.2
     - uA
     - tt, ss, ff, sf, fs
     - binding
   * - ``breakpoint_error_1``
     - ``dc.bp1_err_ua``
     - -0.5 to 0.5
     - uA
     - tt, 40 mismatch samples at 1.08 V, 3 sigma about the mean
     - binding
   * - ``breakpoint_error_2``
     - ``dc.bp2_err_ua``
     - -0.5 to 0.5
     - uA
     - tt, 40 mismatch samples at 1.08 V, 3 sigma about the mean
     - binding
   * - ``breakpoint_error_3``
     - ``dc.bp3_err_ua``
     - -0.5 to 0.5
     - uA
     - tt, 40 mismatch samples at 1.08 V, 3 sigma about the mean
     - binding
   * - ``fold_yield``
     - ``dc.fold_ok``
     - at least 0.95
     - none
     - tt, 40 mismatch samples at 1.08 V, mean
     - binding
   * - ``settling_rise``
     - ``step.settle_rise_ns``
     - at most 20
     - ns
     - tt, ss, ff, sf, fs
     - binding
   * - ``area``
     - ``folder4.area_um2``
     - at most 10000
     - um2
     - tt, ss, ff, sf, fs
     - binding
   * - ``settling_fall``
     - ``step.settle_fall_ns``
     - at most 8
     - ns
     - tt, ss, ff, sf, fs
     - stretch
