CI budget
=========

CI must finish within 60 minutes. Each step of ``.ci/run`` prints its own time, and the table holds two runs of it on a clean clone of commit ``13c4e25``, with a read-only copy of the shared folder beside it and an empty HOME, on a machine with 8 cores:

* 8 cores: ``env -i PATH="$PATH" PDK_ROOT="$PDK_ROOT" HOME=<empty> CI=true bash .ci/run``
* 2 cores: the same command under ``taskset -c 0,1``, so that every process of the run shares cores 0 and 1.

.. list-table::
   :header-rows: 1

   * - Step
     - Budget on 8 cores
     - Measured on 8 cores
     - Budget on 2 cores
     - Measured on 2 cores
   * - Install (``install``)
     - 3 min
     - 32 s
     - 3 min
     - 32 s
   * - Cells, extraction (``cells``, ``lef``, ``corners``, ``extract``)
     - 3 min
     - 22 s
     - 6 min
     - 26 s
   * - Characterisation (``lib``, ``verilog``)
     - 4 min
     - 17 s
     - 10 min
     - 43 s
   * - Block
     - 3 min
     - not built yet
     - 5 min
     - not built yet
   * - Unit tests (``tests``)
     - 3 min
     - 62 s
     - 5 min
     - 62 s
   * - signoff (``signoff``)
     - 20 min
     - 90 s
     - 30 min
     - 101 s
   * - Whole run
     - 60 min
     - 223 s
     - 60 min
     - 264 s

The characterisation at that commit is 8 jobs (leakage, input capacitance and one arc for ``ecrow__inv_1``, leakage for ``ecrow__conb_1``, at both corners). Its wall time is set by the two arc jobs, 49 transients each, of which about 7 s a job is spent loading the models.

The signoff step runs only ``signoff/ecrow.toml`` so far. ``signoff/primitives.toml`` and the routed block will add their own time, and the table will be measured again when they land.
