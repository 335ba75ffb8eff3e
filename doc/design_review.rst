Design review
=============

Two reviews of the plan gave these findings before it was built. The first gave findings R1 to
R12; the second, which read the plan and the specification and simulated nothing, gave cases S1
to S3. Each finding is listed with its failing case, its severity, the fix and what covers it
now. A finding whose part is not built yet names that part and its row in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - finding and failing case
     - severity
     - fix
     - test or run that covers it
   * - R1
     - A transient that ngspice stopped with "timestep too small" left a job without a figure
       and sdfrtp_1's SCE hold_rising fall_constraint out of the library.
     - high
     - Run it once more with tDC 1 fs larger.
     - ``tests/test_measure.py``, the stopped transient.
