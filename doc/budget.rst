CI budget
=========

CI must finish within 60 minutes. Each step of ``.ci/run`` prints its own time, and the table holds two runs of it on a clean clone of commit ``4d8e9db``, with a read-only copy of the shared folder beside it and an empty HOME, on a machine with 8 cores:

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
     - 40 s
     - 3 min
     - 42 s
   * - Cells, extraction (``primitives``, ``cells``, ``lef``, ``corners``, ``extract``)
     - 3 min
     - 41 s
     - 6 min
     - 52 s
   * - Characterisation (``lib``, ``verilog``)
     - 4 min
     - 17 s
     - 10 min
     - 53 s
   * - Block
     - 3 min
     - not built yet
     - 5 min
     - not built yet
   * - Unit tests (``tests``)
     - 3 min
     - 80 s
     - 5 min
     - 72 s
   * - signoff (``signoff-primitives``, ``signoff-primitives-mag``, ``signoff``)
     - 20 min
     - 221 s
     - 30 min
     - 254 s
   * - Whole run
     - 60 min
     - 399 s
     - 60 min
     - 473 s

The characterisation at that commit is 8 jobs (leakage, input capacitance and one arc for ``ecrow__inv_1``, leakage for ``ecrow__conb_1``, at both corners). Its wall time is set by the two arc jobs, 49 transients each, of which about 7 s a job is spent loading the models.

The signoff step runs ``signoff/primitives.toml`` on the GDS (40 s on 8 cores) and on the .mag (48 s), then ``signoff/ecrow.toml`` (133 s). The fault of ``signoff/ecrow.toml`` took 77 s of that run. Its copy is rebuilt with ``make cells``, which now draws the 17 device test cells as well. The routed block will add its own time, and the table will be measured again when it lands.
