CI budget
=========

CI must finish within 60 minutes. Each step of ``.ci/run`` prints its own time, and the table holds two runs of it on a clean clone of commit ``f14e7fc``, with a read-only copy of the shared folder beside it and an empty HOME, on a machine with 8 cores:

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
     - 24 s
     - 3 min
     - 29 s
   * - Cells, extraction (``primitives``, ``cells``, ``lef``, ``corners``, ``extract``)
     - 3 min
     - 29 s
     - 6 min
     - 37 s
   * - Characterisation (``lib``, ``verilog``)
     - 4 min
     - 17 s
     - 10 min
     - 39 s
   * - Block (``tech``, ``block-netlist``, ``block-flow``, ``block-stream``)
     - 3 min
     - 20 s
     - 5 min
     - 20 s
   * - Unit tests and abstract checks (``tests``, ``lefcheck``, ``access``)
     - 3 min
     - 68 s
     - 5 min
     - 83 s
   * - signoff (``signoff-primitives``, ``signoff-primitives-mag``, ``signoff``)
     - 20 min
     - 149 s
     - 30 min
     - 196 s
   * - Whole run
     - 60 min
     - 307 s
     - 60 min
     - 404 s

The characterisation at that commit is 8 jobs (leakage, input capacitance and one arc for ``ecrow__inv_1``, leakage for ``ecrow__conb_1``, at both corners). Its wall time is set by the two arc jobs, 49 transients each, of which about 7 s a job is spent loading the models.

The block step places and routes ``ecrow_reg8`` (610 instances), and OpenROAD's flow takes 19 s of it on either number of cores. The flow runs on one thread.

The signoff step runs ``signoff/primitives.toml`` on the GDS (28 s on 8 cores, 39 s on 2) and on the .mag (33 s and 50 s), then ``signoff/ecrow.toml`` (88 s and 107 s). In the last, the three faults take 52 s and 65 s, and the routed check on the block takes 15 s and 40 s. The fault ``tap_nsdm_at_vpwr`` rebuilds its copy with ``make cells``, and the two LEF faults run ``make lefcheck`` and ``make access`` in theirs.
