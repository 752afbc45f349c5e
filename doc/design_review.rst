Design review findings
======================

The plan was reviewed before the first issue, and each finding below changed it.
This table says, for each finding, how the design answers it and which test or
run covers it now. A finding whose part is not built yet names its row in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Three corners reduced to 100 rows each and merged on the union of their
       grids give 120 to 300 rows, so the merge stops for every model.
     - high
     - The fine data of all corners is merged first and reduced once. The
       reduction (``extract/reduce.py``) already picks rows for several columns
       at once. Each corner is written as its own file for now.
     - Pending as ``file:merged_corners``, with the merge edit.
   * - 2
     - A pad sweep of -5.5 V to 11 V leaves NA in end rows of the typ and min
       columns of [Pullup] and the clamps.
     - high
     - Every table has one axis for all corners, fixed by the 5.5 V supply, and
       each corner's pad is swept from VDDIO - 11 V to 11 V (down to -8 V at ss).
     - ``tests/test_sample.py`` checks numbers in every first and last row and
       the fixed axes at tt, ss and ff. The sweep rule of the checker is pending
       as ``check:sweep``.
   * - 3
     - dm100 and dm101 have flat fixtures into 50 ohm to their own rail, the
       two-equation solve is singular, and no time figure exists.
     - high
     - One switching coefficient from the fixture towards the opposite rail,
       open-drain loads with a 1 kohm pull-up, and the load check on Vmeas.
     - The load check is built (``playback/timing.py``, tested in
       ``tests/test_timing.py``). The models are pending as ``model:dm100`` and
       ``model:dm101``.
   * - 4
     - A 10 mV DC sweep of the whole range costs 4 to 5 CPU hours.
     - high
     - A 100 mV coarse pass finds the knees and a 10 mV fine pass covers only
       the windows that lack ten points. Knees narrower than 90 mV get 5 mV and
       then 2.5 mV.
     - ``make bench`` and the costs in the README.
   * - 5
     - A 22 ns window ends the rising edge 15% short of its DC level, and a
       200 ps step moves the crossing by 28 ps.
     - high
     - Each edge is its own run from its DC operating point, the window doubles
       until the pad is within 1% of its DC level, tmax is 100 ps, and the
       truncation limits are tightened (reltol 1e-4, trtol 1).
     - The settle and first-value checks in ``extract/waveforms.py``, and the
       step-halving run at tt in every ``ubis models``.
   * - 6
     - Faults that rerun the whole bench, cached runs that never read the
       signoff netlist, and a cache keyed by paths.
     - high
     - Faults get their own commands at one model and corner. The signoff bench
       never uses a cache.
     - The bench reads ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` in every
       transistor run. The faults are pending as ``fault:*`` and the cache as
       ``playback:cache``.
   * - 7
     - The order rule fails correct clamp tables, because hot leakage at ss
       exceeds cold leakage at ff.
     - high
     - The magnitude order applies to [Pullup] and [Pulldown] between 0 and Vcc
       and to C_comp, never to clamps.
     - Pending as ``check:order``, with the IQ checker.
   * - 8
     - Timing the first crossing in either direction barely catches swapped
       waveforms, and a failed replay crashes the bench.
     - medium
     - The crossing is taken in the edge's own direction, the level before the
       edge must be on the far side, and a missing crossing gives the window
       over the allowance.
     - ``tests/test_timing.py`` (inverted edge, wrong-direction glitch). The
       swapped_edges fault is pending as ``fault:swapped_edges``.
   * - 9
     - The ESD substitute conducts below about -0.7 V, and the planned 0.1%
       check could never run.
     - low
     - The effect is bounded at device level against the ESD model at its
       smallest bin, scaled by width.
     - ``python3 -m ubis_ledger.spice.substitution_bound``, whose figure stands
       in ``decks/substitutions.toml``.
   * - 10
     - The first budget was about four times too low.
     - high
     - The CI sample is dm110_fast at three corners, and the full set runs
       outside CI.
     - ``make bench`` and the wall time of ``make check`` in the README.
