SLIQ logic layout
=================

The logic (``sliq_logic``) is placed and routed by the stock OpenROAD-flow-scripts flow for the
asap7 platform, from the SystemVerilog in ``rtl/`` to a routed and filled layout. We add no step
of our own. ``flow/run.sh`` calls the flow's Makefile under ``$FLOW_HOME`` with our design
configuration (``flow/config.mk``) and constraints (``flow/constraint.sdc``), and everything the
flow makes goes to a work folder outside the sources, ``build/flow`` unless another is given::

    flow/run.sh                        # the whole flow into build/flow
    flow/run.sh /tmp/sliq_flow route   # up to detailed routing, into another folder

make picks up where an earlier run in the same folder stopped. The script holds the flow to two
cores (``SLIQ_FLOW_CORES`` changes that), since it shares CI with the analog benches.

The flow bench (``benches/flow.py``, ``make flow``) empties its run folder, runs the script into
it and reads the rows' figures from the flow's own reports: the worst setup and hold slack from
the finish stage's metrics (``6_report.json``), each corner's slack from a report that the finish
stage writes beside them, and the violations from the detailed router's count
(``5_2_route.json``), which must agree with the violations listed in ``5_route_drc.rpt``. A
missing report, a missing figure or a line it can't read fails the bench, as do two reports that
disagree.

Settings
--------

=============================  ====================================  ==============================================
Setting                        Value                                 Reason
=============================  ====================================  ==============================================
``CORNER``                     WC                                    synthesis maps onto the slow libraries (the
                                                                     platform's default is the fast one)
``CORNERS``                    slow fast                             every stage after synthesis times and repairs
                                                                     both corners in one session
``SLOW_LIB_FILES``             the platform's WC NLDM list           RVT, SS, 0.63 V, 100 °C
``FAST_LIB_FILES``             the platform's BC NLDM list           RVT, FF, 0.77 V, 25 °C
``HOLD_SLACK_MARGIN``          20 ps                                 repair sees estimated parasitics, the finish
                                                                     stage the extracted ones
``CORE_UTILIZATION``           40%                                   routes clean, and 30% or 55% cost about the same
``PLACE_DENSITY``              0.60                                  the platform's default
``CORE_MARGIN``                2 µm
``SYNTH_HDL_FRONTEND``         slang                                 the RTL is SystemVerilog
``POST_FINAL_REPORT_TCL``      ``flow/corner_slack.tcl``             writes each corner's worst setup and hold slack
=============================  ====================================  ==============================================

The fast library's XOR and XNOR cells carry a non-unate arc that the slow ones lack, so OpenSTA
warns (STA-1111) and times those cells on their unate arcs at both corners.

Constraints
-----------

asap7 reads the SDC in ps and fF. Every input is driven by a BUFx2 and every output carries 2 fF.
The 5% derate is ``set_timing_derate -early 0.95`` and ``-late 1.05``, which OpenSTA applies to
cell and net delays on clock and data paths alike.

=================================================  ==========================================================
Ports                                              Constraint
=================================================  ==========================================================
``clk``                                            clock, 4000 ps (the 250 MHz reference), uncertainty 50 ps
                                                   setup and 10 ps hold
``fb``                                             clock, 1000 ps, the same uncertainty
``psel penable pwrite paddr pwdata``, ``rst_n``    input delay 1200 ps max and 100 ps min, against clk
``prdata pready pslverr``                          output delay 1200 ps max and 0 min, so a read has 1600 ps
                                                   from paddr to prdata
outputs to the analog core                         output delay 800 ps max and 0 min
``dout``                                           asynchronous (below)
=================================================  ==========================================================

``fb`` is 250 MHz in lock, but the divider runs faster on a fast band before lock. The ring
bench's fastest ring (6.88 GHz, band 0 at the top of vctrl at fast) gives 1.45 ns at N = 10, so
1 ns covers it.

We take ``rst_n`` as the APB host gives it, released on its clock, and time its recovery and
removal against ``clk`` like any other input. The flops have no reset synchroniser of their own.

Asynchronous inputs
~~~~~~~~~~~~~~~~~~~

Two inputs of the analog core are asynchronous to ``clk``, and each is synchronised in the logic
(SLIQ logic, Lock detection and Trim loops):

* ``dout`` comes from the comparator's latch and goes to the first of its two synchroniser flops
  and nowhere else. Its path is false (``set_false_path -from dout``), and that flop's D pin is
  the one endpoint that ``check_setup`` reports as unconstrained.
* ``fb`` is a clock of its own. Its Gray count crosses into the falling-edge sample of ``clk``,
  where a path from an asynchronous clock has no true setup or hold. Because only one bit of a
  Gray count moves on each ``fb`` edge, the crossing keeps a bound: the bits must arrive within
  one ``fb`` period of each other (``set_max_delay -ignore_clock_latency 1000``), and have no hold
  check.

``fb`` is still while ``en`` is low, which it is through and after the release of ``rst_n``, so the
counter's asynchronous clear has no recovery or removal check against ``fb``.

Results
-------

From ``signoff sim signoff/sliq.toml flow --out /tmp/flow_runs/run1`` on 2026-12-23. Every figure
comes from the routed logic of the kit's stock flow, timed by OpenSTA in the flow's finish stage
on the flow's own extraction (OpenRCX with the platform's rules). There is no other extraction.

=========================  ===========  ===========  ========================
Figure                     Slow         Fast         Row, worst of both
=========================  ===========  ===========  ========================
Setup slack                482.04 ps    734.01 ps    setup_slack, 482.04 ps
Hold slack                 39.39 ps     24.55 ps     hold_slack, 24.55 ps
Detailed-route violations                            route_violations, 0
Cell area                                            278.06 µm²
Cells                                                2434
CPU                                                  552 s
=========================  ===========  ===========  ========================

The worst setup path is the ``fb`` counter's 7-bit increment at the 1 ns ``fb`` clock. On ``clk``
the worst is an APB write that ``pslverr`` answers in the same cycle (``pwdata[12]`` to
``pslverr``, 991 ps at slow). The worst hold path is a register's own feedback through one gate
at fast (``registers.loss_of_lock``). The detailed router left 369 violations after its first
pass and none after its fourth.

The area and the count are the flow's placed instances, filler cells excepted. They include 182
tap cells and 252 tie cells. asap7 has no flop with a reset alone, so every flop with an
asynchronous reset is a DFFASRHQNx1 whose set input is tied high. The core is 606 µm².

The CPU time is the bench's own (the flow and its children), on two cores of a machine shared
with other benches. The detailed router took 355 s of it and global routing 61 s. Two runs of the
script alone at 30% and 55% utilization, side by side on the same day, routed clean for 595 and
568 CPU s.

The planted fault ``layout_period_ns`` writes the period of ``clk`` as 4, in ns, where the
platform reads ps. The flow then builds and times the logic against a 4 ps clock, and the bench
on a patched copy of the tree gave a setup slack of -2907.68 ps (setup_slack missed) and a hold
slack of -58.53 ps, in 702 CPU s (``signoff sim signoff/sliq.toml flow --out /tmp/flow_runs/run2``,
2026-12-23).

What is not run
---------------

LVS is not run, because the flow's ``make lvs`` fails as installed. Nor is the flow's KLayout DRC
(``make drc``). The route is judged by the detailed router's own check, and timing by the finish
stage's OpenSTA session.
