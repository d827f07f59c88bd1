=========================================
gamutbias design review
=========================================

1. Scope
========

The plan of the macro was reviewed before design work by reviewers who had
only the specification and the plan. They worked concrete cases through it
(headroom, range, stability and start-up at the worst corner, the logic's
sequences, the CPU time of the longest run) and reported the faults they
could show. A second reading of the plan added three cases (S1 to S3). The
table below keeps each finding, its fix and the run that covers it.

2. Findings
===========

The severity is that of the failing case before its fix. A result names the
run that produced it and says whether the netlist was the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 16 16

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Result
REVIEW_ROWS
