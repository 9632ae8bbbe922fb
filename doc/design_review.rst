Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand calculation only. Each finding below is a case that failed in the plan, with its fix and the run that now covers it. The state column says what that run shows today. Cases R2-1 and R2-2 come from a second reading of the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Name
     - Severity
     - Failing case
     - Fix
     - Test or run, and its state
STATE_TABLE
