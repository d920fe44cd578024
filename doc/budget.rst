CI budget
=========

CI must finish within 60 minutes. Each step of ``.ci/run`` prints its own time, and the table holds two runs of it on a clean clone of commit ``3eea2e5``, with a read-only copy of the shared folder beside it and an empty HOME, on a machine with 8 cores:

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
     - 33 s
     - 3 min
     - 36 s
   * - Cells, extraction (``primitives``, ``cells``, ``lef``, ``corners``, ``extract``)
     - 3 min
     - 140 s
     - 6 min
     - 179 s
   * - Characterisation (``lib``, ``verilog``)
     - 4 min
     - 126 s
     - 10 min
     - 425 s
   * - Block (``tech``, ``block-netlist``, ``block-flow``, ``block-stream``)
     - 3 min
     - 4 s
     - 5 min
     - 6 s
   * - Unit tests and abstract checks (``tests``, ``lefcheck``, ``access``, ``area``)
     - 6 min
     - 216 s
     - 6 min
     - 235 s
   * - signoff (``signoff-primitives``, ``signoff-primitives-mag``, ``signoff``)
     - 20 min
     - 398 s
     - 30 min
     - 580 s
   * - Whole run
     - 60 min
     - 917 s
     - 60 min
     - 1461 s

The unit tests' budget was 3 minutes until the latch's tests arrived. Their searches and sweeps on the development netlist run in ngspice and take about 150 s of the step on either number of cores.

The characterisation at that commit is 26 jobs: leakage, input capacitance and one arc for ``ecrow__inv_1``, leakage for ``ecrow__conb_1``, and for ``ecrow__dlxtp_1`` leakage, capacitance, its two arcs, four constraint searches and the pulse-width search, at both corners. Its wall time is set by the latch's searches, 60 to 95 s a job on 8 cores, of which about 7 s a job is spent loading the models.

The block step places and routes ``ecrow_reg8`` (98 instances), and OpenROAD's flow takes 3 to 4 s of it on either number of cores. The flow runs on one thread.

The signoff step runs ``signoff/primitives.toml`` on the GDS (34 s on 8 cores, 44 s on 2) and on the .mag (43 s and 65 s), then ``signoff/ecrow.toml`` (321 s and 471 s). In the last, the four faults take 162 s and 228 s, and the routed check on the block takes 23 s and 71 s. The faults ``tap_nsdm_at_vpwr`` and ``nwell_stops_at_vpwr`` rebuild their copies with ``make cells``, and the two LEF faults run ``make lefcheck`` and ``make access`` in theirs.
