=============================
NARTIC design review
=============================

1 Review of the plan
====================

The plan was reviewed against the specification before any design work, by
working concrete cases through it by hand. Nothing was simulated in that
review. The table below gives each finding, the fix taken into the plan, the
bench or run that covers it and its result in this landing. Results come from
the schematic (xschem netlists with estimated wire loads) unless a row says
otherwise, and name the bench and corner that gave them.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 14 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
REVIEW_ROWS

2 Second review of the plan
===========================

A second reading of the plan and the specification, again without
simulation, gave six more cases. Each is listed below with its state in this
landing.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 14 22

   * - No.
     - Failing case
     - Fix
     - Covered by
     - Result
SECOND_ROWS
