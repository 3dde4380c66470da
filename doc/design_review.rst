Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand arithmetic. A second reading of the plan and the specification added four cases (SR-1 to SR-4). Each finding below names its failing case, the fix that went into the design or the reason there is none, and the bench or run that covers it, with the result of this first cut.

Figures are from the schematic (no layout is drawn yet). REVIEW_RUNS

.. list-table::
   :header-rows: 1
   :widths: 6 24 7 25 38

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
REVIEW_ROWS
