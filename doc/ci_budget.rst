CI budget
=========

CI must end within 60 minutes on a 2-core machine. Each stage is timed by .ci/run when it lands, and the figures
are kept here next to the plan's budget for the stage.

The figures below are from clean clones of main at commit 8cd7894, run as ``HOME=$(mktemp -d) bash .ci/run``
on this machine with all 8 cores, and again under ``taskset -c 0,1`` so that nproc gives 2.

.. list-table::
   :header-rows: 1

   * - Stage
     - Contents
     - 8 cores
     - 2 cores
     - Budget at 2 cores
   * - install
     - Python environment with klayout and pytest, tool checks
     - 17 s
     - 14 s
     - 4 min with build
   * - build
     - xschem netlist, KLayout layout, LEF and pair spacing of gadice_1
     - 4 s
     - 5 s
     - (with install)
   * - check
     - pytest (29 cases, 1 s), then signoff run
     - 15 s
     - 42 s
     - 15 min for the rest of signoff
   * - total
     -
     - 36 s
     - 61 s
     - 57 min

signoff runs its checks in parallel. At 2 cores the abutment check ends after 40 s, DRC after 29 s and logic at
both corners after 26 s; at 8 cores the same three end after 14, 13 and 4 s. There is no characterisation, block,
extraction or strike stage yet.
